# Bench model over its CPU budget with the noise budget and a full band table

Bench model took 1,017, 597 and 890 CPU s at tt, slow and fast in the whole run on commit fc4b13e, with every core busy, against a budget of 8 CPU minutes a corner. The noise budget took 389 s of the figure at tt, and the model fault of tests/faults reran all of it at every corner.

The bench ran bench osc's whole deck for its band table, a 16 ns run and 80 points of 3.2 ns with the divider group as load, although the search needs each band only at vmid and the linear figures need a curve only near the lock points. The noise budget ran inside the same bench, so a fault aimed at the loop rows reran it too.

The noise budget is now bench noise, which runs at tt alone and measures its own lock point: four bands at vmid for the search and two points of the chosen band. It took 458 CPU s (run noise_tt2, schematic with the extracted divider group). Bench model measures the 16 bands at vmid and, in each band chosen at 3.9, 4.0 and 4.1 GHz, points 0.1 V apart out from vmid until they hold the target, 22 points in all at each corner. It took 216, 251 and 314 CPU s at tt, slow and fast (runs model_tt, model_slow and model_fast, every core busy). At tt its oscillator gain at the three lock points lies within 0.6% of the slope over 20 mV either side, where the five-point table gave within 0.5%. Each bench prints cpu_total_s and each stage's CPU seconds.
