* ==============================================================================
* ducq4_core.spice        analog core of the PLL
* ==============================================================================

.subckt ducq4_core vdd vss ref_clk hold en band0 band1 band2 band3
+ clk_i clk_q clk_ib clk_qb clk_logic clk_fbh

* reference and detector
xrefbuf   vdd vss ref_clk ref                                ducq4_refbuf
xpfd      vdd vss ref fb en up upb dn dnb                    ducq4_pfd

* pump, filter and hold
xcp       vdd vss up upb dn dnb cpout icp                    ducq4_cp
xlf       cpout vctrl vss                                    ducq4_lf
xhold     vdd vss hold cpout vmid                            ducq4_hold
xbias     vdd vss vbp_vco vbn_div vbn_buf vvar vmid icp      ducq4_bias

* oscillator
xvco      vdd vss vctrl vvar band0 band1 band2 band3 lp ln vbp_vco hold  ducq4_vco
xcoil     lp ln vss                                          ducq4_coil

* quadrature divider, phase and feed buffers
* The dummy feed buffer and its divider load the Q latch as the I latch is
* loaded.
xquad     vdd vss lp ln vbn_div vbn_buf clk_i clk_q clk_ib clk_qb
+         fbclk dummyclk                                     ducq4_quad

* feedback divider
xdiv16    vdd vss fbclk fb                                   ducq4_div16
xdiv16d   vdd vss dummyclk dummyout                          ducq4_div16

* logic clocks
xlogic    vdd vss ref clk_logic                              ducq4_tspc2
xfbhalf   vdd vss fb clk_fbh                                 ducq4_tspc2

.ends ducq4_core
