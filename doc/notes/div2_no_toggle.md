# CML divider does not toggle

A bench of the divider alone at tt, driven with 0.6 V peak differential at 4.0 GHz into 10 fF loads, showed ip and in held together near 1.63 V with no division. The tail node sat at 0.09 V.

Two causes stacked. The clock gates were biased at 0.55*vdd, and the 8 um clock pair needed nearly all of that as gate-source voltage, so the tail had no headroom and lost its current. With the tail fixed, loads of 12 um gave a latch loop gain below one, so the balanced state held and the clock had nothing to steer.

The clock bias went to 0.65*vdd with a 12 um clock pair, and the loads were cut to 7 um. Bench div2 now divides at every corner from 3.5 to 4.5 GHz. The bench sets a start state with .ic, because the symmetric circuit otherwise stays balanced in simulation.
