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
* The tank swings about ground, so the clock reaches the gates through 72 fF
* and is biased at vcm through 20 kOhm, a corner far below 3.5 GHz.
xccp   lp      ckp                     sky130_fd_pr__cap_mim_m3_1  w=6       l=6
xccn   ln      ckn                     sky130_fd_pr__cap_mim_m3_1  w=6       l=6
xrbp   ckp     vcm     vss             sky130_fd_pr__res_high_po   w=0.35    l=21
xrbn   ckn     vcm     vss             sky130_fd_pr__res_high_po   w=0.35    l=21

* master latch, tracks while ckp is high
* Tails carry 36 x 50 uA and the loads are 8.8 um triode pfets, for about
* 1.05 V of swing at tt. The drawn group adds about 42 fF of wire to each
* output, so the latches are sized to free-run near 2 GHz on the extraction,
* where the least input is needed at 4 GHz. Data and hold pairs are wide for
* headroom. The clock pairs set the largest share of the phase spacing's
* mismatch, so they have twice the area in 4 um fingers, because the kit's
* threshold mismatch grows on narrow fingers.
xmt1   tm      vbn_div vss     vss     sky130_fd_pr__nfet_01v8     w=144     l=0.5     nf=12     ad=20.88  as=20.88  pd=147.48 ps=147.48
xmc1   sm      ckp     tm      vss     sky130_fd_pr__nfet_01v8     w=24      l=0.15    nf=6      ad=3.48   as=4.06   pd=25.74  ps=30.03
xmc2   hm      ckn     tm      vss     sky130_fd_pr__nfet_01v8     w=24      l=0.15    nf=6      ad=3.48   as=4.06   pd=25.74  ps=30.03
xmd1   in      qn      sm      vss     sky130_fd_pr__nfet_01v8     w=16      l=0.15    nf=8      ad=2.32   as=2.61   pd=18.32  ps=20.61
xmd2   ip      qp      sm      vss     sky130_fd_pr__nfet_01v8     w=16      l=0.15    nf=8      ad=2.32   as=2.61   pd=18.32  ps=20.61
xmh1   in      ip      hm      vss     sky130_fd_pr__nfet_01v8     w=12      l=0.15    nf=6      ad=1.74   as=2.03   pd=13.74  ps=16.03
xmh2   ip      in      hm      vss     sky130_fd_pr__nfet_01v8     w=12      l=0.15    nf=6      ad=1.74   as=2.03   pd=13.74  ps=16.03
xml1   in      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=8.8     l=0.15    nf=4      ad=1.914  as=1.276  pd=14.94  ps=9.96
xml2   ip      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=8.8     l=0.15    nf=4      ad=1.276  as=1.276  pd=9.96   ps=9.96

* slave latch, tracks while ckn is high
xst1   ts      vbn_div vss     vss     sky130_fd_pr__nfet_01v8     w=144     l=0.5     nf=12     ad=20.88  as=20.88  pd=147.48 ps=147.48
xsc1   ss      ckn     ts      vss     sky130_fd_pr__nfet_01v8     w=24      l=0.15    nf=6      ad=3.48   as=4.06   pd=25.74  ps=30.03
xsc2   hs      ckp     ts      vss     sky130_fd_pr__nfet_01v8     w=24      l=0.15    nf=6      ad=3.48   as=4.06   pd=25.74  ps=30.03
xsd1   qn      ip      ss      vss     sky130_fd_pr__nfet_01v8     w=16      l=0.15    nf=8      ad=2.32   as=2.61   pd=18.32  ps=20.61
xsd2   qp      in      ss      vss     sky130_fd_pr__nfet_01v8     w=16      l=0.15    nf=8      ad=2.32   as=2.61   pd=18.32  ps=20.61
xsh1   qn      qp      hs      vss     sky130_fd_pr__nfet_01v8     w=12      l=0.15    nf=6      ad=1.74   as=2.03   pd=13.74  ps=16.03
xsh2   qp      qn      hs      vss     sky130_fd_pr__nfet_01v8     w=12      l=0.15    nf=6      ad=1.74   as=2.03   pd=13.74  ps=16.03
xsl1   qn      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=8.8     l=0.15    nf=4      ad=1.914  as=1.276  pd=14.94  ps=9.96
xsl2   qp      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=8.8     l=0.15    nf=4      ad=1.276  as=1.276  pd=9.96   ps=9.96

.ends
