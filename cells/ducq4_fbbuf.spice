* ==============================================================================
* ducq4_fbbuf.spice        CML to CMOS feed buffer for div16
* ==============================================================================

.subckt ducq4_fbbuf vdd vss inp inn out vbn_buf

* input stage
* The tail carries 3 x 50 uA.
xmt    tail    vbn_buf vss     vss     sky130_fd_pr__nfet_01v8     w=12      l=0.5     nf=4      ad=1.74   as=2.61   pd=13.16  ps=19.74
xm1    ap      inp     tail    vss     sky130_fd_pr__nfet_01v8     w=2       l=0.15    nf=1      ad=0.58   as=0.58   pd=5.16   ps=5.16
xm2    an      inn     tail    vss     sky130_fd_pr__nfet_01v8     w=2       l=0.15    nf=1      ad=0.58   as=0.58   pd=5.16   ps=5.16
xml1   ap      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1.2     l=0.15    nf=1      ad=0.348  as=0.348  pd=3.56   ps=3.56
xml2   an      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1.2     l=0.15    nf=1      ad=0.348  as=0.348  pd=3.56   ps=3.56

* self-biased slicer
* The slicer input is AC-coupled and held near its trip point by the feedback
* resistor, so the slicing level does not follow the CML common mode.
xcc    an      x                       sky130_fd_pr__cap_mim_m3_1  w=5       l=5
xrf    y       x       vss             sky130_fd_pr__res_high_po   w=0.35    l=40
xn1    y       x       vss     vss     sky130_fd_pr__nfet_01v8     w=0.7     l=0.15    nf=1      ad=0.203  as=0.203  pd=1.98   ps=1.98
xp1    y       x       vdd     vdd     sky130_fd_pr__pfet_01v8     w=1.6     l=0.15    nf=1      ad=0.464  as=0.464  pd=3.78   ps=3.78

* output driver
* Sized for the first div16 stage, about 8 fF of clock gates.
xn2    out     y       vss     vss     sky130_fd_pr__nfet_01v8     w=1.6     l=0.15    nf=1      ad=0.464  as=0.464  pd=3.78   ps=3.78
xp2    out     y       vdd     vdd     sky130_fd_pr__pfet_01v8     w=3.6     l=0.15    nf=1      ad=1.044  as=1.044  pd=7.78   ps=7.78

.ends
