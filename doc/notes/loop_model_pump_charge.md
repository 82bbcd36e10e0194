# Model short of the transistors' pump charge at slow

Bench loop at slow gave agreement_pct 26.7 in the fb-late run and 11.4 in the fb-early run, against the row's 20 (run loop slow of commit 6a0df91, extracted group). From 100 ps the transistors took the offset to 13.8 ps by cycle 10 where the model, started in the same state, reached 39.6 ps. At tt the two runs gave 10.0 and 5.4, and at fast 4.4 and 5.2.

The pump's ammeter in the short runs shows each pulse peaking at about 340 uA and followed by a tail of about 5 fC over the next 3 ns. Charge per cycle against the offset over cycles 2 to 10 has a slope of 324 to 347 uA at slow and 333 to 356 uA at tt, with 1.5 to 2.6 fC at zero error. The model takes the pump current from DC operating points (model.pump), 235 uA at slow and 294 uA at tt, and -0.30 and 0.34 fC at zero error from its own charge run (model.fit), so it pumps about 1.4 times too little charge for each picosecond of error at slow and 1.15 times too little at tt.

This is not mended in bench loop, which fits the model with model.fit as bench model does, and the row agreement stays missed at slow. The model's pump current is to be taken from the charge per cycle at a few phase errors, with the detector and pump pulsing into the filter as in the core, in place of the DC currents.
