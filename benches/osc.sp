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
xvco    vdd    0      vctrl  vvar   band0  band1  band2  band3  lp  ln  vbp 0  ducq4_vco
xcoil   lp     ln     0      ducq4_coil

* divider, buffers and divide-by-16 as the load
xquad   vddl   0      lp     ln     vbndiv vbnbuf outi   outq   outib  outqb
+       outfb  outdm  ducq4_quad
cloadi  outi   0      100f
cloadib outib  0      100f
cloadq  outq   0      100f
cloadqb outqb  0      100f

* divide-by-16 loads on their own supply
* The band sweep runs them unpowered, which takes a quarter off its Newton
* iterations and leaves the band frequencies unchanged.
vdd16   vdd16  0      {vdd}
xdivfb  vdd16  0      outfb  fb     ducq4_div16
xdivdm  vdd16  0      outdm  dm     ducq4_div16

* differential probe
ediff   vd     0      lp     ln     1

* The kick makes every run start from the same small differential state.
* Its operating point goes straight to source stepping, because Newton fails
* on the kicked tank at every corner and gmin stepping fails at fast, where
* it took about half of each sweep run's time.
.ic v(lp)=0.05 v(ln)=-0.05
.options method=trap klu noinit noopiter gminsteps=0

.control
set num_threads=1
let supply = @vdd[dc]
let vmid   = supply/2
shell rm -f osc_table.txt
save vd lp vdd#branch vramp#branch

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
* The swing settles within 1 ns of the kick. Four cycles are counted from
* 1.2 ns, which reads about 1 MHz above a count from 1.6 ns on average and
* 2.4 MHz at most, and moves the rows' figures as below (runs osc_base and
* osc_speed at each corner, schematic with the extracted divider group).
*
*   figure         tt before/after     slow before/after   fast before/after
*   f_low_ghz      3.5315   3.5336     3.3872   3.3886     3.6957   3.6976
*   f_high_ghz     4.7158   4.7154     4.5560   4.5558     4.8610   4.8607
*   overlap_pct    84.861   84.837     83.459   83.393     84.332   84.324
*   reach_mhz      128.80   128.61     124.08   124.80     133.82   133.58
*
* Each run stops 20 ps past the fifth rise after 1.2 ns that a lower frequency
* predicts, taken from the band's previous point or, at the lowest control,
* from the previous band's less 5%. A run that falls short is repeated to
* 3.2 ns.
destroy all
alter vdd16 dc = 0
let points  = 0
let missed  = 0
let freq    = 0
let first   = 0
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
    if step = 0
      let guess = 0.95*first
    else
      let guess = freq
    end

    * first band or a missed point
    if guess < 3e9
      let guess = 3e9
    end

    let stop = 1.22n + 5/guess
    let freq = 0
    repeat 2
      if freq = 0
        tran 4.5p $&stop 0 4.5p
        let t_start = 0
        let t_stop  = 0
        meas tran t_start when v(vd)=0 rise=1  td=1.2n
        meas tran t_stop  when v(vd)=0 rise=5  td=1.2n
        if t_stop > t_start
          let const.freq = 4/(t_stop - t_start)
        end
        destroy all
      end
      let stop = 3.2n
    end
    if freq > 0
      let points = points + 1
    else
      let missed = missed + 1
    end
    if step = 0
      let first = freq
    end
    echo "$&code $&control $&freq" >> osc_table.txt
    let step = step + 1
  end
  let code = code + 1
end
echo "osc_points = $&points"
echo "osc_missed = $&missed"
.endc
.end
