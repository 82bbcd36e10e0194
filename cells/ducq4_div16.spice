* ==============================================================================
* ducq4_div16.spice        TSPC divide-by-16
* ==============================================================================

.subckt ducq4_div16 vdd vss clk out

* stage 1
* Sized to divide up to 4.0 GHz at the slow corner, 1.7 times the top band.
* Every node is driven within one clock cycle, so no reset is needed.
xmp1a p1   q1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xmp1b a1   clk  p1   vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xmn1a a1   q1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

xmp1c b1   clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1
xmn1b b1   a1   n1   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1
xmn1c n1   clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1

xmp1d q1   b1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xmn1d q1   clk  m1   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1
xmn1e m1   b1   vss  vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1

* stage 2
* About 0.6 of stage 1 at half its rate.
xmp2a p2   q2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xmp2b a2   q1   p2   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xmn2a a2   q2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58

xmp2c b2   q1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmn2b b2   a2   n2   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmn2c n2   q1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

xmp2d q2   b2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xmn2d q2   q1   m2   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmn2e m2   b2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* stage 3
xmp3a p3   q3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmp3b a3   q2   p3   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmn3a a3   q3   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

xmp3c b3   q2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn3b b3   a3   n3   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn3c n3   q2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

xmp3d q3   b3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmn3d q3   q2   m3   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn3e m3   b3   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* stage 4
xmp4a p4   q4   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmp4b a4   q3   p4   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmn4a a4   q4   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

xmp4c b4   q3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn4b b4   a4   n4   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn4c n4   q3   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

xmp4d q4   b4   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmn4d q4   q3   m4   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmn4e m4   b4   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* output buffer
* Makes the dynamic q4 static and drives the PFD fb input. The last stage is
* sized so that fb's edges come near the reference buffer's 48 ps, because
* the detector's input inverters switch later on a slower edge and the loop
* then settles early by the difference.
xmp5a o5   q4   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmn5a o5   q4   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmp5b out  o5   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3    ps=7.3
xmn5b out  o5   vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94

* wire loads, estimates
xwa1   a1   vss           sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwb1   b1   vss           sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwq1   q1   vss           sky130_fd_pr__cap_mim_m3_1  w=0.85  l=0.85
xwa2   a2   vss           sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwb2   b2   vss           sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwq2   q2   vss           sky130_fd_pr__cap_mim_m3_1  w=0.72  l=0.72
xwa3   a3   vss           sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwb3   b3   vss           sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwq3   q3   vss           sky130_fd_pr__cap_mim_m3_1  w=0.72  l=0.72
xwa4   a4   vss           sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwb4   b4   vss           sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwq4   q4   vss           sky130_fd_pr__cap_mim_m3_1  w=0.72  l=0.72
xwo5   o5   vss           sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwout  out  vss           sky130_fd_pr__cap_mim_m3_1  w=1.43  l=1.43

.ends
