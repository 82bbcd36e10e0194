* ==============================================================================
* ducq4_phbuf.spice        CML to CMOS phase buffer
* ==============================================================================

.subckt ducq4_phbuf vdd vss inp inn out vbn_buf

* input stage
* The tail carries 4 x 50 uA.
xmt    tail    vbn_buf vss     vss     sky130_fd_pr__nfet_01v8     w=16      l=0.5     nf=8      ad=2.32   as=3.48   pd=18.32  ps=27.48
xm1    ap      inp     tail    vss     sky130_fd_pr__nfet_01v8     w=2       l=0.15    nf=1      ad=0.58   as=0.58   pd=4.58   ps=4.58
xm2    an      inn     tail    vss     sky130_fd_pr__nfet_01v8     w=2       l=0.15    nf=1      ad=0.58   as=0.58   pd=4.58   ps=4.58
xml1   ap      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1.6     l=0.15    nf=1      ad=0.464  as=0.464  pd=3.78   ps=3.78
xml2   an      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1.6     l=0.15    nf=1      ad=0.464  as=0.464  pd=3.78   ps=3.78

* self-biased slicers
* Each slicer input is AC-coupled and held near its trip point by the feedback
* resistor, so the slicing level does not follow the CML common mode.
* The first inverter is sized to swing y over most of the rail at the slow
* corner, and the second is kept small to leave y lightly loaded.
xcca   ap      xa                      sky130_fd_pr__cap_mim_m3_1  w=5       l=5
xrfa   ya      xa      vss             sky130_fd_pr__res_high_po   w=0.35    l=40
xn1a   ya      xa      vss     vss     sky130_fd_pr__nfet_01v8     w=1.4     l=0.15    nf=1      ad=0.406 as=0.406 pd=3.38  ps=3.38
xp1a   ya      xa      vdd     vdd     sky130_fd_pr__pfet_01v8     w=3.4     l=0.15    nf=1      ad=0.986 as=0.986 pd=7.38  ps=7.38
xn2a   za      ya      vss     vss     sky130_fd_pr__nfet_01v8     w=2.4     l=0.15    nf=2      ad=0.396 as=0.744 pd=3.06  ps=6.04
xp2a   za      ya      vdd     vdd     sky130_fd_pr__pfet_01v8     w=5.8     l=0.15    nf=2      ad=0.957 as=1.798 pd=6.46  ps=12.84
xccb   an      xb                      sky130_fd_pr__cap_mim_m3_1  w=5       l=5
xrfb   yb      xb      vss             sky130_fd_pr__res_high_po   w=0.35    l=40
xn1b   yb      xb      vss     vss     sky130_fd_pr__nfet_01v8     w=1.4     l=0.15    nf=1      ad=0.406 as=0.406 pd=3.38  ps=3.38
xp1b   yb      xb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=3.4     l=0.15    nf=1      ad=0.986 as=0.986 pd=7.38  ps=7.38
xn2b   zb      yb      vss     vss     sky130_fd_pr__nfet_01v8     w=2.4     l=0.15    nf=2      ad=0.396 as=0.744 pd=3.06  ps=6.04
xp2b   zb      yb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=5.8     l=0.15    nf=2      ad=0.957 as=1.798 pd=6.46  ps=12.84

* cross-coupled inverters
* They pull za and zb toward complementary levels. With both halves alike,
* that drives each half toward 50% duty whatever the skew of the stages before.
* They are at minimum width, a quarter of the second stage, so that the second
* stage overturns them with margin once the wiring load is added.
xnka   zb      za      vss     vss     sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    nf=1      ad=0.122 as=0.122 pd=1.42  ps=1.42
xpka   zb      za      vdd     vdd     sky130_fd_pr__pfet_01v8     w=1       l=0.15    nf=1      ad=0.29  as=0.29  pd=2.58  ps=2.58
xnkb   za      zb      vss     vss     sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    nf=1      ad=0.122 as=0.122 pd=1.42  ps=1.42
xpkb   za      zb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=1       l=0.15    nf=1      ad=0.29  as=0.29  pd=2.58  ps=2.58

* third stage
* It buffers the latch from the output driver, so za and zb carry only this
* gate and the cross-coupled pair. Its n to p ratio centres the duty cycle.
xn3a   wa      za      vss     vss     sky130_fd_pr__nfet_01v8     w=2.6     l=0.15    nf=2      ad=0.429 as=0.806 pd=3.26  ps=6.44
xp3a   wa      za      vdd     vdd     sky130_fd_pr__pfet_01v8     w=5.5     l=0.15    nf=2      ad=0.908 as=1.705 pd=6.16  ps=12.24
xn3b   wb      zb      vss     vss     sky130_fd_pr__nfet_01v8     w=2.6     l=0.15    nf=2      ad=0.429 as=0.806 pd=3.26  ps=6.44
xp3b   wb      zb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=5.5     l=0.15    nf=2      ad=0.908 as=1.705 pd=6.16  ps=12.24

* output driver
* Sized for 20 to 80% edges under 60 ps into 100 fF at tt. It hangs on the b
* half, which keeps the output in phase with inn. The driver needs no dummy on
* wa, because wa reaches the latch only through the overlap of xn3a and xp3a.
xn4    out     wb      vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=0.15    nf=4      ad=1.32  as=1.9   pd=9.32  ps=13.9
xp4    out     wb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=18.8    l=0.15    nf=4      ad=3.102 as=4.465 pd=20.12 ps=30.1

.ends
