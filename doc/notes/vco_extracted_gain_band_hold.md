# Drawn oscillator lost gain and band_hold at fast

The first whole run with the oscillator's extraction in every bench (commit 9f73f7f) failed row band_hold at fast with -42.0 MHz, against 9.4 MHz on the schematic. The held band could reach 4.1 GHz at 125 C and 1.89 V only at a control voltage of 1.3 V, where the loop's bandwidth had fallen to 1.60 MHz. The oscillator gain in bench model was 346 to 382 MHz/V at fast, 376 to 413 at tt and 441 to 466 at slow, about 15% under the schematic's, and the loop's bandwidth had fallen with it, to 2.51 to 2.73 MHz at fast.

The drawn tank swung about 35% more than the schematic with the same tail current (1.04 against 0.79 V peak differential at slow in bench divider), partly because the extraction's merged fingers are written as w with m where the schematic's nf form gives the kit's models a different current. A larger swing averages the varactors' C-V step over a wider range and flattens the tuning. The coupling caps' bottom plates and the gate wiring also load the varactor gates, which lowers the share of each varactor's change that reaches the tank.

The tail's fingers were shortened from 10 to 7.5 um, 67.5 times the bias diode, which brings the swing back near the schematic's (0.78 V at tt in scratch runs of the oscillator alone, against 1.05 V) and raises the gain by 5 to 6%, and R1 rose to restore the loop's gain. With 6.5 kOhm bench model at fast gave 383 to 419 MHz/V, 3.20 to 3.49 MHz and 61 degrees, and bench bandhold at fast 38.6 MHz, but bench model at slow crossed over at up to 4.75 MHz with 52.9 degrees, under the row's 55 (runs model4_fast, bh4_fast and model4_slow on commit 791b03d). R1 is now 5.9 kOhm. bench model gives 2.95 to 3.21 MHz and 61.1 to 61.5 degrees at fast and 4.04 to 4.42 MHz and 55.9 to 58.5 degrees at slow, and bench bandhold at fast 30.2 MHz (runs model5_fast, model5_slow and bh5_fast, both drawn blocks extracted). Slow's phase margin at the top of the reference range is the row's narrowest, 0.9 degree. The tail draws about 1.1 mA less.
