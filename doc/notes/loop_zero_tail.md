# Locked offset still creeping at the end of the loop bench

Bench loop on the schematic gave a drift of the mean offset of 0.99, 0.17 and 0.41 ps at tt, slow and fast over the last 40 reference cycles, and at tt the offset was still rising by about 0.1 ps a cycle near cycle 80. The loop ladder's filter step, with the detector, pump, bias, filter and hold on transistors and the oscillator and dividers behavioural, gave 1.84, 1.68 and 1.22 ps for the same step. The behavioural model, run on to the same cycle count, gave 2.8, 2.2 and 1.8 ps.

The creep is the loop's slowest closed-loop pole, which sits just above the filter zero (R1 C1 = 275 ns, 0.58 MHz) and decays with about 28 reference cycles. The 300 ps step charges C1 in the first few cycles, and the pump must take that charge back through R1 while the offset stays below its final value. The tail starts near the step times the ratio of zero to crossover, about 50 ps, and is still several ps at cycle 70. No slow node drives it, since the loop with an ideal oscillator creeps more. In the transistor loop part of the tail is cancelled by the oscillator's own settling after start-up. The varactor gate bias vvar sees about 50 kOhm and 3 pF of gates and decoupling, and it settles by 4.7 mV with a 156 ns time constant. With vctrl held at 0.858 V the oscillator and divider slow by 1.6 MHz over their first microsecond, so the loop ends 4.1 mV above its preset at tt (4.9 mV at slow, 1.5 mV at fast). The charge that C1 gains for this offsets part of the tail by an amount that depends on the corner, which is why slow showed only 0.17 ps.

C1 was cut from 28 to 18 plates (33 pF), which moves the zero to 0.9 MHz and halves the tail's time constant to about 14 cycles. The phase margin computed from the filter's impedance at the last run's lock points falls from 64.6, 64.8 and 63.8 degrees to 59.9, 61.4 and 57.5 degrees at tt, slow and fast, inside the row's 55 degrees but under the 60 degrees that the loop was centred for at tt and fast. Bench loop now gives a drift of 0.10 ps at tt and 0.28 ps at fast, with 1.59 and 1.62 ps of phase error, and the offset at tt settles by cycle 65. Bench model with 18 plates gives least phase margins of 60.0, 61.8 and 56.6 degrees and bandwidths of 3.18 to 3.58, 3.28 to 3.64 and 3.20 to 3.53 MHz at tt, slow and fast (runs c18_model_tt, c18_model_slow and c18_model_fast, schematic). Bench bandhold at fast gives a band hold margin of 7.4 MHz against 19.9 MHz with 28 plates, with 55.7 degrees at the highest held control (run c18_bandhold_fast). The phase margin at fast is now under the 60 degrees the loop was centred for, which stays open in signoff/pending.
