div16 count, output edge and power at 1.7, 2.0 and 2.3 GHz

* ==============================================================================
* div16.sp        divide-by-16 count, edge and power
* ==============================================================================

.include ../cells/ducq4_div16.spice

.param f1    = 1.7e9
.param f2    = 2.0e9
.param f3    = 2.3e9
.param tedge = 50p

* supplies
vclk   vclk  0    {vdd}
vdiv1  vd1   0    {vdd}
vdiv2  vd2   0    {vdd}
vdiv3  vd3   0    {vdd}

* clock sources and kit inverter drivers
vsrc1  s1    0    pulse(0 {vdd} 1n {tedge} {tedge} {0.5/f1-tedge} {1/f1})
vsrc2  s2    0    pulse(0 {vdd} 1n {tedge} {tedge} {0.5/f2-tedge} {1/f2})
vsrc3  s3    0    pulse(0 {vdd} 1n {tedge} {tedge} {0.5/f3-tedge} {1/f3})

xdn1   c1    s1   0     0     sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xdp1   c1    s1   vclk  vclk  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdn2   c2    s2   0     0     sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xdp2   c2    s2   vclk  vclk  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdn3   c3    s3   0     0     sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xdp3   c3    s3   vclk  vclk  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ammeters on the clock inputs
vam1   c1    k1   0
vam2   c2    k2   0
vam3   c3    k3   0

* dividers and PFD-like loads
xdut1  vd1   0    k1   o1   ducq4_div16
xdut2  vd2   0    k2   o2   ducq4_div16
xdut3  vd3   0    k3   o3   ducq4_div16
cl1    o1    0    5f
cl2    o2    0    5f
cl3    o3    0    5f

* three start states
.ic v(xdut1.q1)=0     v(xdut1.q2)=0     v(xdut1.q3)=0     v(xdut1.q4)=0
.ic v(xdut2.q1)={vdd} v(xdut2.q2)={vdd} v(xdut2.q3)={vdd} v(xdut2.q4)={vdd}
.ic v(xdut3.q1)=0     v(xdut3.q2)={vdd} v(xdut3.b3)=0     v(xdut3.q4)={vdd}

.options method=trap

.control
set num_threads=1
tran 8p 164n 0 8p

* thresholds and windows
let vdd    = maximum(v(vclk))
let vth    = vdd / 2
let v20    = 0.2 * vdd
let v80    = 0.8 * vdd
let t0     = 10e-9
let ncycle = 256
let t1     = t0 + ncycle / 1.7e9
let t2     = t0 + ncycle / 2.0e9
let t3     = t0 + ncycle / 2.3e9

* output frequency and edges at 2.0 GHz
meas tran tper   trig v(o2) val=$&vth rise=3 targ v(o2) val=$&vth rise=11
meas tran trise  trig v(o2) val=$&v20 rise=5 targ v(o2) val=$&v80 rise=5
meas tran tfall  trig v(o2) val=$&v80 fall=5 targ v(o2) val=$&v20 fall=5
let f_out_mhz = 8 / tper / 1e6
let rise_ps   = trise * 1e12
let fall_ps   = tfall * 1e12

* power over the count window
meas tran idiv1 avg i(vdiv1) from=$&t0 to=$&t1
meas tran idiv2 avg i(vdiv2) from=$&t0 to=$&t2
meas tran idiv3 avg i(vdiv3) from=$&t0 to=$&t3
let power_uw     = -idiv2 * vdd * 1e6
let power_1g7_uw = -idiv1 * vdd * 1e6
let power_2g3_uw = -idiv3 * vdd * 1e6

* clock input charge on two rising edges
let ta = 1e-9 + 40 / 2.0e9 + 0.3 / 2.0e9
let tb = ta + 0.5 / 2.0e9
let tc = ta + 1 / 2.0e9
let td = tb + 1 / 2.0e9
meas tran qa integ i(vam2) from=$&ta to=$&tb
meas tran qb integ i(vam2) from=$&tc to=$&td
let cin_ff = (qa + qb) / 2 / vdd * 1e15

* rising edge counts in the window
let n  = length(time)
let w1 = (time[1,n-1] ge t0) and (time[1,n-1] lt t1)
let w2 = (time[1,n-1] ge t0) and (time[1,n-1] lt t2)
let w3 = (time[1,n-1] ge t0) and (time[1,n-1] lt t3)
let dk1 = v(k1) gt vth
let dk2 = v(k2) gt vth
let dk3 = v(k3) gt vth
let do1 = v(o1) gt vth
let do2 = v(o2) gt vth
let do3 = v(o3) gt vth
let in_edges_1g7  = mean(w1 * ((dk1[1,n-1] - dk1[0,n-2]) gt 0.5)) * (n - 1)
let in_edges_2g0  = mean(w2 * ((dk2[1,n-1] - dk2[0,n-2]) gt 0.5)) * (n - 1)
let in_edges_2g3  = mean(w3 * ((dk3[1,n-1] - dk3[0,n-2]) gt 0.5)) * (n - 1)
let out_edges_1g7 = mean(w1 * ((do1[1,n-1] - do1[0,n-2]) gt 0.5)) * (n - 1)
let out_edges_2g0 = mean(w2 * ((do2[1,n-1] - do2[0,n-2]) gt 0.5)) * (n - 1)
let out_edges_2g3 = mean(w3 * ((do3[1,n-1] - do3[0,n-2]) gt 0.5)) * (n - 1)
let ratio_1g7 = in_edges_1g7 / out_edges_1g7
let ratio_2g0 = in_edges_2g0 / out_edges_2g0
let ratio_2g3 = in_edges_2g3 / out_edges_2g3

echo "f_out_mhz = $&f_out_mhz"
echo "in_edges = $&in_edges_2g0"
echo "out_edges = $&out_edges_2g0"
echo "ratio_1g7 = $&ratio_1g7"
echo "ratio_2g0 = $&ratio_2g0"
echo "ratio_2g3 = $&ratio_2g3"
echo "out_edges_1g7 = $&out_edges_1g7"
echo "out_edges_2g3 = $&out_edges_2g3"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_uw = $&power_uw"
echo "power_1g7_uw = $&power_1g7_uw"
echo "power_2g3_uw = $&power_2g3_uw"
echo "cin_ff = $&cin_ff"
.endc
.end
