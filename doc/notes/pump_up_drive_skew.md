# Up switch conducted longer than the down switch

Bench loop on the schematic settled with the divided clock 21.1, 27.7 and 14.4 ps ahead of the reference at tt, slow and fast, and bench model measured 4.45 fC of net pump charge a cycle at zero phase error. The detector and pump, fed in phase and loaded with ducq4_lf and 0.8 pF on vctrl, put 4.70, 4.65 and 4.03 fC a cycle into the filter at tt, slow and fast (runs x1_tt_0_cpx, x1_slow_0_cpx and x1_fast_0_cpx in build/pfdcp, schematic). A sense source in each switch branch gave 66.1 fC a cycle through the up switch against 61.4 fC through the down switch at tt.

The pump itself was not the cause. Driven by aligned gate pulses with 60 ps edges, it gave -0.24 fC a cycle at tt (run x2_tt_0_60p). The cause was the upb driver, which pulled down through n 4 and up through p 2.5 while the dn driver pulled up through p 6 and down through n 1.5. The up switch therefore turned on sooner and off later than the down switch, and its current stayed above half for 195 ps against 173 ps at tt.

The upb driver now mirrors the dn driver, with n 2.25 and p 5.5, and the make-before-break crossing of upb and up is kept. On the way, n 3 with p 3.5 left 2.36 fC at tt, n 2.5 with p 5 left 1.03 fC, and n 2 with p 6 gave -0.17, -1.05 and -0.61 fC at tt, slow and fast. In-phase runs give 0.45, -0.29 and -0.05 fC at tt, slow and fast, and -0.20 fC at ss, -40 C and 1.71 V (runs x1_*_0_cpx_pF and x1_cold_0_cpx_pF). Bench cp prints q_zero_fc, and bench pfdcp prints the offset of zero net charge as static_offset_ps. With ref and fb fed as in the core, bench pfdcp gives -23.98 ps at tt with the previous detector and tspc2 and -11.16 ps now (runs before6_all_tt and fin6_tt). What remains comes from the unequal edges of ref and fb at the detector's inputs.
