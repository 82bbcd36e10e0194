ducq4 oscillator drift of a frozen band over temperature and supply

* ==============================================================================
* drift.sp        frozen band drift over temperature and supply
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
vdd     vdd    0      {vdd}
vddl    vddl   0      {vdd}
vddb    vddb   0      {vdd}

* bias block, with the pump's mirror diode on icp
xbias   vddb   0      vbp    vbndiv vbnbuf vvar   vmid   icp    ducq4_bias
xicp    icp    icp    0      0      sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2  ad=1.16  as=1.16  pd=9.16  ps=9.16

* control and band word
* The control stays at 0.9 V at every supply, as in a frozen band.
vctrl   vctrl  0      0.9
vb0     band0  0      0
vb1     band1  0      0
vb2     band2  0      0
vb3     band3  0      0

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
xdivfb  vddl   0      outfb  fb     ducq4_div16
xdivdm  vddl   0      outdm  dm     ducq4_div16

* differential probe
ediff   vd     0      lp     ln     1

* The kick makes every run start from the same small differential state.
.ic v(lp)=0.05 v(ln)=-0.05
.options method=trap

.control
set num_threads=1
shell rm -f drift_table.txt

* conditions and bands
* The deck sets temperature and supply itself, so it is run at the tt corner
* alone. The first condition is the reference.
compose temps    values 27   (-40) (-40) (-40) 27   27   125  125  125
compose supplies values 1.80 1.71 1.80 1.89 1.71 1.89 1.71 1.80 1.89
compose codes    values 0    8    15
let reference = vector(3)*0
let shifts    = vector(3)*0
let missed    = 0
let freq      = 0

* sweep
let point = 0
while point < 9
  let temp   = temps[point]
  let supply = supplies[point]
  option temp=$&temp
  alter vdd   dc = supply
  alter vddl  dc = supply
  alter vddb  dc = supply
  let index = 0
  while index < 3
    let code = codes[index]
    let bit3 = floor(code/8)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit0 = code - 2*floor(code/2)
    alter vb0 dc = bit0*supply
    alter vb1 dc = bit1*supply
    alter vb2 dc = bit2*supply
    alter vb3 dc = bit3*supply
    tran 4.5p 3.2n 0 4.5p
    let t_start = 0
    let t_stop  = 0
    meas tran t_start when v(vd)=0 rise=1  td=1.6n
    meas tran t_stop  when v(vd)=0 rise=5  td=1.6n
    if t_stop > t_start
      let const.freq = 4/(t_stop - t_start)
    else
      let const.freq   = 0
      let const.missed = const.missed + 1
    end
    destroy all
    if point eq 0
      let reference[index] = freq
    end
    let shift = abs(freq - reference[index])/1e6
    if shift > shifts[index]
      let shifts[index] = shift
    end
    echo "$&code $&temp $&supply $&freq" >> drift_table.txt
    let index = index + 1
  end
  let point = point + 1
end

* figures
let band0_shift_mhz  = shifts[0]
let band8_shift_mhz  = shifts[1]
let band15_shift_mhz = shifts[2]
let band_shift_mhz   = vecmax(shifts)
let band8_f_ghz      = reference[1]/1e9
echo "band0_shift_mhz = $&band0_shift_mhz"
echo "band8_shift_mhz = $&band8_shift_mhz"
echo "band15_shift_mhz = $&band15_shift_mhz"
echo "band_shift_mhz = $&band_shift_mhz"
echo "band8_f_ghz = $&band8_f_ghz"
echo "drift_missed = $&missed"
.endc
.end
