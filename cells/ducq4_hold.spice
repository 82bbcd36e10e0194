* ==============================================================================
* ducq4_hold.spice        transmission gate holding cpout at vmid
* ==============================================================================

.subckt ducq4_hold vdd vss hold cpout vmid

* complement
xmin   holdb  hold   vss    vss   sky130_fd_pr__nfet_01v8  w=1   l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmip   holdb  hold   vdd    vdd   sky130_fd_pr__pfet_01v8  w=2   l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58

* switch
* Wide for about 0.25 kOhm at mid-rail at the slow corner, where both
* devices see only half the supply as gate drive. Leakage is 0.2 nA at slow.
xmsn   cpout  hold   vmid   vss   sky130_fd_pr__nfet_01v8  w=36  l=0.15  nf=12  ad=10.44  as=10.44  pd=78.96   ps=78.96
xmsp   cpout  holdb  vmid   vdd   sky130_fd_pr__pfet_01v8  w=72  l=0.15  nf=24  ad=20.88  as=20.88  pd=157.92  ps=157.92

* wire loads, estimates
xwholdb  holdb  vss               sky130_fd_pr__cap_mim_m3_1  w=1.07  l=1.07
xwcpout  cpout  vss               sky130_fd_pr__cap_mim_m3_1  w=1.43  l=1.43

.ends
