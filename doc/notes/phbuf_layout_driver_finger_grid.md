# Phase buffer driver fingers drawn 5 nm wider than asked

The redrawn phase buffer leaf, with the 9.5 um driver nfet and its dummy in four fingers of 2.375 um, failed Magic's full DRC with 40 li.3 errors (local interconnect spacing under 0.17 um) between the driver's gate straps and the contact stubs of its strips.

The device generator centres each finger on its origin, and half of 2.375 um is not on the 5 nm grid, so it draws 2.38 um fingers. The script placed the gate straps from the width it asked for, 5 nm closer to the diffusion than the drawn edge.

The script now asks for 2.38 um fingers, so its straps follow the drawn device. The driver and its dummy are 9.52 um, 0.2% over the schematic and inside the 1% that LVS allows, which moves the duty cycle by about 0.05% at 0.7% a micron. The leaf's DRC now passes.
