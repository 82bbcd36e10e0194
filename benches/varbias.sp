ducq4 oscillator bias lines settling under hold and at release

* ==============================================================================
* varbias.sp        oscillator bias filters at power-up and release
* ==============================================================================

.include ../cells/ducq4_bias.spice
.include ../cells/ducq4_vco.spice
.include ../cells/ducq4_coil.spice

.options method=trap

* supply ramp and hold
* hold is asserted through the ramp, as from reset. The sequencer's settle
* wait is 3.43 us at the fastest reference.
vdd     vdd     0       pwl(0 0 10n 0 60n {vdd})
vhold   hold    0       pwl(0 0 10n 0 60n {vdd})

* bias and its pump load
xbias   vdd     0       vbp_vco  vbn_div  vbn_buf  vvar  vmid  icp  ducq4_bias
xcp     icp     icp     0        0        sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* oscillator at vmid in band 1000
* 20 Ohm across the tank keeps it from starting in the settling run, so that
* the run resolves the bias lines and not 4 GHz cycles. The release run takes
* it away and starts the tank with a kick.
vctrl   vctrl   0       pwl(0 0 10n 0 60n {vdd/2})
vb0     band0   0       0
vb1     band1   0       0
vb2     band2   0       0
vb3     band3   0       pwl(0 0 10n 0 60n {vdd})
xvco    vdd     0       vctrl  vvar  band0  band1  band2  band3  lp  ln  vbp_vco  hold  ducq4_vco
xcoil   lp      ln      0      ducq4_coil
rquiet  lp      ln      20
ikick   ln      lp      pwl(0 0 1n 0)

.control
set num_threads=1

tran 1n 4u 0 1n
meas tran final_supply find v(vdd) at=3.95u
meas tran final_control find v(vctrl) at=3.95u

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

* release from the settled state
* The tank runs and hold falls at 20 ns. The step is each filtered line's mean
* offset from its source 80 to 100 ns after release less its mean offset over
* the 5 ns before. The run takes 1 ps steps, because at the benches' 5 ps the
* trap rule's charge error drifts a 2 MOhm line by about 10 mV/us.
alter rquiet = 1e12
alter @ikick[pwl] = [ 0 0 1n 0 1.003n 5m 1.006n 0 ]
alter @vdd[pwl] = [ 0 $&final_supply 1 $&final_supply ]
alter @vhold[pwl] = [ 0 $&final_supply 20n $&final_supply 20.1n 0 ]
alter @vctrl[pwl] = [ 0 $&final_control 1 $&final_control ]
alter @vb3[pwl] = [ 0 $&final_supply 1 $&final_supply ]
tran 1p 125n 0 1p
let offset_tail_gate = v(xvco.vbp_f) - v(vbp_vco)
meas tran before_tail_gate avg offset_tail_gate from=15n to=19.9n
meas tran after_tail_gate avg offset_tail_gate from=100n to=120n
let release_tail_gate_uv = (after_tail_gate - before_tail_gate) * 1e6
echo "release_step_tail_gate_uv = $&release_tail_gate_uv"
let offset_vvar_filtered = v(xvco.vvar_f) - v(vvar)
meas tran before_vvar_filtered avg offset_vvar_filtered from=15n to=19.9n
meas tran after_vvar_filtered avg offset_vvar_filtered from=100n to=120n
let release_vvar_filtered_uv = (after_vvar_filtered - before_vvar_filtered) * 1e6
echo "release_step_vvar_filtered_uv = $&release_vvar_filtered_uv"
let offset_low_tap = v(xvco.vlo_f) - v(xvco.vvar_lo)
meas tran before_low_tap avg offset_low_tap from=15n to=19.9n
meas tran after_low_tap avg offset_low_tap from=100n to=120n
let release_low_tap_uv = (after_low_tap - before_low_tap) * 1e6
echo "release_step_low_tap_uv = $&release_low_tap_uv"
let offset_high_tap = v(xvco.vhi_f) - v(xvco.vvar_hi)
meas tran before_high_tap avg offset_high_tap from=15n to=19.9n
meas tran after_high_tap avg offset_high_tap from=100n to=120n
let release_high_tap_uv = (after_high_tap - before_high_tap) * 1e6
echo "release_step_high_tap_uv = $&release_high_tap_uv"
.endc

.end
