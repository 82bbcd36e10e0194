# Loop filter sized for the planned oscillator gain

Bench osc at tt gave an oscillator gain of about 540 MHz/V near vmid for band 8 and 0.74 pF on vctrl, against the 150 MHz/V planned. With the planned filter (R1 20 kOhm, C1 15 pF, C2 0.3 pF) and 220 uA the loop would cross over near 12 MHz, above the pole that R1 makes with C2 and the oscillator's load (about 7.6 MHz), so it would not be stable.

The varactors must reach 70 MHz both ways from vmid at every corner, and their C-V step is steep near vmid, so the gain there is three to four times the plan's. The oscillator's load on vctrl is larger than C2, as the design review expected.

R1 went to 5.4 kOhm and C1 to 40 pF, keeping the pump at 220 uA and the zero at a sixth of the crossover. A hand calculation of the linear loop with the second oscillator cut (471 MHz/V, 0.98 pF) gives 2.75 MHz and 62 degrees at tt. Bench loop then locked at tt, slow and fast. After the estimated wire loads were added, slow misses the lock criterion by 0.06 ps of drift, as the note on the loop at slow still drifting says.
