# Detector operating point settled on the reset state

Bench cp at the fast corner found no up or dn pulse widths. Its operating point held resetd at 0.96 V with up and dn both near their active levels, and cpout drifted to 1.46 V in the first cycles.

The two latches and the reset loop have a metastable solution at DC besides the idle state. The operating point landed on it at the fast corner, and node-set guesses of the idle state did not move it.

The bench now holds en low until 1 ns, so the detector is in reset through the operating point and has only the idle state to start from, as it does when the sequencer releases it. Bench cp finds every width at all three corners.
