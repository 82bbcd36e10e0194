# Oscillator does not start with a 60 um pair

Bench osc at tt, code 1000 and vctrl at vmid, with a 60 um pfet pair at l=0.15 and a 3.8 mA tail: the differential
swing decayed from the 0.1 V kick to 1.3 mV after 20 ns, so no band oscillated.

The narrow pair ran at an overdrive near 0.7 V, which gave about 5 mS a device against the 5.3 mS that the coil's
377 Ohm differential loss alone asks for. The varactor, switch and bias resistor losses pulled the tank below that.

The pair is now 240 um wide with a 4.4 mA tail, which lowers the overdrive and starts every band at every corner.
Bench osc measures all 80 points at tt, slow and fast with no missed crossing (osc_missed = 0).
