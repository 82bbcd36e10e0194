* ==============================================================================
* ducq4_tspc2.spice        TSPC divide-by-2 at the reference rate
* ==============================================================================

.subckt ducq4_tspc2 vdd vss clk out

* clock input pair
* The latch's clock load changes with its state, which alternates each cycle. The
* pair gives ref and fb the same small load every cycle, so the detector's edges
* do not alternate.
xmpc1 clkb clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmnc1 clkb clk  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmpc2 clki clkb vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xmnc2 clki clkb vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* input latch
* Minimum devices. q1 floats for 4 ns while clk is low and moves by up to
* 0.12 V from clock feedthrough and leakage at the slow corner.
xmp1a p1   q1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmp1b a1   clki p1   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmn1a a1   q1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* precharge stage
xmp1c b1   clki vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn1b b1   a1   n1   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn1c n1   clki vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* output stage
xmp1d q1   b1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmn1d q1   clki m1   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn1e m1   b1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* output buffer
* Sized for a logic clock pin and its wire, about 20 fF.
xmp2a o2   q1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmn2a o2   q1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmp2b out  o2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xmn2b out  o2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* wire loads, estimates
xwclkb clkb vss           sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwclki clki vss           sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwa1   a1   vss           sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwb1   b1   vss           sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwq1   q1   vss           sky130_fd_pr__cap_mim_m3_1  w=0.72  l=0.72
xwo2   o2   vss           sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwout  out  vss           sky130_fd_pr__cap_mim_m3_1  w=1.26  l=1.26

.ends
