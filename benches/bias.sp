ducq4 bias start-up and reference levels

* ==============================================================================
* bias.sp        bias start-up and reference levels
* ==============================================================================

.include ../cells/ducq4_bias.spice

.options method=trap

* supply ramp
vdd    vdd     0        pwl(0 0 100n {vdd})
vddp   vddp    0        pwl(0 0 100n {vdd})

* device under test
xbias  vdd     0        vbp_vco  vbn_div  vbn_buf  vvar  vmid  icp  ducq4_bias

* stand-in consumers
* Each reference drives one unit mirror whose drain sits at 0.9 V on a probe.
xcd    pdiv    vbn_div  0        0        sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xcb    pbuf    vbn_buf  0        0        sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xcv    pvco    vbp_vco  vddp     vddp     sky130_fd_pr__pfet_01v8  w=8  l=0.5  nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16
vpdiv  pdiv    0        0.9
vpbuf  pbuf    0        0.9
vpvco  pvco    0        0.9

* stand-in pump diode
vpicp  icp     icpd     0
xcp    icpd    icpd     0        0        sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58

.control
set num_threads=1
tran 1n 4u 0 1n

* final values
let last     = length(time) - 1
let i_div    = -i(vpdiv)[last]
let i_buf    = -i(vpbuf)[last]
let i_vco    = i(vpvco)[last]
let i_icp    = i(vpicp)[last]
let v_mid    = v(vmid)[last]
let v_var    = v(vvar)[last]
let v_vdd    = v(vdd)[last]
let p_bias   = -i(vdd)[last] * v_vdd

* settle time to 1 percent of every final value
* The latest of the six is taken pairwise as (a + b + |a - b|) / 2.
let late_div = vecmax(time * (abs(-i(vpdiv) / i_div - 1) gt 0.01))
let late_buf = vecmax(time * (abs(-i(vpbuf) / i_buf - 1) gt 0.01))
let late_vco = vecmax(time * (abs(i(vpvco) / i_vco - 1) gt 0.01))
let late_icp = vecmax(time * (abs(i(vpicp) / i_icp - 1) gt 0.01))
let late_mid = vecmax(time * (abs(v(vmid) / v_mid - 1) gt 0.01))
let late_var = vecmax(time * (abs(v(vvar) / v_var - 1) gt 0.01))
let late_a   = (late_div + late_buf + abs(late_div - late_buf)) / 2
let late_b   = (late_vco + late_icp + abs(late_vco - late_icp)) / 2
let late_c   = (late_mid + late_var + abs(late_mid - late_var)) / 2
let late_ab  = (late_a + late_b + abs(late_a - late_b)) / 2
let settle   = (late_ab + late_c + abs(late_ab - late_c)) / 2

* figures
let i_div_ua      = i_div * 1e6
let i_buf_ua      = i_buf * 1e6
let i_vco_ua      = i_vco * 1e6
let icp_ua        = i_icp * 1e6
let vmid_v        = v_mid
let vvar_v        = v_var
let vmid_share    = v_mid / v_vdd
let vbn_div_v     = v(vbn_div)[last]
let vbp_vco_v     = v(vbp_vco)[last]
let icp_v         = v(icp)[last]
let power_mw      = p_bias * 1e3
let settle_ns     = settle * 1e9
echo "i_div_ua = $&i_div_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "i_vco_ua = $&i_vco_ua"
echo "icp_ua = $&icp_ua"
echo "icp_v = $&icp_v"
echo "vmid_v = $&vmid_v"
echo "vmid_share = $&vmid_share"
echo "vvar_v = $&vvar_v"
echo "vbn_div_v = $&vbn_div_v"
echo "vbp_vco_v = $&vbp_vco_v"
echo "power_mw = $&power_mw"
echo "settle_ns = $&settle_ns"
.endc

.end
