# Model short of the transistors' pump charge at slow

Bench loop at slow gave agreement_pct 26.7 in the fb-late run and 11.4 in the fb-early run, against the row's 20 (run loop slow of commit 6a0df91, extracted group). From 100 ps the transistors took the offset to 13.8 ps by cycle 10 where the model, started in the same state, reached 39.6 ps. At tt the two runs gave 10.0 and 5.4, and at fast 4.4 and 5.2.

The pump's ammeter in the short runs shows each pulse peaking at about 340 uA and followed by a tail of about 5 fC over the next 3 ns. Charge per cycle against the offset over cycles 2 to 10 has a slope of 324 to 347 uA at slow and 333 to 356 uA at tt, with 1.5 to 2.6 fC at zero error. The model takes the pump current from DC operating points (model.pump), 235 uA at slow and 294 uA at tt, and -0.30 and 0.34 fC at zero error from its own charge run (model.fit), so it pumps about 1.4 times too little charge for each picosecond of error at slow and 1.15 times too little at tt.

This is not mended in bench loop, which fits the model with model.fit as bench model does, and the row agreement stays missed at slow. The model's pump current is to be taken from the charge per cycle at a few phase errors, with the detector and pump pulsing into the filter as in the core, in place of the DC currents.

The model now takes its pump gain from the charge slope. Bench model runs the detector and pump into the filter with fb 20 ps late and 20 ps early (model.pump_gain, on the deck of model.net_charge), and bench bandhold and bench noise take the mean of the two from one deck (model.charge_slope). At the old Rref this gave 412 / 391 uA up and down at tt, 367 / 359 at slow and 471 / 455 at fast (scratch runs on the cells of commit 203b8dd), and the linear loop then crossed over at up to 5.84 MHz at slow with 54.9 degrees. Rref was lengthened from 2 x 65.48 to 2 x 93.54 um, which cuts the pump to 0.70 of its current at every corner. Bench model on commit 3047e8c (runs model_tt, model_slow, and ducq4.sim.model at fast, schematic with the extracted group) gives pump gains of 301 / 281, 266 / 262 and 324 / 331 uA from DC currents of 208, 167 and 260 uA, bandwidths of 3.26 to 3.70, 3.92 to 4.38 and 2.91 to 3.23 MHz, and phase margins of at least 62.9, 60.8 and 61.7 degrees at tt, slow and fast. Bench loop then gives agreement_pct 11.9 at tt and 6.9 at slow (runs loop_tt and loop_slow), where slow read 26.4 before.
