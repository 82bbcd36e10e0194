# Tuning reach short above vmid at the slow corner with three equal varactor groups

The oscillator sweep at bands 0, 8 and 15 (a development deck with nine control points), at slow, with three equal
varactor groups of 70 um a side biased at 0.5*vdd, vvar and 0.8*vdd: band 15 reached only 78.7 MHz above its
frequency at vmid, against the 80 MHz aimed at, while tt gave 122.6 MHz and fast 109.5 MHz.

At slow the C-V steps sit about 0.2 V lower in vctrl than at tt, so the high group was already in depletion at
1.1 V and the gain fell to 48 MHz/V at the top of the window. Below vmid the low group left plenty of reach.

The high group's gate is raised to 0.85*vdd and the groups are now 70, 80 and 90 um, with the fixed tank cap cut to
keep code 1000 at 4.0 GHz. Bench osc at slow now gives reach_mhz = 109.5, with 130.1 at tt.
