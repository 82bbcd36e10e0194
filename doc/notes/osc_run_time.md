# Bench osc over its CPU budget

Bench osc on commit 203b8dd (schematic with the extracted divider group) took 567, 441 and 823 CPU s at tt, slow and fast with four to seven of the eight cores busy (runs osc_base_tt, osc_base_slow and osc_base_fast), against 8 minutes a corner. In the last CI run its wall time was 1,046 to 1,507 s. The band sweep, 80 transients of 3.2 ns, took nearly all of it.

Three costs stood out. Both divide-by-16 loads switched in every sweep run and added 30% to its Newton iterations, although the band frequencies came out the same to 10 kHz with the loads unpowered. Every operating point failed Newton on the kicked tank, and at fast gmin stepping failed too, so that source stepping came last and the operating point took about half of each run. Every run also went to 3.2 ns, while the count it measured needed at most 1.6 ns plus five periods, 2.6 to 3.1 ns over the bands.

The sweep now runs the loads unpowered on their own supply (vdd16), every operating point goes straight to source stepping, the deck uses KLU and saves only the probes it reads, the count starts at 1.2 ns instead of 1.6 ns, and each run stops 20 ps past the fifth rise that a lower frequency from an earlier point predicts. Bench osc with these changes took 308, 301 and 265 CPU s at tt, slow and fast with three to six cores busy (runs osc_speed_tt, osc_speed_slow and osc_speed_fast). The first run's figures are unchanged, and every point of the band table lies within 2.4 MHz of before, so coverage_low, coverage_high and band_reach moved by at most 2.1 MHz and band_overlap by 0.07 points.
