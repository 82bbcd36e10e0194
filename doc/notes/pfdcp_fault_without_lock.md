# Planted pump fault left the detector and pump bench without a lock point

The first planted circuit fault drew the pump's sink transistor at l=5 in place of l=0.5. Bench pfdcp at tt on a patched copy stopped with an error instead of printing a failing spur (run fault_tt in build/pfdcp, schematic). The net charge was 117.1 fC a cycle with ref and fb in phase and 120.3 fC with fb 20 ps ahead, so it rose where it should have fallen.

The down current fell so far that the up pulse alone set the net charge, and the slow sink node made the charge depend on the pulse timing in the wrong direction. No offset inside half a reference period could bring the net charge to zero, so the bench had no lock point to measure at. A bench that cannot lock must fail, and a failure of that kind does not count as a fault caught.

The planted fault was changed to a wiring slip that leaves the loop able to lock: the drain of the dump follower's nfet tail is put on cpout, which draws the tail's 15 uA from the filter every cycle. Bench pfdcp then locks with fb 0.44 to 0.51 ns behind ref and prints a spur of -30.3, -30.7 and -28.3 dBc at tt, slow and fast (runs fault5_tt, fault5_slow and fault5_fast), which fails the spur row, against -73.1, -71.0 and -73.8 dBc without the fault (runs fin6_tt, fin6_slow and fin6_fast).
