# Filtered varactor lines drift in long transients

With hold low and the tank running, the filtered varactor lines rise steadily in a transient at the benches' largest step of 5 ps: 12.3 mV/us on vvar's line and 9.5 mV/us on the low tap at tt, 9.8 and 3.8 mV/us at ss, 1.71 V and 125 C. At 4 ps the rates are 8.1 and 6.1 mV/us and at 2 ps 1.4 and 1.0 mV/us (scratch runs of a schematic copy, band 1000, vctrl 0.9 V).

No dc path reaches those nodes, since the varactor gates are coupled from the tank through capacitors. A copy with each filter resistor cut to 20 kOhm settles at once and shows a dc current of about 40 nA into vvar's line at 4 ps and about 4 nA at 2 ps. The current falls with the square of the step, so it is the trap rule's charge error on the varactor networks, rectified from the tank's swing. Before the filters, the bias sources' 12 to 50 kOhm held the same error to 0.5 to 2 mV. Behind 2 MOhm it integrates.

The benches keep their 5 ps step, which the oscillator's frequency needs. A line drifts about 1 mV over bench loop's short transistor runs of about 100 ns, some 0.3 MHz, and less over the other benches' oscillator runs of 6 to 30 ns. Bench noise pushes vvar by 5 mV either way over 6 ns and differences its kicked runs, so the drift cancels there. Block bench varbias measures the release at 1 ps. The whole transistor loop outside CI (about 0.9 us after closing) would see the oscillator fall by about 4 MHz/us, which the loop tracks with a phase offset near 12 ps by hand, and its figures state it.
