ducq4 quadrature divider driven by the oscillator

* ==============================================================================
* divider.sp        phases and feed of the oscillator-driven divider
* ==============================================================================

.include ../cells/ducq4_coil.spice
.include ../cells/ducq4_vco.spice
.include ../cells/ducq4_bias.spice
.include ../cells/ducq4_div2.spice
.include ../cells/ducq4_phbuf.spice
.include ../cells/ducq4_fbbuf.spice
.include ../cells/ducq4_quad.spice

* supply and bias, with the pump's mirror diode on icp
vdd     vdd    0      {vdd}
xbias   vdd    0      vbp    vbndiv vbnbuf vvar   vmid   icp    ducq4_bias
xicp    icp    icp    0      0      sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2  ad=1.16  as=1.16  pd=9.16  ps=9.16

* control and band word
vctrl   vctrl  0      {0.5*vdd}
vb0     band0  0      0
vb1     band1  0      0
vb2     band2  0      0
vb3     band3  0      {vdd}

* oscillator, coil and differential probe
xvco    vdd    0      vctrl  vvar   band0  band1  band2  band3  lp  ln  vbp 0  ducq4_vco
xcoil   lp     ln     0      ducq4_coil
ediff   vd     0      lp     ln     1

* divider group and its loads as in the core
xquad   vdd    0      lp     ln     vbndiv vbnbuf clk_i  clk_q  clk_ib clk_qb
+       fbclk  dummyclk  ducq4_quad
cli     clk_i  0      100f
clq     clk_q  0      100f
clib    clk_ib 0      100f
clqb    clk_qb 0      100f

* divide-by-16 loads as their clock input
* Nothing here reads fb or dm, and the dividers' 2 GHz edges took over a third
* of each sample's CPU time. The 5.7 fF is DIVIDER_INPUT of benches/spice.py.
cdivfb  fbclk     0      5.7f
cdivdm  dummyclk  0      5.7f

* start state
* The tank is kicked so that every run starts alike, and the divider, being
* symmetric in simulation, is given a state to leave.
.param kick=50m
.ic v(lp)={kick} v(ln)={-kick} v(xquad.ip)=1.7 v(xquad.in)=1.3
.options method=trap

.control
set num_threads=1
let supply = @vdd[dc]

* band trials at vmid
* 1/f^2 is linear in the band code, so two trials place 4.0 GHz in the bank.
* Three periods from 1.2 ns after the kick read within 4 MHz of the settled
* frequency.
echo "divider: band trials at codes 4 and 12 started"
let f_trial_4  = 0
let f_trial_12 = 0
foreach code 4 12
  let code = $code
  alter vb0 dc = (code - 2*floor(code/2))*supply
  alter vb1 dc = (floor(code/2) - 2*floor(code/4))*supply
  alter vb2 dc = (floor(code/4) - 2*floor(code/8))*supply
  alter vb3 dc = floor(code/8)*supply
  tran 4.5p 2.3n 0 4.5p
  let t_start = 0
  let t_stop  = 0
  meas tran t_start when v(vd)=0 rise=1 td=1.2n
  meas tran t_stop  when v(vd)=0 rise=4 td=1.2n
  if t_stop > t_start
    let const.f_trial_$code = 3/(t_stop - t_start)
  else
    echo "Error: no oscillation in the band trial at code $code"
    quit 1
  end
  destroy all
end
let f_trial_4_ghz  = f_trial_4/1e9
let f_trial_12_ghz = f_trial_12/1e9
echo "f_trial_4_ghz = $&f_trial_4_ghz"
echo "f_trial_12_ghz = $&f_trial_12_ghz"

* band nearest 4.0 GHz
let inverse_4  = 1/f_trial_4^2
let inverse_12 = 1/f_trial_12^2
let target     = 1/4e9^2
let band_code  = floor(4 + 8*(target - inverse_4)/(inverse_12 - inverse_4) + 0.5)
if band_code < 0
  let band_code = 0
end
if band_code > 15
  let band_code = 15
end
echo "band_code = $&band_code"

* settled run
* The 50 mV kick charges the varactor coupling caps unevenly, and the offset
* decays over about 6 ns while it skews the tank waveform and the quadrature,
* so the settled run starts from 2 mV. The reset keeps the mismatch sample,
* and the sources are set again after it.
alterparam kick=2m
reset
alter vb0 dc = (band_code - 2*floor(band_code/2))*supply
alter vb1 dc = (floor(band_code/2) - 2*floor(band_code/4))*supply
alter vb2 dc = (floor(band_code/4) - 2*floor(band_code/8))*supply
alter vb3 dc = floor(band_code/8)*supply

* phases and feed outputs over the last periods
* The phases settle within 5 ns of the kick at tt and within 7 ns at slow.
* The post-processor reads the last five whole periods before 10.1 ns. The
* last 4.5 ns are kept, because the feed count may start its slots up to one
* and a half tank periods before those periods.
echo "divider: settled run in band $&band_code started"
tran 4.5p 10.6n 6.1n 4.5p
wrdata phases.txt v(vdd) v(vd) v(clk_i) v(clk_q) v(clk_ib) v(clk_qb) v(fbclk) v(dummyclk)
.endc
.end
