# Filtered bias lines settled late at power-up

The oscillator's bias filters are shorted through transmission gates while hold is asserted, so that each line settles with its source in the sequencer's settle wait (220 clk_logic cycles, 3.43 us at the fastest reference). The wait must cover the slowest settling with 30% to spare, so every line must come within 5 mV of its final value within 2,642 ns of the supply ramp.

With the first filters, block bench varbias at tt took 1,856 ns to bring vvar within 5 mV and the low tap 1,198 ns, 1,588 ns at slow. Each line charges its 3 pF filter cap and the varactor networks behind it, about 6 pF in all, from its source, and vvar's source was 50 kOhm and the low tap's 84 kOhm. Both sources were cut to a quarter of their resistance, with four times the current fed into them, so each keeps its voltage and its temperature slope, and their own noise is filtered. The cost is about 0.2 mW.

The crossing slow_cold (ss, 1.71 V, -40 C) then still took 2,691 ns for vvar's filtered line, though vvar itself settled in 1,232 ns. The bypass gate was an lvt nfet with a standard pfet, and vvar sits near 1.05 V there, where the nfet's gate drive and the pfet's, each less its threshold raised by body effect, are about 0.1 V. The bypass pfets are now pfet_01v8_lvt (2 um at l = 0.35 um), and the line settles in 742 ns there (scratch run of the crossing's deck with the change).

The slowest line now settles to 5 mV in 932 ns (the high tap at slow), 763 ns at tt and 614 ns at fast (runs varbias_tt, varbias_slow and varbias_fast on commit 763ec15, schematic). doc/crossings.md holds the four crossings.
