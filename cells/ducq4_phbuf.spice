* ==============================================================================
* ducq4_phbuf.spice        CML to CMOS phase buffer
* ==============================================================================

.subckt ducq4_phbuf vdd vss inp inn out vbn_buf

* input stage
* The tail carries 8 x 50 uA. The ap and an edges are slewed by the tail into
* the slicer input and about 10 fF of wire, and every slicer threshold offset
* is divided by that slope, so the current was doubled.
* The pair is 4 um, so its offset moves an edge by about 0.3 ps on the
* divider's own slope. The loads are res_high_po like Rref, whose current the
* tail mirrors, so the 0.7 V of swing and the loads' time constant hold at
* every corner. Triode pfets were 40% weaker at ss, -40 C and 1.71 V.
xmt    tail    vbn_buf vss     vss     sky130_fd_pr__nfet_01v8     w=32      l=0.5     nf=8      ad=4.64   as=6.96   pd=34.32  ps=51.48
xm1    ap      inp     tail    vss     sky130_fd_pr__nfet_01v8     w=4       l=0.15    nf=2      ad=1.16   as=1.16   pd=9.16   ps=9.16
xm2    an      inn     tail    vss     sky130_fd_pr__nfet_01v8     w=4       l=0.15    nf=2      ad=1.16   as=1.16   pd=9.16   ps=9.16
xrl1   vdd     ap      vss             sky130_fd_pr__res_high_po   w=0.69    l=2.6
xrl2   vdd     an      vss             sky130_fd_pr__res_high_po   w=0.69    l=2.6

* self-biased slicers
* Each slicer input is AC-coupled and held near its trip point by the feedback
* resistor, so the slicing level does not follow the CML common mode. The
* resistor only holds the mean of ya, so an offset of the slicer itself still
* moves the duty cycle. The coupling cap is 98 fF so that the cap divider
* passes more of ap's swing and slope to the slicer.
* The slicers are low-threshold devices. At ss, -40 C and 1.71 V the standard
* thresholds sum to more than the supply, and a standard slicer ran in weak
* inversion there with a fifth of its trip-point gm at tt. The lvt pair keeps
* about 0.45 V of overdrive at that corner. At 6/12 um, with the pfet at its
* least length of 0.35 um, the two slicers draw about 0.4 mW more than the
* standard 8/16 um pair at tt. At 8/16 um they cost 0.8 mW more, and at 4/8 um
* they left the buffer's share of a spacing at slow_cold 20% higher.
* The feedback resistor is about 11 kOhm, so the bias settles within about a
* nanosecond of a start.
xcca   ap      xa                      sky130_fd_pr__cap_mim_m3_1  w=7       l=7
xrfa   ya      xa      vss             sky130_fd_pr__res_high_po   w=0.35    l=12
xn1a   ya      xa      vss     vss     sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15    nf=2      ad=0.87   as=1.74   pd=6.58   ps=13.16
xp1a   ya      xa      vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=12      l=0.35    nf=2      ad=1.74   as=3.48   pd=12.58  ps=25.16
xccb   an      xb                      sky130_fd_pr__cap_mim_m3_1  w=7       l=7
xrfb   yb      xb      vss             sky130_fd_pr__res_high_po   w=0.35    l=12
xn1b   yb      xb      vss     vss     sky130_fd_pr__nfet_01v8_lvt w=6       l=0.15    nf=2      ad=0.87   as=1.74   pd=6.58   ps=13.16
xp1b   yb      xb      vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=12      l=0.35    nf=2      ad=1.74   as=3.48   pd=12.58  ps=25.16

* second stage
* Sized to drive the output driver, 15 fF of wire and the cross-coupled pair
* with edges of over 20 mV/ps, so that its own threshold offset costs under
* 0.3 ps. Its nfet sets the rising output edge and is drawn in 4 um fingers.
xn2a   za      ya      vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=0.15    nf=2      ad=1.16   as=2.32   pd=8.58   ps=17.16
xp2a   za      ya      vdd     vdd     sky130_fd_pr__pfet_01v8     w=16      l=0.15    nf=4      ad=2.64   as=3.8    pd=17.32  ps=25.9
xn2b   zb      yb      vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=0.15    nf=2      ad=1.16   as=2.32   pd=8.58   ps=17.16
xp2b   zb      yb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=16      l=0.15    nf=4      ad=2.64   as=3.8    pd=17.32  ps=25.9

* cross-coupled inverters
* They pull za and zb toward complementary levels, so each edge of za moves
* about 0.3 of the way toward the other half's edge. The single-ended slicers
* of the two halves err in opposite directions over corners, and the pull
* cancels much of it: at two fifths of the second stage the duty mean spans
* 1.1% over seven corners on the extracted group, against 2.1% at a fifth.
* That costs about 1.3 mW in the group at tt, and half the second stage
* would cost another 0.8 mW for little more.
xnka   zb      za      vss     vss     sky130_fd_pr__nfet_01v8     w=3.2     l=0.15    nf=2      ad=0.464  as=0.928  pd=3.78   ps=7.56
xpka   zb      za      vdd     vdd     sky130_fd_pr__pfet_01v8     w=8       l=0.15    nf=2      ad=1.16   as=2.32   pd=8.58   ps=17.16
xnkb   za      zb      vss     vss     sky130_fd_pr__nfet_01v8     w=3.2     l=0.15    nf=2      ad=0.464  as=0.928  pd=3.78   ps=7.56
xpkb   za      zb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=8       l=0.15    nf=2      ad=1.16   as=2.32   pd=8.58   ps=17.16

* output driver
* Sized for 20 to 80% edges under 60 ps into 100 fF at tt. The nfet width sets
* the duty mean, about 0.6% a micron, and 10.2 um centres the 30 samples
* between the lowest corner (fast_hot_low) and the highest (slow_cold).
* Finger counts were chosen among those that pass the kit's parameter check at
* every corner. A 6 um nfet at l=0.15 in 2 or 3 fingers does not.
xn3    out     za      vss     vss     sky130_fd_pr__nfet_01v8     w=10.2    l=0.15    nf=4      ad=1.683  as=2.4225 pd=11.4   ps=17.1
xp3    out     za      vdd     vdd     sky130_fd_pr__pfet_01v8     w=18      l=0.15    nf=4      ad=2.97   as=4.275  pd=19.32  ps=28.9

* dummy gate load on zb, matching the output driver
xn3d   vss     zb      vss     vss     sky130_fd_pr__nfet_01v8     w=10.2    l=0.15    nf=4      ad=1.683  as=2.4225 pd=11.4   ps=17.1
xp3d   vdd     zb      vdd     vdd     sky130_fd_pr__pfet_01v8     w=18      l=0.15    nf=4      ad=2.97   as=4.275  pd=19.32  ps=28.9

.ends
