* ==============================================================================
* ducq4_phbuf.spice        CML to CMOS phase buffer
* ==============================================================================

.subckt ducq4_phbuf vdd vss inp inn out vbn_buf

* input stage
* The tail carries 4 x 50 uA.
xmt    tail    vbn_buf vss     vss     sky130_fd_pr__nfet_01v8     w=16      l=0.5     nf=2      ad=4.64   as=4.64   pd=33.16  ps=33.16
xm1    ap      inp     tail    vss     sky130_fd_pr__nfet_01v8     w=2       l=0.15    nf=1      ad=0.58   as=0.58   pd=4.58   ps=4.58
xm2    an      inn     tail    vss     sky130_fd_pr__nfet_01v8     w=2       l=0.15    nf=1      ad=0.58   as=0.58   pd=4.58   ps=4.58
xml1   ap      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1.6     l=0.15    nf=1      ad=0.464  as=0.464  pd=3.78   ps=3.78
xml2   an      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1.6     l=0.15    nf=1      ad=0.464  as=0.464  pd=3.78   ps=3.78

* self-biased slicers
* Each slicer input is AC-coupled and held near its trip point by the feedback
* resistor, so the slicing level does not follow the CML common mode.
xcca   ap      xa                      sky130_fd_pr__cap_mim_m3_1  w=5       l=5
xrfa   ya      xa      vss             sky130_fd_pr__res_high_po   w=0.35    l=40
xn1a   ya      xa      vss     vss     sky130_fd_pr__nfet_01v8     w=0.7     l=0.15    nf=1      ad=0.203  as=0.203  pd=1.98   ps=1.98
xp1a   ya      xa      vdd     vdd     sky130_fd_pr__pfet_01v8     w=1.6     l=0.15    nf=1      ad=0.464  as=0.464  pd=3.78   ps=3.78
xccb   an      xb                      sky130_fd_pr__cap_mim_m3_1  w=5       l=5
xrfb   yb      xb      vss             sky130_fd_pr__res_high_po   w=0.35    l=40
xn1b   yb      xb      vss     vss     sky130_fd_pr__nfet_01v8     w=0.7     l=0.15    nf=1      ad=0.203  as=0.203  pd=1.98   ps=1.98
xp1b   yb      xb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=1.6     l=0.15    nf=1      ad=0.464  as=0.464  pd=3.78   ps=3.78

* second stage
xn2a   za      ya      vss     vss     sky130_fd_pr__nfet_01v8     w=2.4     l=0.15    nf=2      ad=0.696  as=0.696  pd=5.96   ps=5.96
xp2a   za      ya      vdd     vdd     sky130_fd_pr__pfet_01v8     w=6       l=0.15    nf=2      ad=1.74   as=1.74   pd=13.16  ps=13.16
xn2b   zb      yb      vss     vss     sky130_fd_pr__nfet_01v8     w=2.4     l=0.15    nf=2      ad=0.696  as=0.696  pd=5.96   ps=5.96
xp2b   zb      yb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=6       l=0.15    nf=2      ad=1.74   as=1.74   pd=13.16  ps=13.16

* cross-coupled inverters
* They pull za and zb toward complementary levels. With both halves alike,
* that drives each half toward 50% duty whatever the skew of the stages before.
* At a third of the second stage they pull without stalling it.
xnka   zb      za      vss     vss     sky130_fd_pr__nfet_01v8     w=0.8     l=0.15    nf=1      ad=0.232  as=0.232  pd=2.18   ps=2.18
xpka   zb      za      vdd     vdd     sky130_fd_pr__pfet_01v8     w=2       l=0.15    nf=1      ad=0.58   as=0.58   pd=4.58   ps=4.58
xnkb   za      zb      vss     vss     sky130_fd_pr__nfet_01v8     w=0.8     l=0.15    nf=1      ad=0.232  as=0.232  pd=2.18   ps=2.18
xpkb   za      zb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=2       l=0.15    nf=1      ad=0.58   as=0.58   pd=4.58   ps=4.58

* output driver
* Sized for 20 to 80% edges under 60 ps into 100 fF at tt. The nfet is wider
* than the usual ratio to center the duty cycle over the corners.
xn3    out     za      vss     vss     sky130_fd_pr__nfet_01v8     w=9       l=0.15    nf=4      ad=2.61   as=2.61   pd=20.32  ps=20.32
xp3    out     za      vdd     vdd     sky130_fd_pr__pfet_01v8     w=18      l=0.15    nf=4      ad=5.22   as=5.22   pd=38.32  ps=38.32

* dummy gate load on zb, matching the output driver
xn3d   vss     zb      vss     vss     sky130_fd_pr__nfet_01v8     w=9       l=0.15    nf=4      ad=2.61   as=2.61   pd=20.32  ps=20.32
xp3d   vdd     zb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=18      l=0.15    nf=4      ad=5.22   as=5.22   pd=38.32  ps=38.32

.ends
