# Bench noise over its CPU budget

Bench noise took 542 CPU s at tt in the whole run on commit cf665bf, against a budget of 8 CPU minutes, and 428 CPU s in run ducq4.sim.noise on commit 203b8dd with about six of the eight cores busy (schematic with the extracted divider group). The two kicked oscillator runs took 266 s of it and the four pushing runs 86 s.

Every oscillator run carried bench osc's load, including the two divide-by-16s behind the feed buffers. Their first stages toggle at 2 GHz with sharp edges, which cost as much Newton work as the oscillator and the divider group together, although no figure of the bench reads fb or dm.

The divide-by-16s are now stood in for by 5.7 fF each, their clock input capacitance in the datasheet (a lone div16 at tt draws 10.4 fC on the rising and 12.0 fC on the falling edge of its 2 GHz clock, 5.8 and 6.7 fF). Run expA_noise on the same commit gives the same figures to four places (jitter_ps 1.27342 against 1.27342, isf_dc 0.000688 against 0.000687, push_vbp_mhz_per_v -21.448 against -21.449) in 240 CPU s, with 130 s for the kicked runs and 43 s for pushing. Run noise_final_tt on commit c40f0fd repeats those figures in 283 CPU s on a busier machine.
