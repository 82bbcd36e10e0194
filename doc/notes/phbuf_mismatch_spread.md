# Phase buffer delay spread breaks quadrature under mismatch

Bench divider on the schematic, with 30 mismatch samples, gave a largest quadrature error of 19.5 degrees at tt, 38.1 at slow and 10.8 at fast, and duty cycles from 38.4 to 55.5% at tt, although the nominal error was under 0.2 degrees. With the buffer's estimated wire loads on its inner nodes (15 fF on za and zb, 10 fF on ya, yb, ap and an, 4 fF between za and zb) the nominal buffer did not toggle at all.

The buffer took about 250 ps from the divider's crossing to its output, and most of that was spent on slow edges. The input stage raised ap at 7.5 mV/ps, the 0.7/1.6 um slicer drove ya at 6.5 to 12 mV/ps and za moved at under 15 mV/ps, so a one-sigma threshold shift of a single device moved an output edge by up to 5.7 ps. The slicer's feedback resistor holds the mean of ya rather than the trip point, so the slicer's own offset (30 mV of sigma on its nfet) still reached the duty cycle, about 1% per sigma. In a sample the four delays spread by up to 30 ps.

The tail now carries 400 uA, the input pair is 4 um, the slicers are 8/16 um, the second stage is 8/16 um, the cross-coupled pair is 1.6/4 um, and the feedback resistors are 12 um long so that the bias settles within about a nanosecond. The output nfet is 8 um. The buffer now toggles with the wire loads at every corner, and one-sigma shifts of all its devices add up (root sum of squares) to 0.70 ps of delay and 0.17% of duty cycle at tt, against 3.3 ps and 1.2% for the previous design without the wire loads. Bench divider with the wire loads gives a largest quadrature error of 3.32 degrees at tt, 3.56 at slow and 3.25 at fast, all three in sample 14, so row quadrature is still missed once at every corner. With an ideal 4 GHz clock in place of the oscillator, the divider's own outputs were up to 1.7 degrees from quadrature in 16 samples, so much of the rest is upstream of the buffer. The duty cycle now moves with corner more than with mismatch (means of 50.0 to 50.5% at tt, 51.7 to 52.2% at slow and 49.0 to 49.5% at fast), and row duty_high is missed at slow (53.0%). The buffer draws 3.4 mW at tt without the wire loads and 3.8 mW with them, against 2.0 mW for the previous design without them, each measured on a supply of its own.
