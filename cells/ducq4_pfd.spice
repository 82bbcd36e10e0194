* ==============================================================================
* ducq4_pfd.spice        tristate nand phase-frequency detector
* ==============================================================================

.subckt ducq4_pfd vdd vss ref fb en up upb dn dnb

* input inverters
xmnrefin  refn      ref       vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmprefin  refn      ref       vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmnfbin   fbn       fb        vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmpfbin   fbn       fb        vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* up latch
xmnusa    up_set    refn      us_s1  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmnusb    us_s1     upn       vss    vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmpusa    up_set    refn      vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpusb    up_set    upn       vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmnula    up_latch  up_set    ul_s1  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmnulb    ul_s1     up_hold   vss    vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmpula    up_latch  up_set    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpulb    up_latch  up_hold   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmnuha    up_hold   up_latch  uh_s1  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmnuhb    uh_s1     resetd    vss    vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmpuha    up_hold   up_latch  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpuhb    up_hold   resetd    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmnuoa    upn       up_set    uo_s1  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmnuob    uo_s1     up_latch  uo_s2  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmnuoc    uo_s2     resetd    vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpuoa    upn       up_set    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpuob    upn       up_latch  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpuoc    upn       resetd    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* down latch
xmndsa    dn_set    fbn       ds_s1  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmndsb    ds_s1     dnn       vss    vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmpdsa    dn_set    fbn       vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpdsb    dn_set    dnn       vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmndla    dn_latch  dn_set    dl_s1  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmndlb    dl_s1     dn_hold   vss    vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmpdla    dn_latch  dn_set    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpdlb    dn_latch  dn_hold   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmndha    dn_hold   dn_latch  dh_s1  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmndhb    dh_s1     resetd    vss    vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmpdha    dn_hold   dn_latch  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpdhb    dn_hold   resetd    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmndoa    dnn       dn_set    do_s1  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmndob    do_s1     dn_latch  do_s2  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmndoc    do_s2     resetd    vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpdoa    dnn       dn_set    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpdob    dnn       dn_latch  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpdoc    dnn       resetd    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* reset gate
* Four series nfets widened to keep the reset fall short.
xmnrsa    reset     up_set    rs_s1  vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmnrsb    rs_s1     up_latch  rs_s2  vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmnrsc    rs_s2     dn_set    rs_s3  vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmnrsd    rs_s3     dn_latch  vss    vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmprsa    reset     up_set    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmprsb    reset     up_latch  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmprsc    reset     dn_set    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmprsd    reset     dn_latch  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* reset delay and enable
* The delay pair is 1.5 times minimum, which holds the reset pulse under 300 ps
* at ss, -40 C and 1.71 V.
xmnd1     delay1    reset     vss    vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmpd1     delay1    reset     vdd    vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
xmnd2     delay2    delay1    vss    vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmpd2     delay2    delay1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
xmnena    reset_en  delay2    en_s1  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmnenb    en_s1     en        vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmpena    reset_en  delay2    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpenb    reset_en  en        vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* resetd fans out to four latch gates.
xmnrst    resetd    reset_en  vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmprst    resetd    reset_en  vdd    vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* up outputs
* The up pair drives pmos switches and must cross low, where both switches of the pair
* conduct and the source node never floats. The up driver pulls down hard and up weakly
* for that. The upb driver mirrors the dn driver (p 5.5 against n 1.5, n 2.25 against
* p 6), so the up and down switches conduct for the same time at zero phase error, and
* the pair still crosses at 0.3 to 0.75 V. The pass gate stands in for the inverter of
* the other path.
xmnub1    upb_mid   upn       vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmpub1    upb_mid   upn       vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmnub2    upb       upb_mid   vss    vss  sky130_fd_pr__nfet_01v8  w=2.25 l=0.15  nf=1  ad=0.6525 as=0.6525 pd=5.08   ps=5.08
xmpub2    upb       upb_mid   vdd    vdd  sky130_fd_pr__pfet_01v8  w=5.5  l=0.15  nf=1  ad=1.595  as=1.595  pd=11.58  ps=11.58
xmnutg    up_mid    vdd       upn    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmputg    up_mid    vss       upn    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmnuo     up        up_mid    vss    vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmpuo     up        up_mid    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58

* down outputs
* The down pair drives nfet switches and is skewed the other way, to cross high.
xmndb1    dnb_mid   dnn       vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmpdb1    dnb_mid   dnn       vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmndb2    dnb       dnb_mid   vss    vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmpdb2    dnb       dnb_mid   vdd    vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15  nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
xmndtg    dn_mid    vdd       dnn    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmpdtg    dn_mid    vss       dnn    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmndo     dn        dn_mid    vss    vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmpdo     dn        dn_mid    vdd    vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15  nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58

* wire loads, estimates
xwrefn      refn      vss                 sky130_fd_pr__cap_mim_m3_1  w=0.72  l=0.72
xwfbn       fbn       vss                 sky130_fd_pr__cap_mim_m3_1  w=0.72  l=0.72
xwup_set    up_set    vss                 sky130_fd_pr__cap_mim_m3_1  w=0.85  l=0.85
xwup_latch  up_latch  vss                 sky130_fd_pr__cap_mim_m3_1  w=0.85  l=0.85
xwup_hold   up_hold   vss                 sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwupn       upn       vss                 sky130_fd_pr__cap_mim_m3_1  w=0.85  l=0.85
xwdn_set    dn_set    vss                 sky130_fd_pr__cap_mim_m3_1  w=0.85  l=0.85
xwdn_latch  dn_latch  vss                 sky130_fd_pr__cap_mim_m3_1  w=0.85  l=0.85
xwdn_hold   dn_hold   vss                 sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwdnn       dnn       vss                 sky130_fd_pr__cap_mim_m3_1  w=0.85  l=0.85
xwreset     reset     vss                 sky130_fd_pr__cap_mim_m3_1  w=0.72  l=0.72
xwdelay1    delay1    vss                 sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwdelay2    delay2    vss                 sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwreset_en  reset_en  vss                 sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwresetd    resetd    vss                 sky130_fd_pr__cap_mim_m3_1  w=1.07  l=1.07
xwupb_mid   upb_mid   vss                 sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwup_mid    up_mid    vss                 sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwdnb_mid   dnb_mid   vss                 sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwdn_mid    dn_mid    vss                 sky130_fd_pr__cap_mim_m3_1  w=0.56  l=0.56
xwup        up        vss                 sky130_fd_pr__cap_mim_m3_1  w=1.07  l=1.07
xwupb       upb       vss                 sky130_fd_pr__cap_mim_m3_1  w=1.07  l=1.07
xwdn        dn        vss                 sky130_fd_pr__cap_mim_m3_1  w=1.07  l=1.07
xwdnb       dnb       vss                 sky130_fd_pr__cap_mim_m3_1  w=1.07  l=1.07

.ends
