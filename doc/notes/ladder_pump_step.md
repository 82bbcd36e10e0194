# Ladder step with the transistor pump not settled in 110 cycles

Bench ladder at tt, step pump (transistor detector, pump and bias, ideal filter parts, behavioural oscillator and dividers) ended with a drift of 2.19 ps over its last 40 reference cycles against the 2 ps of the lock criterion, so the step reported locked = 0. Phase error about the mean was 2.9 ps.

The divided clock's offset was still moving by about 0.25 ps a cycle at cycle 100, from -8.3 ps at cycle 60 to -0.6 ps at cycle 110. The tail of the phase-step response had not decayed. The step with the transistor filter and hold switch settled to within 1.2 ps of drift in the same run length.

No circuit was changed for this. After the estimated wire loads were added to the detector and the preset moved to a switch, the same step ends with a drift of 1.48 ps in bench ladder at tt and reports locked = 1, inside the criterion with little margin. The full transistor loop, which the rows judge, settles inside the window at every corner (bench loop).
