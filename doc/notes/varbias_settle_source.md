# Filtered bias lines settled late at power-up

With the oscillator's bias filters in place, block bench varbias at tt took 1,856 ns from the start of the supply ramp to bring vvar within 5 mV of its final value, and the low tap 1,198 ns. The slow corner gave 1,588 ns for the low tap. The sequencer waits 1.76 us before the band search, and the wait must cover 1.3 times the slowest settling (1.35 us).

hold shorts each filter resistor, so each line settles as its source charges the 3 pF filter cap and the varactor networks behind it, about 6 pF in all. vvar's source was 50 kOhm and the low tap's 84 kOhm, time constants of about 300 and 500 ns.

Both sources were cut to a quarter of their resistance, with four times the current fed into them, so each keeps its voltage and its temperature slope. Their own noise is filtered. The cost is about 0.2 mW. The slowest line now settles to 5 mV in 894 ns (the high tap at slow), 762 ns at tt and 621 ns at fast (runs varbias_tt, varbias_slow and varbias_fast on commit 890085d, schematic).
