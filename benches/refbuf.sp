refbuf edges, delay and duty with two tspc2 dividers

* ==============================================================================
* refbuf.sp        reference buffer and tspc2 dividers
* ==============================================================================

.include ../cells/ducq4_refbuf.spice
.include ../cells/ducq4_tspc2.spice

.param fref  = 125e6
.param tslow = 500p
.param tfast = 200p
.param tfb   = 50p

* supplies
vbuf   vbuf  0     {vdd}
vbuf2  vbuf2 0     {vdd}
vlog   vlog  0     {vdd}
vfbh   vfbh  0     {vdd}
vdrv   vdrv  0     {vdd}

* off-chip reference through 50 Ohm into a pad-like load
vref   s1    0     pulse(0 {vdd} 2n {tslow} {tslow} {0.5/fref-tslow} {1/fref})
rsrc   s1    in    50
cpad   in    0     1p
vref2  s2    0     pulse(0 {vdd} 2n {tfast} {tfast} {0.5/fref-tfast} {1/fref})
rsrc2  s2    in2   50
cpad2  in2   0     1p

* buffers into PFD-like loads
xbuf   vbuf  0     in    ref   ducq4_refbuf
xbuf2  vbuf2 0     in2   ref2  ducq4_refbuf
cref   ref   0     5f
cref2  ref2  0     5f

* clk_logic divider on the buffered reference
xlog   vlog  0     ref   clog  ducq4_tspc2
clog   clog  0     20f

* clk_fbh divider on a stand-in for the divided clock
vfb    s3    0     pulse(0 {vdd} 3n {tfb} {tfb} {0.5/fref-tfb} {1/fref})
xdn    fb    s3    0     0     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdp    fb    s3    vdrv  vdrv  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94
xfbh   vfbh  0     fb    cfbh  ducq4_tspc2
cfbh   cfbh  0     20f

* opposite start states
.ic v(xlog.q1)=0 v(xfbh.q1)={vdd} v(xfbh.b1)=0

.options method=trap

.control
set num_threads=1
tran 5p 170n 0 10p

* thresholds
let vdd = maximum(v(vbuf))
let vth = vdd / 2
let v20 = 0.2 * vdd
let v80 = 0.8 * vdd
let t0  = 50e-9
let t1  = 162e-9

* buffer edges, 500 ps input edges
meas tran trise  trig v(ref) val=$&v20 rise=5 targ v(ref) val=$&v80 rise=5
meas tran tfall  trig v(ref) val=$&v80 fall=5 targ v(ref) val=$&v20 fall=5
meas tran tdr    trig v(in)  val=$&vth rise=5 targ v(ref) val=$&vth rise=5
meas tran tdf    trig v(in)  val=$&vth fall=5 targ v(ref) val=$&vth fall=5
meas tran thigh  trig v(ref) val=$&vth rise=5 targ v(ref) val=$&vth fall=5
meas tran tper   trig v(ref) val=$&vth rise=5 targ v(ref) val=$&vth rise=6
let rise_ps  = trise * 1e12
let fall_ps  = tfall * 1e12
let delay_ps = (tdr + tdf) / 2 * 1e12
let skew_ps  = (tdr - tdf) * 1e12
let duty_pct = thigh / tper * 100

* buffer edges, 200 ps input edges
meas tran tdr2   trig v(in2) val=$&vth rise=5 targ v(ref2) val=$&vth rise=5
meas tran thigh2 trig v(ref2) val=$&vth rise=5 targ v(ref2) val=$&vth fall=5
meas tran tper2  trig v(ref2) val=$&vth rise=5 targ v(ref2) val=$&vth rise=6
let delay_200_ps = tdr2 * 1e12
let duty_200_pct = thigh2 / tper2 * 100

* divider outputs
meas tran tlog   trig v(clog) val=$&vth rise=3 targ v(clog) val=$&vth rise=7
meas tran tfbh   trig v(cfbh) val=$&vth rise=3 targ v(cfbh) val=$&vth rise=7
meas tran thlog  trig v(clog) val=$&vth rise=5 targ v(clog) val=$&vth fall=5
let f_logic_mhz   = 4 / tlog / 1e6
let f_fbh_mhz     = 4 / tfbh / 1e6
let duty_logic_pct = thlog / (tlog / 4) * 100

* power over whole periods
meas tran ibuf   avg i(vbuf) from=$&t0 to=$&t1
meas tran ilog   avg i(vlog) from=$&t0 to=$&t1
meas tran ifbh   avg i(vfbh) from=$&t0 to=$&t1
let power_uw      = -ibuf * vdd * 1e6
let power_logic_uw = -ilog * vdd * 1e6
let power_fbh_uw  = -ifbh * vdd * 1e6

echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "skew_ps = $&skew_ps"
echo "duty_pct = $&duty_pct"
echo "delay_200_ps = $&delay_200_ps"
echo "duty_200_pct = $&duty_200_pct"
echo "power_uw = $&power_uw"
echo "f_logic_mhz = $&f_logic_mhz"
echo "f_fbh_mhz = $&f_fbh_mhz"
echo "duty_logic_pct = $&duty_logic_pct"
echo "power_logic_uw = $&power_logic_uw"
echo "power_fbh_uw = $&power_fbh_uw"
.endc
.end
