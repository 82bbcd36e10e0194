# Loop bench lost its preset at the fast corner

Bench loop at fast, tuning run of band 1010 with the filter preset to 0.795 V by .ic, ran for over nine minutes on a 30 ns transient. A copy of the deck showed dynamic gmin, true gmin and source stepping all failing, then ngspice's transient ramp for the operating point, which finished with cpout at 0.753 V instead of 0.795 V. Presets of 0.6, 1.095 and 1.2 V failed the same way.

ngspice forces an .ic node through the operating point's solution, and with the pump's amplifiers and the detector in the circuit that solution did not converge at every preset. Its fallback ramp does not keep the .ic values, and the bench had no check that the preset took.

The bench now holds cpout at the preset through an ideal switch of the stimulus that opens at 2 ns, long before the loop closes, and fails unless vctrl's mean stays within 20 mV of the preset before closing. The operating point converged at 0.6, 0.795, 1.095 and 1.2 V at fast in about 11 s each.
