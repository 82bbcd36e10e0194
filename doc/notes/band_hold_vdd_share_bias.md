# Frozen band leaves the usable gain over temperature

Bench bandhold on the first design gave band_hold_mhz = -2.7 at tt, -9.5 at slow and -23.7 at fast. At tt and slow the worst case was a band chosen at 125 C and 1.71 V that then runs at -40 C and 1.89 V, where the control it needs lies above the 1.3 V end of the window. At fast it was a band chosen and run at 125 C, where the gain falls below the usable limit above 1.07 V. With the three gate biases held fixed, band 1000 at tt moves by 0.5 to 0.8 MHz/K at fixed vctrl, which is its C-V curve moving by 1.1 to 1.9 mV/K in vctrl, the larger figure below 27 C.

The gate biases were fixed shares of vdd (0.5, 0.65 and 0.85), so nothing followed the varactors' C-V step, which moves up in vctrl as the die cools. About a fifth of the shift comes from the tail, whose constant-gm current is lower when cold and gives less swing.

Each gate bias is now a res_high_po divider of vdd with 10 uA of the constant-gm current fed into its tap, from pbias for vvar in the bias block and from vbp_vco for the low and high taps in the oscillator. The current, times the tap's resistance, rises by about 0.3 %/K, which lifts the low tap by 1.2 mV/K and vvar by 1.4 mV/K. The high tap at 1.53 V leaves its source little headroom and gains 0.3 mV/K. At 27 C and 1.8 V the taps stay at 0.90, 1.17 and 1.53 V. Bench bandhold now gives 66.0 MHz at tt, 60.0 MHz at slow and 19.9 MHz at fast, and bench osc holds its rows at every corner with reach_mhz of 129.4, 124.7 and 134.8 at tt, slow and fast.
