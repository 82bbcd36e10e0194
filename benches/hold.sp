ducq4 hold switch settling, leakage and filter impedance

* ==============================================================================
* hold.sp        hold switch settling and filter impedance
* ==============================================================================

.include ../cells/ducq4_bias.spice
.include ../cells/ducq4_hold.spice
.include ../cells/ducq4_lf.spice

.options method=trap

* supply and bias
vdd     vdd     0       {vdd}
xbias   vdd     0       vbp_vco  vbn_div  vbn_buf  vvar  vmid  icp  ducq4_bias
xcp     icp     icp     0        0        sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* hold asserted at 20 ns
vhold   hold    0       pwl(0 0 20n 0 20.1n {vdd})

* preset of cpout
* An ideal switch holds cpout at vpre through the operating point and opens at
* 10 ns. The operating point with hold low also gives the leakage at vpre.
vpre    pre     0       0
vmeas   pre     prem    0
vopen   open    0       pwl(0 1 10n 1 10.1n 0)
spre    prem    cpout   open     0        preset
.model preset sw vt=0.5 vh=0 ron=1 roff=1e15

* device under test and filter
xhold   vdd     0       hold     cpout    vmid  ducq4_hold
xlf     cpout   vctrl   0        ducq4_lf
cvco    vctrl   0       0.8p

* filter alone for impedance
iac     0       zin     dc 0 ac 1
xlfz    zin     zctrl   0        ducq4_lf
cvcoz   zctrl   0       0.8p
rdc     zin     0       1e12

* hold cell alone for its off-state load on cpout
vzh     zh      0       dc 0.9 ac 1
xholdz  vdd     0       0        zh       vmid  ducq4_hold

.control
set num_threads=1

* leakage with hold low
alter vpre dc = 0.4
op
let leak_04_na = i(vmeas) * 1e9
let vdd_now    = v(vdd)
set leak_04_na = "$&leak_04_na"
set vdd_now    = "$&vdd_now"
alter vpre dc = 1.3
op
let leak_13_na = i(vmeas) * 1e9
set leak_13_na = "$&leak_13_na"

* settling from ground
alter vpre dc = 0
tran 1n 3u 0 1n
let last          = length(time) - 1
let mid_end       = v(vmid)[last]
let late          = vecmax(time * (abs(v(cpout) - mid_end) gt 0.01))
let settle_lo_ns  = (late - 20n) * 1e9
let late4         = vecmax(time * (abs(v(cpout) - mid_end) gt 0.004))
let settle4_lo_ns = (late4 - 20n) * 1e9
meas tran vc_lo  find v(cpout)    at=1.02u
meas tran vz_lo  find v(xlf.zero) at=1.02u
meas tran vm_min min  v(vmid)     from=20n to=3u
let err_1u_lo_mv  = (vc_lo - mid_end) * 1e3
let zerr_1u_lo_mv = (vz_lo - mid_end) * 1e3
let mid_sag_mv    = (mid_end - vm_min) * 1e3
set settle_lo_ns  = "$&settle_lo_ns"
set settle4_lo_ns = "$&settle4_lo_ns"
set err_1u_lo_mv  = "$&err_1u_lo_mv"
set zerr_1u_lo_mv = "$&zerr_1u_lo_mv"
set mid_sag_mv    = "$&mid_sag_mv"

* settling from vdd
alter vpre dc = $vdd_now
tran 1n 3u 0 1n
let last          = length(time) - 1
let mid_end       = v(vmid)[last]
let late          = vecmax(time * (abs(v(cpout) - mid_end) gt 0.01))
let settle_hi_ns  = (late - 20n) * 1e9
let late4         = vecmax(time * (abs(v(cpout) - mid_end) gt 0.004))
let settle4_hi_ns = (late4 - 20n) * 1e9
meas tran vc_hi  find v(cpout)    at=1.02u
meas tran vz_hi  find v(xlf.zero) at=1.02u
let err_1u_hi_mv  = (vc_hi - mid_end) * 1e3
let zerr_1u_hi_mv = (vz_hi - mid_end) * 1e3
set settle_hi_ns  = "$&settle_hi_ns"
set settle4_hi_ns = "$&settle4_hi_ns"
set err_1u_hi_mv  = "$&err_1u_hi_mv"
set zerr_1u_hi_mv = "$&zerr_1u_hi_mv"

* filter impedance from cpout
ac dec 100 100k 1g
let zmag = abs(v(zin))
let zph  = 180 / pi * cph(v(zin))
let h3   = abs(v(zctrl) / v(zin))
let ch   = imag(-i(vzh)) / (2 * pi * frequency)
meas ac zraw_1mhz    find zmag at=1meg
meas ac zraw_3p2mhz  find zmag at=3.2meg
meas ac zraw_10mhz   find zmag at=10meg
meas ac zraw_60mhz   find zmag at=60meg
meas ac phraw_1mhz   find zph  at=1meg
meas ac phraw_3p2mhz find zph  at=3.2meg
meas ac phraw_10mhz  find zph  at=10meg
meas ac phraw_60mhz  find zph  at=60meg
meas ac fpole        when h3=0.70711 fall=1
meas ac chraw        find ch   at=10meg
let z_1mhz_kohm   = zraw_1mhz / 1e3
let z_3p2mhz_kohm = zraw_3p2mhz / 1e3
let z_10mhz_kohm  = zraw_10mhz / 1e3
let z_60mhz_kohm  = zraw_60mhz / 1e3
let f3_mhz        = fpole / 1e6
let c_hold_ff     = chraw * 1e15

* figures
echo "settle_lo_ns = $settle_lo_ns"
echo "settle_hi_ns = $settle_hi_ns"
echo "settle_4mv_lo_ns = $settle4_lo_ns"
echo "settle_4mv_hi_ns = $settle4_hi_ns"
echo "err_1u_lo_mv = $err_1u_lo_mv"
echo "err_1u_hi_mv = $err_1u_hi_mv"
echo "zero_err_1u_lo_mv = $zerr_1u_lo_mv"
echo "zero_err_1u_hi_mv = $zerr_1u_hi_mv"
echo "vmid_sag_mv = $mid_sag_mv"
echo "leak_04_na = $leak_04_na"
echo "leak_13_na = $leak_13_na"
echo "z_1mhz_kohm = $&z_1mhz_kohm"
echo "z_3p2mhz_kohm = $&z_3p2mhz_kohm"
echo "z_10mhz_kohm = $&z_10mhz_kohm"
echo "z_60mhz_kohm = $&z_60mhz_kohm"
echo "ph_1mhz_deg = $&phraw_1mhz"
echo "ph_3p2mhz_deg = $&phraw_3p2mhz"
echo "ph_10mhz_deg = $&phraw_10mhz"
echo "ph_60mhz_deg = $&phraw_60mhz"
echo "f3_mhz = $&f3_mhz"
echo "c_hold_ff = $&c_hold_ff"
.endc

.end
