# Filtered taps uncovered the tail's pushing

The first filters sat on vvar and the two taps only. Bench noise at tt then gave 0.066 ps through the varactor lines but 0.634 ps through the bias core's path into the tail, against 0.021 ps before, and 0.933 ps in all (run noise1, schematic, a working copy of commit 9b39983 with those three filters, estimate).

The bias core's noise on vbp_vco moves the tail current and, through the tap sources, the taps. The two effects on frequency nearly cancel (-5.5 MHz/V when both follow), so the unfiltered taps had hidden how hard the tail pushes on its own. Once the taps were filtered, only the tail followed the noise above 27 kHz, with about -166 MHz/V in a stepped transient. With the taps held at their voltages and the offset applied at the operating point, the tail alone reads -422 MHz/V.

The tail's gate now has the same filter, and the tap sources take vbp_vco ahead of it, so every path from the bias core passes one filter. Bench noise counts the tail's path from the noise on the filtered gate and the pushing with the taps held, which is the whole of it above the filters' pole (0.036 ps, run noise3 on commit 890085d).
