* ==============================================================================
* ducq4_lf.spice        third-order passive loop filter
* ==============================================================================

.subckt ducq4_lf cpout vctrl vss

* zero
* 5.9 kOhm and 51 pF put the zero near 0.53 MHz, a sixth of the 3.0 to 3.6 MHz
* crossover, for 60 degrees at fast once the R3 pole is counted. R1 rose from
* 5.4 kOhm when the drawn oscillator's gain came out 15% under its schematic's.
* 6.5 kOhm took slow's phase margin to 52.9 degrees.
* The loop's slowest pole sits just above the zero, so the locked offset
* settles over about 28 reference cycles, which the settling run outlasts. C1
* is 28 plates of 30 x 30 um.
xr1   cpout  zero   vss   sky130_fd_pr__res_high_po    w=1.41  l=24.37
xc1   zero   vss          sky130_fd_pr__cap_mim_m3_1   w=30    l=30    m=28

* ripple cap
* 0.15 pF, since the hold switch and the pump add about 0.1 pF on cpout and
* the oscillator's measured 1.1 to 1.3 pF on vctrl already sits behind R3.
xc2   cpout  vss          sky130_fd_pr__cap_mim_m3_1   w=8.6   l=8.6

* third pole
* f3 = 1 / (2 pi R3 (C3 + Cvco)), with C3 about 0.19 pF and Cvco the
* oscillator's 1.1 to 1.3 pF on vctrl as bench model measures it. With R3 and
* C3 nominal, 0.9 kOhm puts it at 121 MHz at fast (1.27 pF), 126 MHz at tt and
* 133 MHz at slow. It costs about 1.5 degrees at the crossover, and the
* reference spur has room for the weaker filtering. For another R3 at w=1.41
* take l = (R3 - 221) / 230.7 - 0.25 in um.
xr3   cpout  vctrl  vss   sky130_fd_pr__res_high_po    w=1.41  l=2.69
xc3   vctrl  vss          sky130_fd_pr__cap_mim_m3_1   w=9.85  l=9.85

.ends
