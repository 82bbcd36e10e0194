# Phase margin short at fast with the low-pass to vctrl

Bench model on the schematic gave 53.9, 54.3 and 54.6 degrees of phase margin at fast at 121.875, 125 and 128.125 MHz, against the row's 55, with 3.29 to 3.64 MHz of bandwidth (run model_fast). At tt it gave 57.0 to 57.4 degrees and at slow 57.4 to 58.2 degrees (runs model_tt and model_slow).

The linear figures take the transimpedance from cpout to vctrl, which holds the low-pass of R3 against C3 and the oscillator's 1.27 pF on vctrl. At fast R1 and C1 sit at their low ends, so the zero rises, and that pole takes about 3 degrees more at the crossover, as finding 39 of the design review worked out by hand (53.7 to 54.7 degrees).

The filter was re-centred on its transimpedance: C1 grew from 18 to 28 plates (33 to 51 pF), which lowers the zero to about 0.58 MHz, and R3 fell from 1.8 to 0.9 kOhm, which lifts the third pole to about 120 MHz at fast. Bench model then gave 61.7 to 62.1 degrees and 3.04 to 3.53 MHz at fast, and 63.1 to 63.9 degrees with 3.19 to 3.65 MHz at tt and slow (schematic with the drawn group's extraction, runs model_fast_A and model_ttslow on commit cae8fcf, the model then still at five points a band). The larger C1 slows cpout's settling under hold, so the sequencer's wait grew from 160 to 220 clk_logic cycles (bench hold, runs hold_A at slow and slow_cold). Row phase_margin of bench model shows it at every corner.
