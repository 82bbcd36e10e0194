# ISF steps lost in the starting oscillator's drift

The first ISF extraction kicked the oscillator 24 times in one transient and read each phase step against the crossing train extrapolated on both sides of the kick. The steps moved by up to 30 fs out of about 250 fs when the drift was fitted with knots 4, 8 or 16 ns apart, or with a local quadratic or cubic, and the fit left 2 to 9 fs rms (run d1, band 8 at 0.909 V, schematic with the extracted divider group).

The oscillator is still settling when the kicks start. Its period moved from 250.58 to 250.62 ps over 15 ns as the varactor gate bias settled, and each kick's amplitude disturbance relaxes with a time constant of about 0.65 ns while it adds about 70 fs of phase. A smooth drift and that recovery cannot be told apart at the spacing that keeps the run short.

The budget now runs the same kicks twice with opposite charges and fits half the difference of the two crossing trains, in which the drift and the even-order response cancel. The step and a decaying term are fitted at each kick with one time constant for all. With 20 kicks five cycles apart the fit of the two trains left 0.17 fs rms (run d2). Bench model now uses 16 kicks of 5 fC four cycles apart and 4 of 10 fC, where a Fourier series of three harmonics fits the ISF to 0.6% of its peak and the doubled kicks agree with it to 0.3% (run model_tt3). The test of the extraction uses a synthetic pair of trains with known steps.
