ducq4 oscillator bias lines settling under hold and at release

* ==============================================================================
* varbias.sp        oscillator bias filters at power-up and release
* ==============================================================================

.include ../cells/ducq4_bias.spice
.include ../cells/ducq4_vco.spice
.include ../cells/ducq4_coil.spice

.options method=trap

* supply ramp and hold
* hold is asserted through the ramp, as from reset, and released at 2.5 us,
* where the sequencer's wait of 1.76 us has long passed.
vdd     vdd     0       pwl(0 0 10n 0 60n {vdd})
vhold   hold    0       pwl(0 0 10n 0 60n {vdd} 2.5u {vdd} 2.5001u 0)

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

tran 1n 3u 0 1n

* settling from the start of the ramp, to 5 mV and to 1 mV of the value
* just before release
let before = 2.45u
foreach line vbp_vco vvar xvco.vbp_f xvco.vvar_f xvco.vlo_f xvco.vhi_f
  meas tran final find v($line) at=2.45u
  let late5 = vecmax(time * (time lt before) * (abs(v($line) - final) gt 0.005))
  let late1 = vecmax(time * (time lt before) * (abs(v($line) - final) gt 0.001))
  let settle5_ns = (late5 - 10n) * 1e9
  let settle1_ns = (late1 - 10n) * 1e9
  echo "settle_5mv_ns_$line = $&settle5_ns"
  echo "settle_1mv_ns_$line = $&settle1_ns"
end

* step at release, 400 ns on
foreach line xvco.vbp_f xvco.vvar_f xvco.vlo_f xvco.vhi_f
  meas tran held find v($line) at=2.45u
  meas tran after find v($line) at=2.9u
  let step_uv = (after - held) * 1e6
  echo "release_step_uv_$line = $&step_uv"
end
.endc

.end
