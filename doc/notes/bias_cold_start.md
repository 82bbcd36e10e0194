# Bias block stays off below 0 C at low supply

Bench bias, run on the tt models at -40 C, settled with 0.77 uA in the oscillator reference at 1.71 V and 2.5 uA at 1.80 V, against 38 uA at 1.89 V. At the crossing of ss, -40 C and 1.71 V (crossings.toml, slow_cold) it gave 1.17 uA against about 50 uA. The bench's own corners never reach this case, because the fast corner is cold only at 1.89 V. Bench bandhold found the same state in operating points at -40 C and 1.71 V at the slow and fast corners, where the tank then did not start (band 1000, swing 0.08 and 0.11 V).

The start-up device ran from pbias to nbias. While start was high it tied the pmos diode and the nmos diode of the beta multiplier in series across the supply, which at ss and -40 C needs about 1.8 V, so both sat just under threshold with pbias and nbias at 0.63 V. nbias never rose far enough for the start-up's own pull-down to turn it off, and the core stayed in that state.

The start device now pulls pbias to vss. While start is high the pmos mirror then drives nbias well above threshold, the pull-down turns start off, and the core settles at its running point. Bench bias at slow_cold gives 33.9 uA, settled 588 ns after the supply ramp, and tt, slow and fast are unchanged (49.4, 50.9 and 49.2 uA). The case is kept as a row of the crossing runs (make crossings, doc/crossings.md).
