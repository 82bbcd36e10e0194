# Extracted divider loses 4 GHz at ss and 1.71 V below 125 C

The group bench of the crossing runs (bench divider on the extracted group, nominal devices) gave no figures at ss, -40 C and 1.71 V (crossing slow_cold). The tank ran at 3.96 GHz, but clk_i ran at 0.84 GHz, and the post rejected the run. The group gave the same fault at ss, 27 C and 1.71 V (clk_i at 1.00 GHz), and in a run of 40 ns. It divided correctly at ss, 1.80 V and 27 C, at ss, 1.89 V and -40 C, at the slow corner (ss, 1.71 V and 125 C), and at tt, 1.71 V and -40 C, where the highest duty cycle was 52.02% without mismatch. Driven by a clean clock through 100 Ohm with a fixed 50 uA reference (the deck of bench quad), the group at slow_cold failed at 4.0 GHz for every amplitude from 0.25 to 0.7 V and divided at 3.0 GHz and below. The group's schematic, with its estimated wires, divided 4.0 GHz at slow_cold with 0.64 degrees and duty cycles of 48.1 to 48.3%.

The extracted latches run at about half the rate of the schematic. With a 1 mV clock the divider free-runs at 1.07 GHz at tt, 1.01 GHz at slow and 0.73 GHz at slow_cold, against 2.03, 1.92 and 1.35 GHz on the schematic. The latches were sized to free-run near 2 GHz, where the least input is needed at 4 GHz. At ss and 1.71 V the extracted rate falls further as the die cools (1.01 GHz at 125 C, 0.79 GHz at 27 C and 0.73 GHz at -40 C), and below 125 C a 4.0 GHz clock lies beyond the range over which it can pull the divider. The sign-off corners do not reach this case, because the slow corner is hot and the cold corner is fast.

It was not mended in the crossing runs, because the divider and its layout belong to the drawn group. The group must be re-centred on its extraction so that it free-runs near 2 GHz at ss and 1.71 V. The group bench at slow_cold in the crossing runs shows the fault (ducq4 crossings, section 2), and it stays open until that bench divides there.

The divider was then re-centred on its extraction (div2_extracted_rate): its latches free-run at 2.07 GHz at tt and 1.32 GHz at slow_cold with 50 uA, and they divide the tank at slow_cold. The phase buffers still fail there (div2_slow_cold_phase_buffers).
