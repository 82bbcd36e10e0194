# Bias noise through the tail read 35 dB high from the ISF mean

The first noise budget at tt took the low-frequency noise of every device from its current into the held tank, weighted by the mean of the effective impulse sensitivity function. The bias block's flicker then gave 2.38 ps of a 2.52 ps total, and the free-running oscillator came to -81.8 dBc/Hz at 1 MHz (run d3, band 8 at 0.909 V, schematic with the extracted divider group, estimate).

Bias noise reaches the tank through the tail, whose current the pair steers between lp and ln, and through the two varactor taps, whose current sources share the tail's gate line vbp_vco. Held-node currents see only the tail. Through the ISF's mean that path predicts -640 MHz/V of pushing from vbp_vco, and a transient with only the tail's gate moved by 5 mV either way gave -417 MHz/V. The taps move their varactors the other way by about +405 MHz/V, because 10 mV on vbp_vco lowers vvar_lo by 25 mV and vvar_hi by 8 mV, so the whole oscillator pushes by only -11 to -14 MHz/V (run push, oscillator with the divider group as load). The split between tail and taps was measured on a copy of the oscillator cell with separate tap gates, in that run only.

The budget now takes the low-frequency part of the noise on vbp_vco and vvar through the pushing of those lines, measured in four short transients with offsets of plus and minus 5 mV, and bounds each tap's own devices by the oscillator gain less vvar's share. A one-sided offset read the vbp_vco figure twice too high (-28 MHz/V, run d4), since it is the small difference of two large paths. The ISF's mean is kept for the devices that inject into the tank directly. Bench model at tt now gives 0.09 ps for the bias block and 1.21 ps in all, with -24 MHz/V of pushing from vbp_vco at its lock point (run model_tt3).
