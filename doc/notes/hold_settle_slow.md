# Hold switch too slow at the slow corner

Bench hold at the slow corner took 998 ns from ground and 1010 ns from vdd to bring cpout within 10 mV of vmid, against 1 us. The switch was then 12 um of nfet and 24 um of pfet, and the mid-rail divider had 1.8 kOhm at its tap.

Most of the filter's charge sits on C1 behind R1, which settles with a time constant of about 380 ns at slow (22.8 kOhm and 16.8 pF). While C1 is still charging, cpout is off vmid by the share of that error taken by the switch and the divider, (Rswitch + Rvmid) / (R1 + Rswitch + Rvmid). At slow that share was 0.11 against a C1 error of 93 mV at 1 us.

The switch was widened to 36 um and 72 um and the divider lowered to 1.5 kOhm at the tap. Bench hold at slow now gives 834 ns from ground and 839 ns from vdd, with 6.9 mV left at 1 us.
