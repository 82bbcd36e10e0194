ducq4_vco tank swing at vmid and band 1000 from a clean bias

* ==============================================================================
* vco_alone.sp        oscillator alone, tank swing from a clean bias
* ==============================================================================

.include ../cells/ducq4_vco.spice
.include ../cells/ducq4_div2.spice
.include ../cells/ducq4_phbuf.spice
.include ../cells/ducq4_fbbuf.spice
.include ../cells/ducq4_quad.spice

* supplies
* The divider group has its own source, so the oscillator's current is read alone.
vdd     vdd      0        {vdd}
vddl    vddl     0        {vdd}

* stand-in bias
* The bias block's oscillator diode on an ideal 50 uA, and vvar as a source at
* its nominal 0.65 of vdd. Hold stays asserted, so the bypass gates short the
* 2 MOhm filters and every filtered line follows its source at once.
ibvco   vbp_vco  0        50u
xmpv    vbp_vco  vbp_vco  vdd      vdd      sky130_fd_pr__pfet_01v8  w=8  l=0.5  nf=2
vvar    vvar     0        {0.65*vdd}
vhold   hold     0        {vdd}
ibdiv   vddl     vbn_div  50u
xmbdiv  vbn_div  vbn_div  0        0        sky130_fd_pr__nfet_01v8  w=4  l=0.5
ibbuf   vddl     vbn_buf  50u
xmbbuf  vbn_buf  vbn_buf  0        0        sky130_fd_pr__nfet_01v8  w=4  l=0.5

* control at vmid, band 1000
vctrl   vctrl    0        {0.5*vdd}
vb0     band0    0        0
vb1     band1    0        0
vb2     band2    0        0
vb3     band3    0        {vdd}

* oscillator, coil and divider group as the load
* The coil's pi model comes from the configuration's spice includes.
xvco    vdd      0        vctrl    vvar     band0    band1    band2    band3
+       lp       ln       vbp_vco  hold     ducq4_vco
xcoil   lp       ln       0        ducq4_coil
xquad   vddl     0        lp       ln       vbn_div  vbn_buf  clk_i    clk_q
+       clk_ib   clk_qb   fbclk    dummyclk ducq4_quad
cli     clk_i    0        100f
clq     clk_q    0        100f
clib    clk_ib   0        100f
clqb    clk_qb   0        100f
clfb    fbclk    0        8f
cldm    dummyclk 0        8f

ediff   vd       0        lp       ln       1

* The kick starts every run from the same small differential state, and the
* operating point goes straight to source stepping as in bench osc.
.ic v(lp)=0.05 v(ln)=-0.05
.options method=trap noinit noopiter gminsteps=0

.control
set num_threads=1
save vd vdd#branch

* The swing settles within 1 ns of the kick at every corner in bench osc.
* Six cycles from 6 ns and the last 2 ns are read.
tran 4.5p 10n 0 4.5p
let t_start = -1
let t_stop  = -1
meas tran t_start when v(vd)=0 rise=1 td=6n
meas tran t_stop  when v(vd)=0 rise=7 td=6n
meas tran vd_max  max v(vd) from=8n to=10n
meas tran vd_min  min v(vd) from=8n to=10n
meas tran idd     avg i(vdd) from=8n to=10n

* A failed crossing keeps its old value, so both are checked before use.
if t_start < 0 or t_stop <= t_start
  echo "vco_alone: no oscillation from 6 ns"
  quit 1
end
let swing_vpk_diff = (vd_max - vd_min)/2
let f_ghz          = 6/(t_stop - t_start)/1e9
let tail_ma        = -idd*1e3
echo "swing_vpk_diff = $&swing_vpk_diff"
echo "f_ghz = $&f_ghz"
echo "tail_ma = $&tail_ma"
.endc
.end
