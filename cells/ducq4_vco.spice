* ==============================================================================
* ducq4_vco.spice        PMOS cross-coupled LC oscillator core
* ==============================================================================

.subckt ducq4_vco vdd vss vctrl vvar band0 band1 band2 band3 lp ln vbp_vco hold

* tail
* 67.5 times the 50 uA bias diode, about 3.3 mA and 6 mW at tt. The drawn
* tank swung about 35% more than the schematic with 90 times, 1.04 V at slow,
* which moved the divider group off the swing it was sized at and flattened
* the tuning, so its fingers were shortened from 10 to 7.5 um.
xmtail  tail    vbp_f   vdd     vdd     sky130_fd_pr__pfet_01v8     w=540    l=0.5   nf=72  ad=156.6   as=156.6   pd=1122.76  ps=1122.76

* cross-coupled pair
* Wide for a low overdrive, which gives a start-up loop gain above 2 at slow.
* A 60 um pair at 4 mA did not start at tt.
xmpp    lp      ln      tail    vdd     sky130_fd_pr__pfet_01v8     w=240    l=0.15  nf=48  ad=69.6    as=69.6    pd=507.84   ps=507.84
xmpn    ln      lp      tail    vdd     sky130_fd_pr__pfet_01v8     w=240    l=0.15  nf=48  ad=69.6    as=69.6    pd=507.84   ps=507.84

* varactor bias taps
* Each tap is a divider of vdd with a share of the tail's constant-gm current
* fed into it. That current rises with temperature and lifts the low tap by
* about 1.2 mV/K, which holds the varactors' C-V step in place in vctrl. The
* high tap at 1.53 V leaves its source too little headroom for more than a
* small share, 10 uA at tt. The low tap takes 40 uA into a quarter of the
* first design's 84 kOhm, so that behind its filter's 3 pF it settles within
* the start-up wait at slow.
xmilo   vvar_lo vbp_vco vdd     vdd     sky130_fd_pr__pfet_01v8     w=1.6    l=0.5   nf=1   ad=0.46    as=0.46    pd=3.78     ps=3.78     m=4
xrlot   vdd     vvar_lo vss             sky130_fd_pr__res_high_po   w=0.69   l=84.24
xrlob   vvar_lo vss     vss             sky130_fd_pr__res_high_po   w=0.69   l=27.09
xmihi   vvar_hi vbp_vco vdd     vdd     sky130_fd_pr__pfet_01v8     w=1.6    l=0.5   nf=1   ad=0.46    as=0.46    pd=3.78     ps=3.78
xrhit   vdd     vvar_hi vss             sky130_fd_pr__res_high_po   w=0.69   l=56.27
xrhib   vvar_hi vss     vss             sky130_fd_pr__res_high_po   w=0.69   l=161.27

* bias filters
* The bias core's flicker reaches the tank through the tail, through vvar and
* through the taps' current shares, which push the oscillator by about 165,
* 240 and up to 220 MHz/V. Each of the four lines is filtered by 2 MOhm and
* 3 pF, a pole near 27 kHz, far under the loop's 2 to 5 MHz. The tap sources
* take vbp_vco ahead of the tail's filter, so each path has one filter.
* The filters would take about 40 us to settle, so hold shorts each resistor:
* the lines then settle with their sources in the start-up wait, and the
* filters take over as the loop closes with no step, since no dc current flows.
* Each resistor is drawn as 50 segments in series, which LVS merges; their
* contact heads make it about 2.4% more than written here.
xrtg    vbp_vco vbp_f   vss             sky130_fd_pr__res_high_po   w=0.35   l=2006
xrfm    vvar    vvar_f  vss             sky130_fd_pr__res_high_po   w=0.35   l=2006
xrflo   vvar_lo vlo_f   vss             sky130_fd_pr__res_high_po   w=0.35   l=2006
xrfhi   vvar_hi vhi_f   vss             sky130_fd_pr__res_high_po   w=0.35   l=2006
xctg    vbp_f   vdd                     sky130_fd_pr__cap_mim_m3_1  w=38.73  l=38.73
xcfm    vvar_f  vss                     sky130_fd_pr__cap_mim_m3_1  w=38.73  l=38.73
xcflo   vlo_f   vss                     sky130_fd_pr__cap_mim_m3_1  w=38.73  l=38.73
xcfhi   vhi_f   vss                     sky130_fd_pr__cap_mim_m3_1  w=38.73  l=38.73

