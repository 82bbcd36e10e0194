* ==============================================================================
* ducq4_phbuf.spice        CML to CMOS phase buffer
* ==============================================================================

.subckt ducq4_phbuf vdd vss inp inn out vbn_buf

* input stage
* The tail carries 8 x 50 uA. The ap and an edges are slewed by the tail into
* the slicer input and about 10 fF of wire, and every slicer threshold offset
* is divided by that slope, so the current was doubled.
* The pair is 4 um (7 mV of threshold sigma), so its offset moves an edge by
* about 0.3 ps on the divider's own slope. The triode loads set about 0.7 V of swing.
xmt    tail    vbn_buf vss     vss     sky130_fd_pr__nfet_01v8     w=32      l=0.5     nf=8      ad=4.64   as=6.96   pd=34.32  ps=51.48
xm1    ap      inp     tail    vss     sky130_fd_pr__nfet_01v8     w=4       l=0.15    nf=2      ad=1.16   as=1.16   pd=9.16   ps=9.16
xm2    an      inn     tail    vss     sky130_fd_pr__nfet_01v8     w=4       l=0.15    nf=2      ad=1.16   as=1.16   pd=9.16   ps=9.16
xml1   ap      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=3.2     l=0.15    nf=2      ad=0.928  as=0.928  pd=7.56   ps=7.56
xml2   an      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=3.2     l=0.15    nf=2      ad=0.928  as=0.928  pd=7.56   ps=7.56

* self-biased slicers
* Each slicer input is AC-coupled and held near its trip point by the feedback
* resistor, so the slicing level does not follow the CML common mode. The
* resistor only holds the mean of ya, so an offset of the slicer itself still
* moves the duty cycle. The slicer is the largest mismatch term and is sized
* to 8/16 um (4.5 and 3.8 mV of threshold sigma).
* The feedback resistor is about 11 kOhm, so the bias settles within about a
* nanosecond of a start. At 37 kOhm with these slicers the halves were still
* settling when the phases were measured, and the slow corner showed a skew
* between them.
xcca   ap      xa                      sky130_fd_pr__cap_mim_m3_1  w=5       l=5
xrfa   ya      xa      vss             sky130_fd_pr__res_high_po   w=0.35    l=12
xn1a   ya      xa      vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=0.15    nf=4      ad=1.32   as=1.9    pd=9.32   ps=13.9
xp1a   ya      xa      vdd     vdd     sky130_fd_pr__pfet_01v8     w=16      l=0.15    nf=4      ad=2.64   as=3.8    pd=17.32  ps=25.9
xccb   an      xb                      sky130_fd_pr__cap_mim_m3_1  w=5       l=5
xrfb   yb      xb      vss             sky130_fd_pr__res_high_po   w=0.35    l=12
xn1b   yb      xb      vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=0.15    nf=4      ad=1.32   as=1.9    pd=9.32   ps=13.9
xp1b   yb      xb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=16      l=0.15    nf=4      ad=2.64   as=3.8    pd=17.32  ps=25.9

* second stage
* Sized to drive the output driver, 15 fF of wire and the cross-coupled pair
* with edges of over 20 mV/ps, so that its own threshold offset costs under
* 0.3 ps.
xn2a   za      ya      vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=0.15    nf=4      ad=1.32   as=1.9    pd=9.32   ps=13.9
xp2a   za      ya      vdd     vdd     sky130_fd_pr__pfet_01v8     w=16      l=0.15    nf=4      ad=2.64   as=3.8    pd=17.32  ps=25.9
xn2b   zb      yb      vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=0.15    nf=4      ad=1.32   as=1.9    pd=9.32   ps=13.9
xp2b   zb      yb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=16      l=0.15    nf=4      ad=2.64   as=3.8    pd=17.32  ps=25.9

* cross-coupled inverters
* They pull za and zb toward complementary levels, which averages the two
* halves' edges. At a fifth of the second stage they do not stall it under the
* estimated wire load at any corner, and against a tenth they cut the spread
* of the duty cycle over corners and samples from 5.7 to 4.9%.
xnka   zb      za      vss     vss     sky130_fd_pr__nfet_01v8     w=1.6     l=0.15    nf=1      ad=0.464  as=0.464  pd=3.78   ps=3.78
xpka   zb      za      vdd     vdd     sky130_fd_pr__pfet_01v8     w=4       l=0.15    nf=1      ad=1.16   as=1.16   pd=8.58   ps=8.58
xnkb   za      zb      vss     vss     sky130_fd_pr__nfet_01v8     w=1.6     l=0.15    nf=1      ad=0.464  as=0.464  pd=3.78   ps=3.78
xpkb   za      zb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=4       l=0.15    nf=1      ad=1.16   as=1.16   pd=8.58   ps=8.58

* output driver
* Sized for 20 to 80% edges under 60 ps into 100 fF at tt. The nfet width sets
* the duty cycle, about 0.7% a micron. At 9 um the extracted group's phases
* run from 47.5% duty at fast to 52.5% at slow over 30 mismatch samples.
* Finger counts were chosen among those that pass the kit's parameter check at
* every corner. A 6 um nfet at l=0.15 in 2 or 3 fingers does not.
xn3    out     za      vss     vss     sky130_fd_pr__nfet_01v8     w=9       l=0.15    nf=4      ad=1.485  as=2.1375 pd=10.32  ps=15.4
xp3    out     za      vdd     vdd     sky130_fd_pr__pfet_01v8     w=18      l=0.15    nf=4      ad=2.97   as=4.275  pd=19.32  ps=28.9

* dummy gate load on zb, matching the output driver
xn3d   vss     zb      vss     vss     sky130_fd_pr__nfet_01v8     w=9       l=0.15    nf=4      ad=1.485  as=2.1375 pd=10.32  ps=15.4
xp3d   vdd     zb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=18      l=0.15    nf=4      ad=2.97   as=4.275  pd=19.32  ps=28.9

.ends
