* ==============================================================================
* ducq4_lf.spice        third-order passive loop filter
* ==============================================================================

.subckt ducq4_lf cpout vctrl vss

* zero
* 5.4 kOhm and 33 pF put the zero near 0.9 MHz, a quarter of the 3.5 MHz
* crossover. The loop's slowest pole sits just above the zero, and with 51 pF
* its tail still moved the locked offset at the end of the loop bench. C1 is
* 18 plates of 30 x 30 um.
xr1   cpout  zero   vss   sky130_fd_pr__res_high_po    w=1.41  l=22.2
xc1   zero   vss          sky130_fd_pr__cap_mim_m3_1   w=30    l=30    m=18

* ripple cap
* 0.15 pF, since the hold switch and the pump add about 0.1 pF on cpout and
* the oscillator's 0.74 pF on vctrl already sits behind R3.
xc2   cpout  vss          sky130_fd_pr__cap_mim_m3_1   w=8.6   l=8.6

* third pole
* f3 = 1 / (2 pi R3 (C3 + Cvco)) with Cvco the oscillator's load on vctrl.
* 1.8 kOhm and 0.20 pF against 0.74 pF give 94 MHz at tt and about 80 MHz at
* slow. For another R3 at w=1.41 take l = (R3 - 221) / 230.7 - 0.25 in um.
xr3   cpout  vctrl  vss   sky130_fd_pr__res_high_po    w=1.41  l=6.6
xc3   vctrl  vss          sky130_fd_pr__cap_mim_m3_1   w=9.85  l=9.85

.ends
