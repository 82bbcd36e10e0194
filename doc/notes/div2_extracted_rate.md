# Extracted divider free-runs at half its schematic rate

With a 1 mV clock (deck of bench quad, fixed 50 uA references) the extracted latches of the drawn group free-ran at 1.07 GHz at tt and 1.01 GHz at slow, and below 0.9 GHz at ss, -40 C and 1.71 V with res and cap high (slow_cold), against 2.03, 1.92 and 1.35 GHz on the schematic. A 4.0 GHz tank then lay outside the range that could pull the latches at ss and 1.71 V below 125 C, and at the slow corner 3 of 30 mismatch samples of bench divider ran in a wrong mode with all phases near 1.3 GHz.

The extraction puts about 42 fF of wire on each latch output, about 24 fF inside the divider leaf (output buses, and straps over the latch sources) and the rest in the group's channel lines to the buffers. This roughly doubles the output capacitance that the schematic sizing was centred on. Tail current and load resistance were swept by editing the device sizes in the extracted netlist. Wider loads alone lowered the loop gain until the latches stopped free-running (no oscillation with loads twice as wide). More tail current with loads only 25% wider raised the swing and slowed the latches at slow_cold (0.87 GHz), where the schematic's outputs already swing down to 0.36 V, close to the data pairs' sources. Scaling both moved the rate as expected, but at slow_cold the rate stayed about 0.65 of the tt rate, because the triode loads are weakest there.

The tails went from 24 to 36 times the reference (12 um fingers, the leaf 4 um taller), and each load from two 2.5 um fingers to four 2.2 um fingers (5 to 8.8 um), which lowers the swing at tt from about 1.3 to about 1.05 V on the schematic. The group still fits its buffer columns, so the group's area is unchanged. The extracted group now free-runs near 2 GHz at tt and slow, and divides the tank at slow_cold, ss at 27 C and 1.71 V, and slow_passives_low. Row quadrature_drawn and bench divider improved at every corner, and the slow corner has no sample in a wrong mode. At slow_cold with the bias's own currents the divider divides but the phase buffers do not toggle (div2_slow_cold_phase_buffers).

## Figures

The free-running rate of the extracted group, from the deck of bench quad with a 1 mV clock, is given below. The bias gives the divider 34 uA at slow_cold and 80 uA at slow_passives_low (bench bias), so those two cases were also run at the bias's current.

| Case | Reference (uA) | Before (GHz) | After (GHz) |
|---|---|---|---|
| tt | 50 | 1.07 | 2.07 |
| slow | 50 | 1.01 | 1.90 |
| fast | 50 | not run | 2.34 |
| slow_cold | 50 | below 0.9 | 1.32 |
| slow_cold | 34 | below 0.9 | 1.63 |
| slow_passives_low | 80 | 0.92 | 1.80 |

At slow_cold with a fixed 50 uA the rate stays under the 1.6 GHz aimed at, but the bias does not give 50 uA there. From a clean 4.0 GHz clock of 0.1 V peak differential the extracted group now divides at tt and slow (0.04 and 0.11 degrees), where the previous group ran at the wrong rate. The bare schematic of the divider, which carries no wire, now free-runs near 4 GHz, so bench div2 needs 236 mV at tt and 237 mV at slow at 4.0 GHz (15 and 37 mV before), still well under the tank's swing of about 0.6 V.

Bench divider on the extracted group with 30 mismatch samples gave the figures below. The before figures are the best recorded on the previous group.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| Worst quadrature error (deg) | 4.47 | 4.08 | 4.30 | 3.96 | 4.79 | 4.25 |
| Samples over 3 deg | 7 | 3 | 4 | 3 | 5 | 2 |
| Lowest duty cycle (%) | 48.72 | 48.67 | 50.27 | 49.70 | 47.55 | 47.98 |
| Highest duty cycle (%) | 51.65 | 50.89 | 52.52 | 51.71 | 50.73 | 50.51 |
| Samples in a wrong mode | 0 | 0 | 3 | 0 | 0 | 0 |

Rows quadrature and duty_low (one sample at 47.98% at fast) are still missed, and row duty_high is now met at every corner. Row quadrature_drawn reads 0.21, 0.37 and 0.18 degrees at tt, slow and fast (0.19, 0.21 and 0.18 before), against its limit of 1.0 degree.

The group bench of the crossing runs (nominal devices, the bias's own currents) gave the figures below after the change.

| Crossing | Quadrature error (deg) | Duty cycle (%) | Tank (GHz) |
|---|---|---|---|
| slow_cold | no figures | no figures | 4.01 |
| slow_passives_low | 0.64 | 49.45 to 49.48 | 3.99 |
| fast_hot_low | 0.38 | 50.43 to 50.45 | 4.00 |
| fast_passives_high | 0.25 | 50.39 to 50.41 | 4.00 |
| ss, 27 C, 1.71 V | 0.40 | 49.55 to 49.62 | 3.97 |

The divider's supply current, on its own source in the schematic from a clean 4.0 GHz clock with a fixed 50 uA reference, rose from 2.21 to 3.07 mA at tt (4.0 to 5.5 mW), from 1.82 to 2.37 mA at slow and from 2.40 to 3.49 mA at fast. The extracted group as a whole draws 11.65 mA at tt from the same clock, against 10.74 mA before.

## Attempts

Every change below was judged on the extracted group. The first was drawn. The others were made by editing device sizes in the extracted netlist, so their figures are estimates of a redrawn layout.

| No. | Change | Result |
|---|---|---|
| 1 | Tails 36 x 50 uA, loads 8.8 um (drawn) | Figures above. Worst quadrature 4.08, 3.96 and 4.25 deg, duty 48.67 to 50.89, 49.70 to 51.71 and 47.98 to 50.51 % at tt, slow and fast. |
| 2 | As 1, with phase buffer tails of 10 x 50 uA and 8.5 um output nfets (netlist edit) | Fast only, 30 samples: worst quadrature 3.64 deg, duty 47.78 to 50.04 %. With these tails the buffers toggle at slow_cold on 34 uA from a clean clock. Not adopted, because duty_low is worse at fast. |