* filter bypass
* Transmission gates of low-threshold devices, since the lines sit from 0.85
* to 1.45 V, where at ss and -40 C the standard devices' thresholds with body
* effect leave vvar's gate nearly off. With standard pfets vvar's filtered line
* took 2.7 us to settle there.
xmhn    holdb   hold    vss     vss     sky130_fd_pr__nfet_01v8     w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58     ps=2.58
xmhp    holdb   hold    vdd     vdd     sky130_fd_pr__pfet_01v8     w=2      l=0.15  nf=1   ad=0.58    as=0.58    pd=4.58     ps=4.58
xmbtn   vbp_vco hold    vbp_f   vss     sky130_fd_pr__nfet_01v8_lvt w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58     ps=2.58
xmbtp   vbp_vco holdb   vbp_f   vdd     sky130_fd_pr__pfet_01v8_lvt w=2      l=0.35  nf=1   ad=0.58    as=0.58    pd=4.58     ps=4.58
xmbmn   vvar    hold    vvar_f  vss     sky130_fd_pr__nfet_01v8_lvt w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58     ps=2.58
xmbmp   vvar    holdb   vvar_f  vdd     sky130_fd_pr__pfet_01v8_lvt w=2      l=0.35  nf=1   ad=0.58    as=0.58    pd=4.58     ps=4.58
xmbln   vvar_lo hold    vlo_f   vss     sky130_fd_pr__nfet_01v8_lvt w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58     ps=2.58
xmblp   vvar_lo holdb   vlo_f   vdd     sky130_fd_pr__pfet_01v8_lvt w=2      l=0.35  nf=1   ad=0.58    as=0.58    pd=4.58     ps=4.58
xmbhn   vvar_hi hold    vhi_f   vss     sky130_fd_pr__nfet_01v8_lvt w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58     ps=2.58
xmbhp   vvar_hi holdb   vhi_f   vdd     sky130_fd_pr__pfet_01v8_lvt w=2      l=0.35  nf=1   ad=0.58    as=0.58    pd=4.58     ps=4.58

* varactors
* Three groups a side, with gates near 0.90, 1.17 and 1.53 V at 1.8 V, put
* their C-V steps about 0.3 V apart in vctrl, which spreads the tuning over the
* whole window at every corner. The high group is the largest because the
* slow corner's steps sit low and its reach above vmid is the shortest.
* Each coupling cap is about three times its varactor. The gate resistors are
* about 6 kOhm, so the three groups load the tank no more than one group with
* 2 kOhm would, and the gate bias recovers within the start-up time.

* lp side
xccpl   lp      gp_lo                   sky130_fd_pr__cap_mim_m3_1  w=20.58  l=20.58
xccpm   lp      gp_mid                  sky130_fd_pr__cap_mim_m3_1  w=22     l=22
xccph   lp      gp_hi                   sky130_fd_pr__cap_mim_m3_1  w=23.33  l=23.33
xrvpl   gp_lo   vlo_f   vss             sky130_fd_pr__res_high_po   w=1      l=18
xrvpm   gp_mid  vvar_f  vss             sky130_fd_pr__res_high_po   w=1      l=18
xrvph   gp_hi   vhi_f   vss             sky130_fd_pr__res_high_po   w=1      l=18
xmvpl   vctrl   gp_lo   vctrl   vctrl   sky130_fd_pr__pfet_01v8     w=70     l=0.5   nf=14  ad=20.3    as=20.3    pd=148.12   ps=148.12
xmvpm   vctrl   gp_mid  vctrl   vctrl   sky130_fd_pr__pfet_01v8     w=80     l=0.5   nf=16  ad=23.2    as=23.2    pd=169.28   ps=169.28
xmvph   vctrl   gp_hi   vctrl   vctrl   sky130_fd_pr__pfet_01v8     w=90     l=0.5   nf=18  ad=26.1    as=26.1    pd=190.44   ps=190.44

* ln side
xccnl   ln      gn_lo                   sky130_fd_pr__cap_mim_m3_1  w=20.58  l=20.58
xccnm   ln      gn_mid                  sky130_fd_pr__cap_mim_m3_1  w=22     l=22
xccnh   ln      gn_hi                   sky130_fd_pr__cap_mim_m3_1  w=23.33  l=23.33
xrvnl   gn_lo   vlo_f   vss             sky130_fd_pr__res_high_po   w=1      l=18
xrvnm   gn_mid  vvar_f  vss             sky130_fd_pr__res_high_po   w=1      l=18
xrvnh   gn_hi   vhi_f   vss             sky130_fd_pr__res_high_po   w=1      l=18
xmvnl   vctrl   gn_lo   vctrl   vctrl   sky130_fd_pr__pfet_01v8     w=70     l=0.5   nf=14  ad=20.3    as=20.3    pd=148.12   ps=148.12
xmvnm   vctrl   gn_mid  vctrl   vctrl   sky130_fd_pr__pfet_01v8     w=80     l=0.5   nf=16  ad=23.2    as=23.2    pd=169.28   ps=169.28
xmvnh   vctrl   gn_hi   vctrl   vctrl   sky130_fd_pr__pfet_01v8     w=90     l=0.5   nf=18  ad=26.1    as=26.1    pd=190.44   ps=190.44

