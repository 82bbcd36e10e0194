# Detector reset pulse over 300 ps when slow and cold

Bench cp at the crossing of ss, -40 C and 1.71 V with res and cap high gave pfd_reset_ps of 307.7, against the 100 to 300 ps taken as the detector's working range. The same bench gave 193, 222 and 161 ps at tt, slow and fast.

The reset loop runs through the four-input reset gate, two minimum inverters of delay, the enable gate, the resetd driver and a latch. At -40 C and 1.71 V the ss devices have their highest thresholds and the least overdrive, and every stage of the loop slows alike. The minimum delay inverters, each loaded by its wire estimate and the next gate, were the slowest stages.

The two delay inverters are now 1.5 times minimum (n 1.5, p 3). The pulse width that bench cp prints is the mean of the four outputs, so the resized upb driver that matched the pump switches shortens it too. In-phase runs at the cold crossing gave 285.8 ps with that driver alone and 276.4 ps with the larger delay pair as well (runs x1_cold_0_cpx_pF and x1_cold_0_cpx_pG in build/pfdcp). Bench cp now gives pfd_reset_ps of 276.9 at the cold crossing (run cp_slow_cold), and 193.3, 225.5 and 156.4 ps at tt, slow and fast (runs cp_tt2, cp_slow and cp_fast in build/pfdcp, schematic).
