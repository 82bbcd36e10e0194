# Loop bandwidth low at slow and phase margin short at fast

Bench model on the schematic, with the filter of the first landing (R1 5.4 kOhm, C1 40 pF) and 227 uA of pump current at tt, gave a bandwidth of 2.33 to 2.50 MHz at slow and a phase margin of 58.1 to 58.9 degrees at fast, at the three reference frequencies. Both rows held (2 MHz and 55 degrees), but neither the design's bandwidth window of 2.4 to 4.2 MHz nor its 60 degrees of margin did.

The pump current and R1 track, so the bandwidth follows the oscillator gain at the lock point, 397 to 481 MHz/V over the corners, and the pump's 182 uA at slow put the crossover low. At fast, R1 and C1 are both at their low ends, so the zero rises to about 0.87 MHz and gives up phase at the crossover, while the oscillator's 1.34 pF on vctrl pulls the third pole down to about 67 MHz.

Rref was shortened from two 85.5 um units to two 65.48 um units, which raises the pump current by 1.29 times (294 uA at tt), and C1 grew from 22 to 28 plates (51 pF), which puts the zero near 0.58 MHz. The filter's impedance measured from cpout at each corner then gives 2.95 to 3.57 MHz and 63.1 to 67.4 degrees at the same lock points. The larger C1 lengthens the hold switch's settling to 4 mV at slow to 1.87 us (bench hold), so the sequencer's wait grew from 128 to 160 clk_logic cycles. Bench model prints the bandwidth and margin at every corner and reference frequency.
