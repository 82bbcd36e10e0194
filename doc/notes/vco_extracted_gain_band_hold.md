# Drawn oscillator lost gain and band_hold at fast

The first whole run with the oscillator's extraction in every bench (commit 9f73f7f) failed row band_hold at fast with -42.0 MHz, against 9.4 MHz on the schematic. The held band could reach 4.1 GHz at 125 C and 1.89 V only at a control voltage of 1.3 V, where the loop's bandwidth had fallen to 1.60 MHz. The oscillator gain in bench model was 346 to 382 MHz/V at fast, 376 to 413 at tt and 441 to 466 at slow, about 15% under the schematic's, and the loop's bandwidth had fallen with it, to 2.51 to 2.73 MHz at fast.

The drawn tank swung about 35% more than the schematic with the same tail current (1.04 against 0.79 V peak differential at slow in bench divider), partly because the extraction's merged fingers are written as w with m where the schematic's nf form gives the kit's models a different current. A larger swing averages the varactors' C-V step over a wider range and flattens the tuning. The coupling caps' bottom plates and the gate wiring also load the varactor gates, which lowers the share of each varactor's change that reaches the tank.

The tail's fingers were shortened from 10 to 7.5 um, 67.5 times the bias diode, which brings the swing back near the schematic's (0.78 V at tt in scratch runs of the oscillator alone, against 1.05 V) and raises the gain by 5 to 6%, and R1 rose from 5.4 to 6.5 kOhm to restore the loop's gain. bench model at fast then gives 383 to 419 MHz/V, 3.20 to 3.49 MHz and 61 degrees, and bench bandhold at fast 38.6 MHz (runs model4_fast and bh4_fast on commit 791b03d's cells, both drawn blocks extracted). The tail draws about 1.1 mA less.
