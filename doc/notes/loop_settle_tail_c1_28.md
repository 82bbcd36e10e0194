# Settling run still drifting after 110 cycles with the larger C1

Bench loop's settling run at tt, with C1 of 28 plates (about 51 pF) and R3 of 0.9 kOhm in a scratch copy of the filter, gave a drift of the mean offset of 2.15 ps over the last 40 of 110 reference cycles, so locked would have read 0. The same run went on to 0.58 ps at 150 cycles, 0.21 ps at 180 and 0.11 ps at 200. At slow it gave 0.31 ps at 180 and 0.20 ps at 200, and at fast 0.03 ps at 180 (runs settle_20p under build/scratch, schematic filter, behavioural oscillator and dividers with 190 ps fb edges; 50 ps edges gave the same tail at tt within 0.05 ps).

The larger C1 moves the filter zero from 0.9 to 0.58 MHz, and the loop's slowest pole, which sits just above it, with it. Its tail decays with about 29 reference cycles at tt and 43 at slow, against about 17 with 18 plates.

The settling run now lasts 200 reference cycles at every corner, which leaves the drift at 0.2 ps or less with either filter. It keeps ngspice's largest step at 20 ps, because at 30, 40, 50 and 100 ps the same run settled 1.1 to 1.6 ps away from the 20 ps run, and at 30 and 100 ps its drift rose and fell by up to 4 ps on the way. A 10 ps step gave, at tt and 200 cycles, a mean offset 0.23 ps from the 20 ps run's and a drift of 0.09 ps against 0.12 ps. Bench loop prints the drift as settle_drift_ps beside locked.