* fixed tank capacitance
* Centres code 1000 near 4.0 GHz at vmid with the divider as load, on the
* extraction. The drawn tank's wiring took 11.9 um plates down to 9.4 um.
xcfix   lp      ln                      sky130_fd_pr__cap_mim_m3_1  w=9.4    l=9.4

* band bank
* The unit is 63 fF a side for a step of about 60 MHz at 4 GHz. An open switch
* holds its nodes at vdd through 10 kOhm and a closed one at vss, so no drain
* junction is forward biased on the negative swing. The open switch sees up
* to vdd plus the coupled swing on its drains.

* band bit 0
xmi0n   bandb0  band0   vss     vss     sky130_fd_pr__nfet_01v8     w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58     ps=2.58
xmi0p   bandb0  band0   vdd     vdd     sky130_fd_pr__pfet_01v8     w=2      l=0.15  nf=1   ad=0.58    as=0.58    pd=4.58     ps=4.58
xcb0p   lp      sbp0                    sky130_fd_pr__cap_mim_m3_1  w=5.46   l=5.46
xcb0n   ln      sbn0                    sky130_fd_pr__cap_mim_m3_1  w=5.46   l=5.46
xrb0p   sbp0    bandb0  vss             sky130_fd_pr__res_high_po   w=1      l=30
xrb0n   sbn0    bandb0  vss             sky130_fd_pr__res_high_po   w=1      l=30
* About 30 Ohm on, a switched-cap Q near 40 at 4 GHz. Scaled with the cap.
xmsw0   sbp0    band0   sbn0    vss     sky130_fd_pr__nfet_01v8     w=16     l=0.15  nf=4   ad=4.64    as=4.64    pd=34.32    ps=34.32

* band bit 1
xmi1n   bandb1  band1   vss     vss     sky130_fd_pr__nfet_01v8     w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58     ps=2.58
xmi1p   bandb1  band1   vdd     vdd     sky130_fd_pr__pfet_01v8     w=2      l=0.15  nf=1   ad=0.58    as=0.58    pd=4.58     ps=4.58
xcb1p   lp      sbp1                    sky130_fd_pr__cap_mim_m3_1  w=5.46   l=11.07
xcb1n   ln      sbn1                    sky130_fd_pr__cap_mim_m3_1  w=5.46   l=11.07
xrb1p   sbp1    bandb1  vss             sky130_fd_pr__res_high_po   w=1      l=30
xrb1n   sbn1    bandb1  vss             sky130_fd_pr__res_high_po   w=1      l=30
xmsw1   sbp1    band1   sbn1    vss     sky130_fd_pr__nfet_01v8     w=32     l=0.15  nf=8   ad=9.28    as=9.28    pd=68.64    ps=68.64

* band bit 2
xmi2n   bandb2  band2   vss     vss     sky130_fd_pr__nfet_01v8     w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58     ps=2.58
xmi2p   bandb2  band2   vdd     vdd     sky130_fd_pr__pfet_01v8     w=2      l=0.15  nf=1   ad=0.58    as=0.58    pd=4.58     ps=4.58
xcb2p   lp      sbp2                    sky130_fd_pr__cap_mim_m3_1  w=5.46   l=22.29
xcb2n   ln      sbn2                    sky130_fd_pr__cap_mim_m3_1  w=5.46   l=22.29
xrb2p   sbp2    bandb2  vss             sky130_fd_pr__res_high_po   w=1      l=30
xrb2n   sbn2    bandb2  vss             sky130_fd_pr__res_high_po   w=1      l=30
xmsw2   sbp2    band2   sbn2    vss     sky130_fd_pr__nfet_01v8     w=64     l=0.15  nf=16  ad=18.56   as=18.56   pd=137.28   ps=137.28

* band bit 3
xmi3n   bandb3  band3   vss     vss     sky130_fd_pr__nfet_01v8     w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58     ps=2.58
xmi3p   bandb3  band3   vdd     vdd     sky130_fd_pr__pfet_01v8     w=2      l=0.15  nf=1   ad=0.58    as=0.58    pd=4.58     ps=4.58
xcb3p   lp      sbp3                    sky130_fd_pr__cap_mim_m3_1  w=5.46   l=44.73
xcb3n   ln      sbn3                    sky130_fd_pr__cap_mim_m3_1  w=5.46   l=44.73
xrb3p   sbp3    bandb3  vss             sky130_fd_pr__res_high_po   w=1      l=30
xrb3n   sbn3    bandb3  vss             sky130_fd_pr__res_high_po   w=1      l=30
xmsw3   sbp3    band3   sbn3    vss     sky130_fd_pr__nfet_01v8     w=128    l=0.15  nf=32  ad=37.12   as=37.12   pd=274.56   ps=274.56

.ends
