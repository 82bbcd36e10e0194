* ==============================================================================
* ducq4_refbuf.spice        reference input buffer
* ==============================================================================

.subckt ducq4_refbuf vdd vss in out

* input inverter
* A p to n ratio of 2 puts the threshold near mid-rail, which keeps the duty
* cycle near 50% on 500 ps input edges.
xmp1  r1   in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xmn1  r1   in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* second inverter
xmp2  r2   r1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xmn2  r2   r1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* predriver
xmp3  r3   r2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
xmn3  r3   r2   vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

* output driver
* Drives the PFD ref input, a tspc2 clock and their wiring, about 20 fF.
xmp4  out  r3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58
xmn4  out  r3   vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58

* wire loads, estimates
xwr1   r1   vss           sky130_fd_pr__cap_mim_m3_1  w=0.72  l=0.72
xwr2   r2   vss           sky130_fd_pr__cap_mim_m3_1  w=0.72  l=0.72
xwr3   r3   vss           sky130_fd_pr__cap_mim_m3_1  w=0.85  l=0.85
xwout  out  vss           sky130_fd_pr__cap_mim_m3_1  w=1.43  l=1.43

.ends
