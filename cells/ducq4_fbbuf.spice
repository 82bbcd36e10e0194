* ==============================================================================
* ducq4_fbbuf.spice        CML to CMOS feed buffer for div16
* ==============================================================================

.subckt ducq4_fbbuf vdd vss inp inn out vbn_buf

* input stage
* The tail carries 3 x 50 uA of the pump-referenced current, and the loads are
* res_high_po like Rref, so the swing holds at about 0.7 V at every corner.
xmt    tail    vbn_buf vss     vss     sky130_fd_pr__nfet_01v8     w=12      l=0.5     nf=4      ad=1.74   as=2.61   pd=13.16  ps=19.74
xm1    ap      inp     tail    vss     sky130_fd_pr__nfet_01v8     w=2       l=0.15    nf=1      ad=0.58   as=0.58   pd=5.16   ps=5.16
xm2    an      inn     tail    vss     sky130_fd_pr__nfet_01v8     w=2       l=0.15    nf=1      ad=0.58   as=0.58   pd=5.16   ps=5.16
xrl1   vdd     ap      vss             sky130_fd_pr__res_high_po   w=0.69    l=8.9
xrl2   vdd     an      vss             sky130_fd_pr__res_high_po   w=0.69    l=8.9

* self-biased slicer
* The slicer input is AC-coupled and held near its trip point by the feedback
* resistor, so the slicing level does not follow the CML common mode. With a
* 0.7/1.6 um slicer straight into the driver, the output stayed between 0.24
* and 0.78 V at ss, -40 C and 1.71 V, so an inverter was added. At 1.4/3.2 um
* the slicer's own mismatch kept the output from its logic low in 7 of 30
* samples there, and at four times the area in no sample. The slicer takes
* an, so fbclk follows inn. On ap the cap loaded the latch's positive output
* through the pair and put Ib and Qb 0.85 degree late at slow_cold in the
* drawn group.
xcc    an      x                       sky130_fd_pr__cap_mim_m3_1  w=5       l=5
xrf    y       x       vss             sky130_fd_pr__res_high_po   w=0.35    l=40
xn1    y       x       vss     vss     sky130_fd_pr__nfet_01v8     w=5.6     l=0.15    nf=4      ad=0.812  as=1.218  pd=7.56   ps=11.34
xp1    y       x       vdd     vdd     sky130_fd_pr__pfet_01v8     w=12.8    l=0.15    nf=4      ad=1.856  as=2.784  pd=14.76  ps=22.14

* second stage
xn2    z       y       vss     vss     sky130_fd_pr__nfet_01v8     w=1.6     l=0.15    nf=1      ad=0.464  as=0.464  pd=3.78   ps=3.78
xp2    z       y       vdd     vdd     sky130_fd_pr__pfet_01v8     w=3.6     l=0.15    nf=1      ad=1.044  as=1.044  pd=7.78   ps=7.78

* output driver
* Sized for the first div16 stage, about 8 fF of clock gates.
xn3    out     z       vss     vss     sky130_fd_pr__nfet_01v8     w=1.6     l=0.15    nf=1      ad=0.464  as=0.464  pd=3.78   ps=3.78
xp3    out     z       vdd     vdd     sky130_fd_pr__pfet_01v8     w=3.6     l=0.15    nf=1      ad=1.044  as=1.044  pd=7.78   ps=7.78

.ends
