# Phase buffer duty cycle moves with corner

Bench div2 with a single-ended phase buffer, one self-biased slicer and three inverters, gave duty cycles of 52.5% at slow, 51.1% at tt and 49.1% at fast.

Each inverter's rise and fall skew added up, and the slicer's feedback resistor biases it at the average of its output rather than at its trip point. At slow the output stage alone added 1.8%, at fast the second stage took away 4%.

The buffer now slices both input stage outputs in two matched halves, couples the halves at the second stage with cross-coupled inverters, and loads the unused half with a dummy gate of the output driver. The output nfet was widened to 9 um to center the rest. Bench div2 now gives 50.7% at tt, 49.8% at slow and 50.1% at fast at 4.0 GHz.
