* ==============================================================================
* ducq4_cp.spice        current-steering charge pump
* ==============================================================================

.subckt ducq4_cp vdd vss up upb dn dnb cpout icp

* reference and tail bias
* One 2 um finger at l=0.5 carries 15 uA, the unit of every nfet mirror here.
xmref      icp         icp      vss         vss         sky130_fd_pr__nfet_01v8  w=4   l=0.5   nf=2   ad=1.16   as=1.16   pd=9.16    ps=9.16
xmbn       vbtail      icp      vss         vss         sky130_fd_pr__nfet_01v8  w=2   l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
xmbp       vbtail      vbtail   vdd         vdd         sky130_fd_pr__pfet_01v8  w=8   l=0.5   nf=2   ad=2.32   as=2.32   pd=17.16   ps=17.16

* output sources
xmsink     sink        icp      vss         vss         sky130_fd_pr__nfet_01v8  w=40  l=0.5   nf=20  ad=11.6   as=11.6   pd=91.6    ps=91.6
* About 0.25 V of overdrive at 206 uA, which leaves the source saturated at cpout 1.3 V.
xmsource   source      vbp      vdd         vdd         sky130_fd_pr__pfet_01v8  w=64  l=0.5   nf=16  ad=18.56  as=18.56  pd=137.28  ps=137.28

* steering switches
* Both pairs drop under 80 mV at 206 uA. The nfet pair is made wider than the drop needs
* so that its gate load is close to that of the pfet pair and the up and down edges line up.
xmupon     cpout       upb      source      vdd         sky130_fd_pr__pfet_01v8  w=24  l=0.15  nf=4   ad=6.96   as=6.96   pd=50.32   ps=50.32
xmupoff    dump        up       source      vdd         sky130_fd_pr__pfet_01v8  w=24  l=0.15  nf=4   ad=6.96   as=6.96   pd=50.32   ps=50.32
xmdnon     cpout       dn       sink        vss         sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4   ad=5.8    as=5.8    pd=42.32   ps=42.32
xmdnoff    dump        dnb      sink        vss         sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4   ad=5.8    as=5.8    pd=42.32   ps=42.32

* replica at a quarter scale
xmrsource  rsource     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8  w=16  l=0.5   nf=4   ad=4.64   as=4.64   pd=34.32   ps=34.32
xmrupsw    replica     vss      rsource     vdd         sky130_fd_pr__pfet_01v8  w=6   l=0.15  nf=1   ad=1.74   as=1.74   pd=12.58   ps=12.58
xmrdnsw    replica     vdd      rsink       vss         sky130_fd_pr__nfet_01v8  w=5   l=0.15  nf=1   ad=1.45   as=1.45   pd=10.58   ps=10.58
xmrsink    rsink       icp      vss         vss         sky130_fd_pr__nfet_01v8  w=10  l=0.5   nf=5   ad=2.9    as=2.9    pd=22.9    ps=22.9

* replica amplifier
* The pfet threshold is near 1 V at l=0.5, so neither input pair alone spans cpout 0.4 to
* 1.3 V. Both pairs are wide and run in weak inversion, so they overlap in the middle, and the
* mirrors add their currents into one output. It holds the replica at cpout by moving vbp.
xmrepn1    rep_pa      replica  rep_ntail   vss         sky130_fd_pr__nfet_01v8  w=10  l=0.5   nf=2   ad=2.9    as=2.9    pd=21.16   ps=21.16
xmrepn2    rep_pb      cpout    rep_ntail   vss         sky130_fd_pr__nfet_01v8  w=10  l=0.5   nf=2   ad=2.9    as=2.9    pd=21.16   ps=21.16
xmrepnt    rep_ntail   icp      vss         vss         sky130_fd_pr__nfet_01v8  w=2   l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
xmrepp1    rep_na      replica  rep_ptail   rep_ptail   sky130_fd_pr__pfet_01v8  w=20  l=0.5   nf=4   ad=5.8    as=5.8    pd=42.32   ps=42.32
xmrepp2    rep_nb      cpout    rep_ptail   rep_ptail   sky130_fd_pr__pfet_01v8  w=20  l=0.5   nf=4   ad=5.8    as=5.8    pd=42.32   ps=42.32
xmreppt    rep_ptail   vbtail   vdd         vdd         sky130_fd_pr__pfet_01v8  w=8   l=0.5   nf=2   ad=2.32   as=2.32   pd=17.16   ps=17.16
xmreppa    rep_pa      rep_pa   vdd         vdd         sky130_fd_pr__pfet_01v8  w=8   l=0.5   nf=2   ad=2.32   as=2.32   pd=17.16   ps=17.16
xmreppb    rep_pb      rep_pb   vdd         vdd         sky130_fd_pr__pfet_01v8  w=8   l=0.5   nf=2   ad=2.32   as=2.32   pd=17.16   ps=17.16
xmrepna    rep_na      rep_na   vss         vss         sky130_fd_pr__nfet_01v8  w=2   l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
xmrepnb    rep_nb      rep_nb   vss         vss         sky130_fd_pr__nfet_01v8  w=2   l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
xmreppc    rep_na      rep_pb   vdd         vdd         sky130_fd_pr__pfet_01v8  w=8   l=0.5   nf=2   ad=2.32   as=2.32   pd=17.16   ps=17.16
xmrepnc    rep_pa      rep_nb   vss         vss         sky130_fd_pr__nfet_01v8  w=2   l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
xmreppo    vbp         rep_pa   vdd         vdd         sky130_fd_pr__pfet_01v8  w=8   l=0.5   nf=2   ad=2.32   as=2.32   pd=17.16   ps=17.16
xmrepno    vbp         rep_na   vss         vss         sky130_fd_pr__nfet_01v8  w=2   l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58

