# Tuning reach short at the fast corner

Bench osc at fast with vvar at 0.66*vdd: the lowest bands reached only 67.8 MHz down from their vmid frequency
(reach_mhz = 67.8 against 70), while tt gave 90 MHz and slow 75 MHz.

The varactor's C-V step moves with process and temperature. At fast it sits higher in vctrl, so the curve is flat
between 0.4 and 0.625 V and little of the window is left below vmid. At slow it moves the other way and the top of
the window flattens, so vvar trades the fast corner's down reach against the slow corner's up reach.

vvar is lowered to 0.65*vdd, which moves the step towards the bottom of the window at every corner. Bench osc now
gives reach_mhz = 72.7 at fast and 69.5 at slow, so the lowest band at slow is still 0.5 MHz short going up. A wider
varactor, or a C-V step spread over more of the window, is the next step.
