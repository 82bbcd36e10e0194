# Varactor bias carries the bias core's flicker

Bench model at tt gives 1.21 ps of integrated jitter, inside the specification's 1.5 ps but over the 1.0 ps stretch. The oscillator takes 0.89 ps of it, and 0.86 ps of that comes from the noise on vvar alone, against 0.07 ps from the tank, pair and tail together (run model_tt3, band 8 at 0.932 V, schematic with the extracted divider group, estimate).

vvar is a res_high_po divider of vdd with 10 uA of the constant-gm current fed into it through xmpvv, so the flicker of the bias core's small devices (xmn1, xmn2, xmp1 and xmp2) reaches it at 257 nV/rtHz at 1 MHz. The divider's 50 kOhm with xcv and the varactor gates puts its pole near 1 MHz, inside the loop's 3.4 MHz bandwidth where the loop no longer suppresses the oscillator's own noise. vvar biases the middle varactor group, which pushes the oscillator by -241 MHz/V, about half the oscillator gain.

The fix is not applied, because it belongs to the bias block and moves its start-up. A .noise of a copy of the bias block with ten 30 x 30 um plates on vvar in place of xcv gives 58 nV/rtHz at 1 MHz against 254 nV/rtHz with xcv, which would bring the vvar share to about 0.2 ps and the total to about 0.9 ps (run vvarfix, noise only, band 7 at 0.86 V, estimate). Such a capacitor slows vvar's settling from about 156 ns to about 1 us, so the sequencer's wait and bench hold would have to be checked again. A quieter feed into the divider (a longer xmpvv, or a resistor in place of the current share) is the other way.
