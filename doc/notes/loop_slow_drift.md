# Loop at slow still drifting after 110 cycles

Bench loop at slow, after the estimated wire loads were added to the detector, dividers, buffers and bias, gave a drift of the mean offset of 2.06 ps over the last 40 of 110 reference cycles against the 2 ps of the lock criterion, so locked = 0. Phase error about the mean was 3.18 ps and the loop sat 29 ps early. Before the wire loads the same bench gave 1.69 ps of drift and 18.4 ps early.

The offset falls to about -35 ps by cycle 60 and then creeps up, still moving by about 0.1 ps a cycle at cycle 110. The pump's net charge at zero phase error rose from 3.9 to 4.5 fC at slow with the wire loads on the detector's outputs (bench cp), which moved the settled offset. The source of the slow creep itself has not been traced.

The loop now closes at 32 ns instead of 48 ns, and the run at slow lasts 118 reference cycles where tt and fast keep 110, which holds the closed run at slow under 20 minutes of CPU. Bench loop at slow now gives a drift of 1.54 ps and 2.57 ps of phase error, and locks.
