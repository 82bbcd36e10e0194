* ==============================================================================
* ducq4_bias.spice        constant-gm bias and reference voltages
* ==============================================================================

.subckt ducq4_bias vdd vss vbp_vco vbn_div vbn_buf vvar vmid icp

* beta multiplier
* 25 uA a branch. The nfet pair runs at the current density of the 50 uA
* diodes, so the output mirrors see the same gate-source voltage.
xmn1    nbias       nbias       vss         vss  sky130_fd_pr__nfet_01v8     w=2     l=0.5   nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
xmn2    pbias       nbias       rsource     vss  sky130_fd_pr__nfet_01v8     w=8     l=0.5   nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16
xmp1    nbias       pbias       vdd         vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.5   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xmp2    pbias       pbias       vdd         vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.5   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xrs     rsource     vss         vss              sky130_fd_pr__res_high_po   w=1.41  l=17

* start-up
* The pull-up is long so that it draws 2 uA at most once the core runs. The
* start device pulls pbias to vss. Tied to nbias, it stacked both diodes across
* the supply and held the core near 1 uA at ss, -40 C and 1.71 V.
xmsu1   start       vss         vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=8     nf=1  ad=0.12  as=0.12  pd=1.42   ps=1.42
xmsu2   start       nbias       vss         vss  sky130_fd_pr__nfet_01v8     w=1     l=0.5   nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmsu3   pbias       start       vss         vss  sky130_fd_pr__nfet_01v8     w=1     l=0.5   nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58

* amplifier start-up
* The compensation cap holds amp_out at vdd through the supply ramp, and the
* 3 uA tail took 450 ns to slew it down at ss, -40 C and 1.71 V. xmsa3 pulls
* it down until ref_top rises, and is kept long so that icp overshoots by 15%
* at most.
xmsa1   kick        vss         vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=8     nf=1  ad=0.12  as=0.12  pd=1.42   ps=1.42
xmsa2   kick        ref_top     vss         vss  sky130_fd_pr__nfet_01v8     w=1     l=0.5   nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmsa3   amp_out     kick        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42  l=4     nf=1  ad=0.12  as=0.12  pd=1.42   ps=1.42

* divider reference
* From the pump reference as the buffers' is. The constant-gm current fell to
* 34 uA at ss, -40 C and 1.71 V, where the divider's slow edges spread the
* phases by up to 9 degrees over mismatch samples.
xmpd    vbn_div     amp_out     vdd         vdd  sky130_fd_pr__pfet_01v8     w=19.5  l=1     nf=4  ad=5.655 as=5.655 pd=25.45  ps=25.45
xmnd    vbn_div     vbn_div     vss         vss  sky130_fd_pr__nfet_01v8     w=4     l=0.5   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58

* buffer reference
* Taken from the pump reference, vmid / Rref, so that the buffers' tails
* times their res_high_po loads follow vmid alone and the input stages keep
* their swing and bandwidth at every corner. The constant-gm current fell to
* 34 uA at ss, -40 C and 1.71 V, where the triode-loaded buffers stopped.
* At 2.38 times icp it gives 49.2 uA at tt, as the constant-gm mirror did.
xmpb    vbn_buf     amp_out     vdd         vdd  sky130_fd_pr__pfet_01v8     w=19.5  l=1     nf=4  ad=5.655 as=5.655 pd=25.45  ps=25.45
xmnb    vbn_buf     vbn_buf     vss         vss  sky130_fd_pr__nfet_01v8     w=4     l=0.5   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58

* oscillator reference
xmnv    vbp_vco     nbias       vss         vss  sky130_fd_pr__nfet_01v8     w=4     l=0.5   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xmpv    vbp_vco     vbp_vco     vdd         vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.5   nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16

* mid-rail divider
* Kept at 1.5 kOhm from the tap, at 0.54 mW, because the hold switch charges
* the 15 pF filter from this node and must settle within 1 us at slow.
xrm1    vdd         vmid        vss              sky130_fd_pr__res_high_po   w=2.85  l=25
xrm2    vmid        vss         vss              sky130_fd_pr__res_high_po   w=2.85  l=25
xcm     vmid        vss                          sky130_fd_pr__cap_mim_m3_1  w=30    l=30

* varactor gate bias
* A divider of vdd with 40 uA of the constant-gm current fed into it. The
* current rises with temperature and lifts vvar by about 1.4 mV/K, which
* holds the varactors' C-V step in place in vctrl. The oscillator filters
* this line behind 3 pF, so its source is a quarter of the first design's
* 50 kOhm to settle within the start-up wait.
xmpvv   vvar        pbias       vdd         vdd  sky130_fd_pr__pfet_01v8     w=1.6   l=0.5   nf=1  ad=0.46  as=0.46  pd=3.78   ps=3.78   m=4
xrv1    vdd         vvar        vss              sky130_fd_pr__res_high_po   w=0.69  l=74.49
xrv2    vvar        vss         vss              sky130_fd_pr__res_high_po   w=0.69  l=39.69
xcv     vvar        vss                          sky130_fd_pr__cap_mim_m3_1  w=20    l=20

* reference amplifier
* Long input pair for low offset, since 1 mV of offset moves Icp by 0.1%.
xmat    amp_tail    nbias       vss         vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5   nf=1  ad=0.15  as=0.15  pd=1.58   ps=1.58
xma1    amp_mirror  ref_top     amp_tail    vss  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xma2    amp_out     vmid        amp_tail    vss  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xma3    amp_mirror  amp_mirror  vdd         vdd  sky130_fd_pr__pfet_01v8     w=2     l=1     nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
xma4    amp_out     amp_mirror  vdd         vdd  sky130_fd_pr__pfet_01v8     w=2     l=1     nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58

* dominant pole
xcc     amp_out     vdd                          sky130_fd_pr__cap_mim_m3_1  w=20    l=20

* pump reference
* Rref is the same res_high_po as R1, so Icp times R1 follows vmid alone.
* About 44 kOhm, so icp is 20.6 uA. The pump's 206 uA of DC current pulses
* into the filter with 290 uA of charge slope near lock, which centres the
* loop's crossover near 3.4 MHz at the measured oscillator gain.
xmref   ref_top     amp_out     vdd         vdd  sky130_fd_pr__pfet_01v8     w=8     l=1     nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16
xrr1    ref_top     ref_half    vss              sky130_fd_pr__res_high_po   w=1.41  l=93.54
xrr2    ref_half    vss         vss              sky130_fd_pr__res_high_po   w=1.41  l=93.54
xmicp   icp         amp_out     vdd         vdd  sky130_fd_pr__pfet_01v8     w=8     l=1     nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16

* wire loads, estimates
xwnb    nbias       vss                          sky130_fd_pr__cap_mim_m3_1  w=0.85  l=0.85
xwpb    pbias       vss                          sky130_fd_pr__cap_mim_m3_1  w=0.85  l=0.85
xwvco   vbp_vco     vss                          sky130_fd_pr__cap_mim_m3_1  w=1.43  l=1.43
xwdiv   vbn_div     vss                          sky130_fd_pr__cap_mim_m3_1  w=1.43  l=1.43
xwbuf   vbn_buf     vss                          sky130_fd_pr__cap_mim_m3_1  w=1.43  l=1.43
xwvvar  vvar        vss                          sky130_fd_pr__cap_mim_m3_1  w=1.43  l=1.43
xwvmid  vmid        vss                          sky130_fd_pr__cap_mim_m3_1  w=1.43  l=1.43
xwicp   icp         vss                          sky130_fd_pr__cap_mim_m3_1  w=1.43  l=1.43

.ends
