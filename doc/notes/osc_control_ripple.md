# Bench osc reads the bands above the core

In the core each band at vmid ran about 30 MHz below bench osc's table (band 0111 at tt: 4.013 GHz in bench loop and bench power against 4.056 GHz interpolated in bench osc). Biasing the oscillator from ducq4_bias and loading the feed buffers with real dividers in bench osc had moved the table by about 0.01 MHz.

The cause is the control node's source impedance. Bench osc holds vctrl with a stiff source, while in the core vctrl reaches the varactors through R3 and C3 of the filter. The tank's second harmonic then rides on vctrl at about 145 mV peak to peak, and the varactors' C-V curve averages it to a higher capacitance. Two probe runs of bench osc's deck with band 0111 at 0.9 V and tt gave 4.0402 GHz after 290 ns with the stiff source and 4.0134 GHz after 40 ns with a 1.8 kOhm and 0.2 pF stand-in for R3 and C3 (runs build/probe/osclong, schematic with the extracted group). 4.0134 GHz is the core's figure. The rest of the gap is the table's linear interpolation at vmid between 0.85 and 1.075 V, about 14 MHz for band 0111.

Driving bench osc through ducq4_lf was tried. The filter then lags the start-up of the tank by R3 times the capacitance on vctrl (about 2.5 ns), and vctrl sat 67 mV below its source 6 ns into the run, so the 3.2 ns points of the band sweep would read a control voltage that is still moving. Waiting for it would make the sweep about four times longer. Bench osc therefore keeps its stiff source. Its coverage rows lie about 27 MHz high against the core, which is small against their margins (f_low 3.531 GHz against at most 3.90, f_high 4.715 GHz against at least 4.10 at tt), and bench loop and the model's comparison with it take their band curves from the core.
