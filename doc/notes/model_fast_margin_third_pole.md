# Phase margin short at fast with the low-pass to vctrl

Bench model on the schematic gave 53.9, 54.3 and 54.6 degrees of phase margin at fast at 121.875, 125 and 128.125 MHz, against the row's 55, with 3.29 to 3.64 MHz of bandwidth (run model_fast). At tt it gave 57.0 to 57.4 degrees and at slow 57.4 to 58.2 degrees (runs model_tt and model_slow).

The linear figures take the transimpedance from cpout to vctrl, which holds the low-pass of R3 against C3 and the oscillator's 1.27 pF on vctrl. At fast R1 and C1 sit at their low ends, so the zero rises, and that pole takes about 3 degrees more at the crossover, as finding 39 of the design review worked out by hand (53.7 to 54.7 degrees).

The fix is a filter re-centred for at least 60 degrees at every corner and reference frequency (cells/ducq4_lf.spice), which is not yet in this branch. Row phase_margin of bench model shows it.
