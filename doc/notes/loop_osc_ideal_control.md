# Oscillator runs read 26 MHz high with vctrl on an ideal source

Bench loop's oscillator runs at tt (oscillator biased from ducq4_bias, with the drawn group, its loads and both dividers) counted band 8 at 4.000 GHz with vctrl on an ideal source at 0.936 V, 6 ns after the kick. The whole transistor core with its filter preset to the same voltage and the loop open ran at 3.9733 GHz at 7 ns and 3.9716 GHz over the ten cycles after 19 ns (scratch copies of runs curve_vmid and short_open, extracted group). A settling run fitted to the first curve would have started the short transistor runs 26 to 28 MHz from lock, which is a drift of about 500 ps over their ten cycles.

The varactor wells sit on vctrl, which in the core is a node of the filter (R3 with C3 and the oscillator's own load). The tank's even harmonics reach it through the varactors, and samples of vctrl in the open core run span 0.867 to 1.001 V about a mean of 0.936 V. An ideal source holds the wells still, so the tank sees another large-signal varactor capacitance.

The oscillator runs now drive cpout from the source and reach vctrl through ducq4_lf, as in the core. Band 8 then reads 3.9741 GHz at 0.936 V, within the oscillator's own drift of the core's open run, and the remaining difference is taken out of the model's curve by bench loop's open run (open_model_shift_mhz). Bench osc, the model's band table and bench bandhold still drive vctrl from an ideal source, so their tables sit about this much above the core.
