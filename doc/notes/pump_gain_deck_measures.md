# Pump gain deck read a node for its first measure

Bench bandhold at fast stopped with "0 values of pump_gain" on its first run of the pump gain deck, whose control block runs fb late, measures the charge, moves fb early with `alter` and runs again. results.txt held a vector of node voltages in place of one figure.

The first measure was named late, which is also a node of the deck (the delayed clock), and after the second transient the name resolved to that node's vector in the new plot. Renamed, the measure was still lost, because a measure lives in the plot of the run that made it.

The measures are named charge_late and charge_early, and the first is carried into the second run as a string variable (model.slope_analysis). Bench bandhold at fast then read 326.9 uA (run bandhold_fast on commit ee7fcb6), against 324 and 331 uA up and down from bench model's separate runs.
