ducq4 oscillator tuning curves over every band

* ==============================================================================
* osc.sp        oscillator tuning curves over every band
* ==============================================================================

.include ../cells/ducq4_coil.spice
.include ../cells/ducq4_vco.spice
.include ../cells/ducq4_div2.spice
.include ../cells/ducq4_phbuf.spice
.include ../cells/ducq4_fbbuf.spice
.include ../cells/ducq4_quad.spice
.include ../cells/ducq4_bias.spice
.include ../cells/ducq4_div16.spice

* supplies
* The bias block has its own source, so the oscillator's power is read alone.
vdd     vdd    0      {vdd}
vddl    vddl   0      {vdd}
vddb    vddb   0      {vdd}

* bias block, with the pump's mirror diode on icp
xbias   vddb   0      vbp    vbndiv vbnbuf vvar   vmid   icp    ducq4_bias
xicp    icp    icp    0      0      sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2  ad=1.16  as=1.16  pd=9.16  ps=9.16

* control and band word
* The ramp source rises and falls 40 mV in the first run only, for the
* capacitance on vctrl.
vctrl   vset   0      {0.5*vdd}
vramp   vctrl  vset   pulse(0 40m 6n 4n 4n 1p 100n)
vb0     band0  0      0
vb1     band1  0      0
vb2     band2  0      0
vb3     band3  0      {vdd}

* oscillator and coil
xvco    vdd    0      vctrl  vvar   band0  band1  band2  band3  lp  ln  vbp  ducq4_vco
xcoil   lp     ln     0      ducq4_coil

* divider, buffers and divide-by-16 as the load
xquad   vddl   0      lp     ln     vbndiv vbnbuf outi   outq   outib  outqb
+       outfb  outdm  ducq4_quad
cloadi  outi   0      100f
cloadib outib  0      100f
cloadq  outq   0      100f
cloadqb outqb  0      100f
xdivfb  vddl   0      outfb  fb     ducq4_div16
xdivdm  vddl   0      outdm  dm     ducq4_div16

* differential probe
ediff   vd     0      lp     ln     1

* The kick makes every run start from the same small differential state.
.ic v(lp)=0.05 v(ln)=-0.05
.options method=trap

.control
set num_threads=1
let supply = @vdd[dc]
let vmid   = supply/2
shell rm -f osc_table.txt

* swing, power and control capacitance at the middle band
alter vctrl dc = vmid
tran 4.5p 16n 0 4.5p
meas tran t_start when v(vd)=0 rise=1  td=14n
meas tran t_stop  when v(vd)=0 rise=7  td=14n
meas tran t_up0   when v(vd)=0 rise=1  td=6.2n
meas tran t_up1   when v(vd)=0 rise=14 td=6.2n
meas tran t_dn0   when v(vd)=0 rise=1  td=10.2n
meas tran t_dn1   when v(vd)=0 rise=14 td=10.2n
meas tran vd_max  max v(vd) from=14n to=16n
meas tran vd_min  min v(vd) from=14n to=16n
meas tran lp_min  min v(lp) from=14n to=16n
meas tran idd     avg i(vdd)   from=t_start to=t_stop
meas tran i_up    avg i(vramp) from=t_up0   to=t_up1
meas tran i_dn    avg i(vramp) from=t_dn0   to=t_dn1
let swing_vpk_diff = (vd_max - vd_min)/2
let lp_min_v       = lp_min
let tail_ma        = -idd*1e3
let power_mw       = -idd*supply*1e3
let f_mid_ghz      = 6/(t_stop - t_start)/1e9
let ctrl_cap_pf    = (i_dn - i_up)/(2*40m/4n)*1e12
echo "swing_vpk_diff = $&swing_vpk_diff"
echo "lp_min_v = $&lp_min_v"
echo "tail_ma = $&tail_ma"
echo "power_mw = $&power_mw"
echo "f_mid_ghz = $&f_mid_ghz"
echo "ctrl_cap_pf = $&ctrl_cap_pf"
alter @vramp[pulse] = [ 0 0 0 1n 1n 1p 100n ]

* band sweep
* The swing settles within 1 ns of the kick. Four cycles counted from 1.6 ns
* read within 2.5 MHz of 12 cycles from 6 ns, and with the divide-by-16 loads
* the longer count would take three times the bench's 5 minutes.
destroy all
let points  = 0
let missed  = 0
let freq    = 0
let control = 0
let code    = 0
while code < 16
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vb0 dc = bit0*supply
  alter vb1 dc = bit1*supply
  alter vb2 dc = bit2*supply
  alter vb3 dc = bit3*supply
  let step = 0
  while step < 5
    let control = 0.4 + 0.225*step
    alter vctrl dc = control
    tran 4.5p 3.2n 0 4.5p
    let t_start = 0
    let t_stop  = 0
    meas tran t_start when v(vd)=0 rise=1  td=1.6n
    meas tran t_stop  when v(vd)=0 rise=5  td=1.6n
    if t_stop > t_start
      let const.freq   = 4/(t_stop - t_start)
      let const.points = const.points + 1
    else
      let const.freq   = 0
      let const.missed = const.missed + 1
    end
    destroy all
    echo "$&code $&control $&freq" >> osc_table.txt
    let step = step + 1
  end
  let code = code + 1
end
echo "osc_points = $&points"
echo "osc_missed = $&missed"
.endc
.end
