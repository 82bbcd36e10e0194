# Phase buffer slicers in weak inversion at the cold slow corner

Bench divider on the extraction of commit 1a12424 gave a spacing sigma of 3.17 degrees at slow_cold against 1.05 at tt, with 24 of 30 samples over row quadrature's 3 degrees (8.47 worst), and bench budget put each phase buffer's share at 2.09 degrees there against 0.60 at tt. Its slicer pfet, second-stage nfet and slicer nfet set most of it.

At ss, -40 C and 1.71 V the thresholds of nfet_01v8 and pfet_01v8 at the slicer's finger width are about 0.81 and 0.91 V, 1.72 V together against the supply. A self-biased inverter sits at its trip point, where both devices then run in weak inversion, so the slicer's gm fell to a fifth of its tt value and its output edge, which sets the second stage's share, slowed with it. The self-biased slicer's duty also follows where its trip point lies against the middle of its output swing, which moved with the corner on standard devices.

The slicers are now nfet_01v8_lvt and pfet_01v8_lvt at 6/12 um, the pfet at its least length of 0.35 um, which keep about 0.45 V of overdrive at slow_cold. By netlist edits of the extraction the buffer's share at slow_cold fell from 2.44 to 0.88 degree, and the duty means of the four corners moved into 49.6 to 50.5% with an 11 um driver nfet (doc/notes/quad_mismatch_budget.md, section 8). Bench divider at slow_cold shows the result on the redrawn group.
