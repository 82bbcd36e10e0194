# Varactor bias carries the bias core's flicker

Bench model at tt gave 1.21 ps of integrated jitter, inside the specification's 1.5 ps but over the 1.0 ps stretch. The oscillator took 0.89 ps of it, and 0.86 ps of that came from the noise on vvar alone, against 0.07 ps from the tank, pair and tail together (run model_tt3, band 8 at 0.932 V, schematic with the extracted divider group, estimate). The free-running oscillator read -87.1 dBc/Hz at 1 MHz, a figure of merit of -150.2 dBc/Hz at 7.83 mW.

vvar was a res_high_po divider of vdd with 10 uA of the constant-gm current fed into it through xmpvv, so the flicker of the bias core's small devices (xmn1, xmn2, xmp1 and xmp2) reached it at 257 nV/rtHz at 1 MHz. The divider's 50 kOhm with xcv and the varactor gates put its pole near 1 MHz, inside the loop's 3.4 MHz bandwidth, where the loop no longer suppresses the oscillator's own noise. vvar biases the middle varactor group, which pushes the oscillator by -239 MHz/V, about half the oscillator gain. The taps' own sources reached their groups the same way (48 nV/rtHz at 1 MHz from xmilo).

The oscillator now filters each of its bias lines (the tail's gate, vvar and both taps) with 2 MOhm of res_high_po and 3 pF of cap_mim_m3_1, a pole near 27 kHz. hold shorts every filter through a transmission gate, so the lines settle at power-up as fast as their sources allow and the filters take over as the loop closes. Bench noise at tt gives 0.036 ps through the tail and 0.067 ps through the varactor lines, 0.076 ps together, and 0.685 ps in all with the planned 0.1 ps for the dividers. The free-running oscillator reads -111.4 dBc/Hz at 1 MHz, a figure of merit of -174.5 dBc/Hz (run noise3 on commit 890085d, schematic oscillator with the extracted divider group, estimate).
