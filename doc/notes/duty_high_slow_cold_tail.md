# duty_high missed at slow_cold after the tail was shortened

The whole `.ci/run` on commit 6793111 missed row duty_high at slow_cold, with 52.055% in one of 30 mismatch samples against 52%. The first whole run with the drawn oscillator (commit 9f73f7f) gave 51.94% for the same draws, with the tail at 90 times the bias diode. The tail's fingers had since been shortened from 10 to 7.5 um, which lowered the tank's swing at the divider's clock gates, and the phase buffers' duty mean at slow_cold is 50.73%.

Not yet fixed. Two ways are open: a tail between the two sizes, with R1 re-checked against slow's phase margin (55.9 degrees) and band_hold at fast (30.2 MHz), or a lower duty mean at slow_cold from the phase buffers' driver, which was centred on the schematic oscillator.

Fix, not yet through the whole CI: the phase buffer's output driver nfet was widened from 11 to 12 um. Bench divider on the extracted group then gave duty_high 51.52% at slow_cold and duty_low 48.38% at tt, each over 30 samples (runs build/dsc and build/dtt, commit 0d56973). The slow and fast corners, DRC and LVS of the widened driver were not run.
