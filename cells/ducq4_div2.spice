* ==============================================================================
* ducq4_div2.spice        CML divide-by-2 with quadrature outputs
* ==============================================================================

.subckt ducq4_div2 vdd vss lp ln ip in qp qn vbn_div

* clock common mode
* The divider sets the clock gates at 0.65*vdd, which leaves the clock pair
* about 0.25 V across it. The tail then sits at the edge of saturation, about
* 0.14 V at the slow corner, and loses some current there.
xrcmt  vdd     vcm     vss             sky130_fd_pr__res_high_po   w=0.35    l=30
xrcmb  vcm     vss     vss             sky130_fd_pr__res_high_po   w=0.35    l=56
xccm   vcm     vss                     sky130_fd_pr__cap_mim_m3_1  w=10      l=10

* clock coupling from the tank
* The tank swings about ground, so the clock reaches the gates through 144 fF
* and is biased at vcm through 20 kOhm, a corner far below 3.5 GHz. The
* coupling was doubled with the clock pairs, so that their gates still see
* about half of the tank's swing: 0.51 at tt and 0.53 at slow_cold, against
* 0.48 with 72 fF on pairs of half the width.
xccp   lp      ckp                     sky130_fd_pr__cap_mim_m3_1  w=8.5     l=8.5
xccn   ln      ckn                     sky130_fd_pr__cap_mim_m3_1  w=8.5     l=8.5
xrbp   ckp     vcm     vss             sky130_fd_pr__res_high_po   w=0.35    l=21
xrbn   ckn     vcm     vss             sky130_fd_pr__res_high_po   w=0.35    l=21

* master latch, tracks while ckp is high
* Tails carry 36 x 50 uA and the loads are 8.8 um triode pfets, for about
* 1.05 V of swing at tt. The drawn group adds about 42 fF of wire to each
* output, so the latches are sized to free-run near 2 GHz on the extraction,
* where the least input is needed at 4 GHz. Data and hold pairs are wide for
* headroom. The clock pairs set the largest share of the phase spacing's
* mismatch, so they are 48 um in 8 um fingers, four times the first design's
* area, because the kit's threshold mismatch grows on narrow fingers. With
* the larger coupling they take the divider's share from 0.82 to 0.55 degree
* at tt; the coupling alone gave 0.65.
xmt1   tm      vbn_div vss     vss     sky130_fd_pr__nfet_01v8     w=144     l=0.5     nf=12     ad=20.88  as=20.88  pd=147.48 ps=147.48
xmc1   sm      ckp     tm      vss     sky130_fd_pr__nfet_01v8     w=48      l=0.15    nf=6      ad=6.96   as=9.28   pd=50.32  ps=67.09
xmc2   hm      ckn     tm      vss     sky130_fd_pr__nfet_01v8     w=48      l=0.15    nf=6      ad=6.96   as=9.28   pd=50.32  ps=67.09
xmd1   in      qn      sm      vss     sky130_fd_pr__nfet_01v8     w=16      l=0.15    nf=8      ad=2.32   as=2.61   pd=18.32  ps=20.61
xmd2   ip      qp      sm      vss     sky130_fd_pr__nfet_01v8     w=16      l=0.15    nf=8      ad=2.32   as=2.61   pd=18.32  ps=20.61
xmh1   in      ip      hm      vss     sky130_fd_pr__nfet_01v8     w=12      l=0.15    nf=6      ad=1.74   as=2.03   pd=13.74  ps=16.03
xmh2   ip      in      hm      vss     sky130_fd_pr__nfet_01v8     w=12      l=0.15    nf=6      ad=1.74   as=2.03   pd=13.74  ps=16.03
xml1   in      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=8.8     l=0.15    nf=4      ad=1.914  as=1.276  pd=14.94  ps=9.96
xml2   ip      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=8.8     l=0.15    nf=4      ad=1.276  as=1.276  pd=9.96   ps=9.96

* slave latch, tracks while ckn is high
xst1   ts      vbn_div vss     vss     sky130_fd_pr__nfet_01v8     w=144     l=0.5     nf=12     ad=20.88  as=20.88  pd=147.48 ps=147.48
xsc1   ss      ckn     ts      vss     sky130_fd_pr__nfet_01v8     w=48      l=0.15    nf=6      ad=6.96   as=9.28   pd=50.32  ps=67.09
xsc2   hs      ckp     ts      vss     sky130_fd_pr__nfet_01v8     w=48      l=0.15    nf=6      ad=6.96   as=9.28   pd=50.32  ps=67.09
xsd1   qn      ip      ss      vss     sky130_fd_pr__nfet_01v8     w=16      l=0.15    nf=8      ad=2.32   as=2.61   pd=18.32  ps=20.61
xsd2   qp      in      ss      vss     sky130_fd_pr__nfet_01v8     w=16      l=0.15    nf=8      ad=2.32   as=2.61   pd=18.32  ps=20.61
xsh1   qn      qp      hs      vss     sky130_fd_pr__nfet_01v8     w=12      l=0.15    nf=6      ad=1.74   as=2.03   pd=13.74  ps=16.03
xsh2   qp      qn      hs      vss     sky130_fd_pr__nfet_01v8     w=12      l=0.15    nf=6      ad=1.74   as=2.03   pd=13.74  ps=16.03
xsl1   qn      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=8.8     l=0.15    nf=4      ad=1.914  as=1.276  pd=14.94  ps=9.96
xsl2   qp      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=8.8     l=0.15    nf=4      ad=1.276  as=1.276  pd=9.96   ps=9.96

.ends
