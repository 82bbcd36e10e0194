# Whole transistor loop leaves the model by a quarter of a 300 ps step

`make loop-whole` at tt on commit cdf266f (run loop_whole_tt) locked with 1.82 ps of phase error about the mean, but its agreement with the model over cycles 5 to 40 of the 300 ps step read 25.3% of the step, against 6.96% in the run on commit cae8fcf. The model's phase error falls from 300 to 100 ps in about two thirds of the time that the transistors take, and the two records meet again from about cycle 30 on (doc/plots/lock_tt.png).

The likely cause is the model's pump gain. Since commit cae8fcf the model takes it from the net charge of the pulsing detector and pump with fb 20 ps late and early, 1.4 to 1.6 times the DC current (doc/notes/loop_model_pump_charge.md). Each pulse delivers a nearly fixed extra charge at its edges, which is a large share of a 20 ps pulse and a small share of a 300 ps one, so at the whole loop's step the pump acts with nearly its DC current while the model acts with the small-error gain. The model's early slope is about 1.5 times the transistors', the ratio of the two gains, and the early part of the step sets the largest difference. No run with the model's gain set to the DC current was made to confirm it.

The model is kept as it is, because the rows that it serves (bandwidth, phase margin, lock time, the noise budget's loop shaping) are small-signal and the row agreement compares it with the short transistor runs on a 100 ps step over cycles 1 to 10, 6.7 to 8.8% in the whole `.ci/run` on commit 975c9ad. The whole-loop agreement is recorded as measured, with this cause, and no row holds it.