* replica loop compensation
* Miller capacitor across the replica source, which is the loop's second stage. The series
* resistor moves the right-half-plane zero into the left half plane.
xccomp  vbp   zero  sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
xrcomp  zero  replica  vss  sky130_fd_pr__res_high_po  w=0.35  l=2.2

* dump follower
xmdumpn1   dump_pa     cpout    dump_ntail  vss         sky130_fd_pr__nfet_01v8  w=10  l=0.5   nf=2   ad=2.9    as=2.9    pd=21.16   ps=21.16
xmdumpn2   dump_pb     dump     dump_ntail  vss         sky130_fd_pr__nfet_01v8  w=10  l=0.5   nf=2   ad=2.9    as=2.9    pd=21.16   ps=21.16
xmdumpnt   dump_ntail  icp      vss         vss         sky130_fd_pr__nfet_01v8  w=2   l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
xmdumpp1   dump_na     cpout    dump_ptail  dump_ptail  sky130_fd_pr__pfet_01v8  w=20  l=0.5   nf=4   ad=5.8    as=5.8    pd=42.32   ps=42.32
xmdumpp2   dump_nb     dump     dump_ptail  dump_ptail  sky130_fd_pr__pfet_01v8  w=20  l=0.5   nf=4   ad=5.8    as=5.8    pd=42.32   ps=42.32
xmdumppt   dump_ptail  vbtail   vdd         vdd         sky130_fd_pr__pfet_01v8  w=8   l=0.5   nf=2   ad=2.32   as=2.32   pd=17.16   ps=17.16
xmdumppa   dump_pa     dump_pa  vdd         vdd         sky130_fd_pr__pfet_01v8  w=8   l=0.5   nf=2   ad=2.32   as=2.32   pd=17.16   ps=17.16
xmdumppb   dump_pb     dump_pb  vdd         vdd         sky130_fd_pr__pfet_01v8  w=8   l=0.5   nf=2   ad=2.32   as=2.32   pd=17.16   ps=17.16
xmdumpna   dump_na     dump_na  vss         vss         sky130_fd_pr__nfet_01v8  w=2   l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
xmdumpnb   dump_nb     dump_nb  vss         vss         sky130_fd_pr__nfet_01v8  w=2   l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
xmdumppc   dump_na     dump_pb  vdd         vdd         sky130_fd_pr__pfet_01v8  w=8   l=0.5   nf=2   ad=2.32   as=2.32   pd=17.16   ps=17.16
xmdumpnc   dump_pa     dump_nb  vss         vss         sky130_fd_pr__nfet_01v8  w=2   l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
xmdumppo   dump        dump_pa  vdd         vdd         sky130_fd_pr__pfet_01v8  w=8   l=0.5   nf=2   ad=2.32   as=2.32   pd=17.16   ps=17.16
xmdumpno   dump        dump_na  vss         vss         sky130_fd_pr__nfet_01v8  w=2   l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58

* dump reservoir
* The follower sources only about 20 uA. The 2 pF reservoir carries the dump node through a
* pulse in which one source steers into it alone.
xcdump  dump  vss   sky130_fd_pr__cap_mim_m3_1  w=32    l=32

* estimated wire loads
xcwup   up    vss   sky130_fd_pr__cap_mim_m3_1  w=1.6   l=1.6
xcwupb  upb   vss   sky130_fd_pr__cap_mim_m3_1  w=1.6   l=1.6
xcwdn   dn    vss   sky130_fd_pr__cap_mim_m3_1  w=1.6   l=1.6
xcwdnb  dnb   vss   sky130_fd_pr__cap_mim_m3_1  w=1.6   l=1.6
xcwvbp  vbp   vss   sky130_fd_pr__cap_mim_m3_1  w=2.2   l=2.2

.ends
