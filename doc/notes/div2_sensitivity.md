# Divider needs half a volt at the slow corner

Bench div2 at the slow corner and 3.5 GHz gave a least input of 496 mV peak differential, against a tank swing of 0.6 to 1.2 V. Data pairs were 8 um, hold pairs 6 um and loads 7 um.

The latches free-ran far above 2 GHz, about 5.5 GHz with 10 fF loads at tt, so the least input fell near 11 GHz and the tank had to force the divider rather than pull it. The data pairs also took 0.9 V of gate-source voltage, which squeezed the clock pair and tail.

Loads went to 5 um for more swing, data pairs to 16 um and hold pairs to 12 um, which lowers the free-running rate to near 2 GHz and returns headroom to the clock pair. Bench div2 now gives 38 mV at tt, 102 mV at slow and 20 mV at fast at 4.0 GHz, and 162 mV at slow and 4.5 GHz, the worst case.
