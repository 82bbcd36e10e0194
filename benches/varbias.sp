ducq4 oscillator bias lines settling under hold and at release

* ==============================================================================
* varbias.sp        oscillator bias filters at power-up and release
* ==============================================================================

.include ../cells/ducq4_bias.spice
.include ../cells/ducq4_vco.spice
.include ../cells/ducq4_coil.spice

.options method=trap

* supply ramp and hold
* hold is asserted through the ramp, as from reset, and released at 4 us,
* after the sequencer's settle wait of 3.43 us at the fastest reference.
vdd     vdd     0       pwl(0 0 10n 0 60n {vdd})
vhold   hold    0       pwl(0 0 10n 0 60n {vdd} 4u {vdd} 4.0001u 0)

* bias and its pump load
xbias   vdd     0       vbp_vco  vbn_div  vbn_buf  vvar  vmid  icp  ducq4_bias
xcp     icp     icp     0        0        sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* oscillator at vmid in band 1000
* The tank is started symmetric and stays balanced, so the run resolves the
* bias lines and not 4 GHz cycles.
vctrl   vctrl   0       pwl(0 0 10n 0 60n {vdd/2})
vb0     band0   0       0
vb1     band1   0       0
vb2     band2   0       0
vb3     band3   0       pwl(0 0 10n 0 60n {vdd})
xvco    vdd     0       vctrl  vvar  band0  band1  band2  band3  lp  ln  vbp_vco  hold  ducq4_vco
xcoil   lp      ln      0      ducq4_coil

.control
set num_threads=1

tran 1n 4.5u 0 1n

* settling from the start of the ramp, to 5 mV and to 1 mV of the value
* just before release
meas tran final_vbp_vco find v(vbp_vco) at=3.95u
let late5 = vecmax(time * (time lt 3.95u) * (abs(v(vbp_vco) - final_vbp_vco) gt 0.005))
let late1 = vecmax(time * (time lt 3.95u) * (abs(v(vbp_vco) - final_vbp_vco) gt 0.001))
let settle_5mv_vbp_vco_ns = (late5 - 10n) * 1e9
let settle_1mv_vbp_vco_ns = (late1 - 10n) * 1e9
echo "settle_5mv_vbp_vco_ns = $&settle_5mv_vbp_vco_ns"
echo "settle_1mv_vbp_vco_ns = $&settle_1mv_vbp_vco_ns"

meas tran final_vvar find v(vvar) at=3.95u
let late5 = vecmax(time * (time lt 3.95u) * (abs(v(vvar) - final_vvar) gt 0.005))
let late1 = vecmax(time * (time lt 3.95u) * (abs(v(vvar) - final_vvar) gt 0.001))
let settle_5mv_vvar_ns = (late5 - 10n) * 1e9
let settle_1mv_vvar_ns = (late1 - 10n) * 1e9
echo "settle_5mv_vvar_ns = $&settle_5mv_vvar_ns"
echo "settle_1mv_vvar_ns = $&settle_1mv_vvar_ns"

meas tran final_tail_gate find v(xvco.vbp_f) at=3.95u
let late5 = vecmax(time * (time lt 3.95u) * (abs(v(xvco.vbp_f) - final_tail_gate) gt 0.005))
let late1 = vecmax(time * (time lt 3.95u) * (abs(v(xvco.vbp_f) - final_tail_gate) gt 0.001))
let settle_5mv_tail_gate_ns = (late5 - 10n) * 1e9
let settle_1mv_tail_gate_ns = (late1 - 10n) * 1e9
echo "settle_5mv_tail_gate_ns = $&settle_5mv_tail_gate_ns"
echo "settle_1mv_tail_gate_ns = $&settle_1mv_tail_gate_ns"

meas tran final_vvar_filtered find v(xvco.vvar_f) at=3.95u
let late5 = vecmax(time * (time lt 3.95u) * (abs(v(xvco.vvar_f) - final_vvar_filtered) gt 0.005))
let late1 = vecmax(time * (time lt 3.95u) * (abs(v(xvco.vvar_f) - final_vvar_filtered) gt 0.001))
let settle_5mv_vvar_filtered_ns = (late5 - 10n) * 1e9
let settle_1mv_vvar_filtered_ns = (late1 - 10n) * 1e9
echo "settle_5mv_vvar_filtered_ns = $&settle_5mv_vvar_filtered_ns"
echo "settle_1mv_vvar_filtered_ns = $&settle_1mv_vvar_filtered_ns"

meas tran final_low_tap find v(xvco.vlo_f) at=3.95u
let late5 = vecmax(time * (time lt 3.95u) * (abs(v(xvco.vlo_f) - final_low_tap) gt 0.005))
let late1 = vecmax(time * (time lt 3.95u) * (abs(v(xvco.vlo_f) - final_low_tap) gt 0.001))
let settle_5mv_low_tap_ns = (late5 - 10n) * 1e9
let settle_1mv_low_tap_ns = (late1 - 10n) * 1e9
echo "settle_5mv_low_tap_ns = $&settle_5mv_low_tap_ns"
echo "settle_1mv_low_tap_ns = $&settle_1mv_low_tap_ns"

meas tran final_high_tap find v(xvco.vhi_f) at=3.95u
let late5 = vecmax(time * (time lt 3.95u) * (abs(v(xvco.vhi_f) - final_high_tap) gt 0.005))
let late1 = vecmax(time * (time lt 3.95u) * (abs(v(xvco.vhi_f) - final_high_tap) gt 0.001))
let settle_5mv_high_tap_ns = (late5 - 10n) * 1e9
let settle_1mv_high_tap_ns = (late1 - 10n) * 1e9
echo "settle_5mv_high_tap_ns = $&settle_5mv_high_tap_ns"
echo "settle_1mv_high_tap_ns = $&settle_1mv_high_tap_ns"

* step at release, 400 ns on
meas tran after_tail_gate find v(xvco.vbp_f) at=4.4u
let release_tail_gate_uv = (after_tail_gate - final_tail_gate) * 1e6
echo "release_step_tail_gate_uv = $&release_tail_gate_uv"
meas tran after_vvar_filtered find v(xvco.vvar_f) at=4.4u
let release_vvar_filtered_uv = (after_vvar_filtered - final_vvar_filtered) * 1e6
echo "release_step_vvar_filtered_uv = $&release_vvar_filtered_uv"
meas tran after_low_tap find v(xvco.vlo_f) at=4.4u
let release_low_tap_uv = (after_low_tap - final_low_tap) * 1e6
echo "release_step_low_tap_uv = $&release_low_tap_uv"
meas tran after_high_tap find v(xvco.vhi_f) at=4.4u
let release_high_tap_uv = (after_high_tap - final_high_tap) * 1e6
echo "release_step_high_tap_uv = $&release_high_tap_uv"
.endc

.end
