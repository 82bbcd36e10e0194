div2 quadrature divider with phase and feed buffers

* ==============================================================================
* div2.sp        quadrature divider and its buffers
* ==============================================================================

.include ../cells/ducq4_div2.spice
.include ../cells/ducq4_phbuf.spice
.include ../cells/ducq4_fbbuf.spice
.include ../cells/ducq4_div16.spice

.param fin=4e9 amp=0.3 rsrc=100 sweep=1

* supplies, one a block for power
vdd    vdd    0     {vdd}
vdiv   vddd   0     {vdd}
vpi    vddi   0     {vdd}
vpq    vddq   0     {vdd}
vpib   vddib  0     {vdd}
vpqb   vddqb  0     {vdd}
vfb    vddf   0     {vdd}
vfbd   vddfd  0     {vdd}
vfin   vf     0     {fin/1e9}
vsweep vsw    0     {sweep}

* stand-in bias
ibdiv  vdd      vbn_div  50u
xmbdiv vbn_div  vbn_div  0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.5
ibbuf  vdd      vbn_buf  50u
xmbbuf vbn_buf  vbn_buf  0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.5

* tank-like clock about ground through a source impedance
vinp   sp     0     sin(0 {amp} {fin} 0 0 0)
vinn   sn     0     sin(0 {amp} {fin} 0 0 180)
rsp    sp     lp    {rsrc}
rsn    sn     ln    {rsrc}

* divider
xdiv   vddd   0     lp  ln  ip  in  qp  qn  vbn_div  ducq4_div2

* phase buffers into lane load
xbi    vddi   0     ip  in  oi   vbn_buf  ducq4_phbuf
xbq    vddq   0     qp  qn  oq   vbn_buf  ducq4_phbuf
xbib   vddib  0     in  ip  oib  vbn_buf  ducq4_phbuf
xbqb   vddqb  0     qn  qp  oqb  vbn_buf  ducq4_phbuf
cli    oi     0     100f
clq    oq     0     100f
clib   oib    0     100f
clqb   oqb    0     100f

* feed buffer into div16 and its dummy
xfb    vddf   0     ip  in  fbclk  vbn_buf  ducq4_fbbuf
xfbd   vddfd  0     qp  qn  fbdum  vbn_buf  ducq4_fbbuf
xd16   vdd    0     fbclk  fbout   ducq4_div16
xd16d  vdd    0     fbdum  fbdout  ducq4_div16

* The divider is perfectly symmetric in simulation, so a start state is set.
.ic v(ip)=1.7 v(in)=1.3

.options method=trap
.control
set num_threads=1
tran 5p 24n

* thresholds
meas tran vsup avg v(vdd) from=1n to=2n
meas tran fin_ghz avg v(vf) from=1n to=2n
meas tran do_sweep avg v(vsw) from=1n to=2n
let vh  = vsup/2
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let t0  = 14e-9

* output period from eight cycles of I
meas tran tri when v(oi)=$&vh rise=1 td=$&t0
meas tran tri9 when v(oi)=$&vh rise=9 td=$&t0
let tper = (tri9 - tri)/8
let fout_ghz = 1e-9/tper
let ferr_ppm = 1e6*abs(2*fout_ghz/fin_ghz - 1)

* phase crossings
meas tran trq  when v(oq)=$&vh rise=1 td=$&tri
meas tran trib when v(oib)=$&vh rise=1 td=$&tri
meas tran trqb when v(oqb)=$&vh rise=1 td=$&tri
meas tran tfi  when v(oi)=$&vh fall=1 td=$&tri
meas tran tfq  when v(oq)=$&vh fall=1 td=$&trq
meas tran tfib when v(oib)=$&vh fall=1 td=$&trib
meas tran tfqb when v(oqb)=$&vh fall=1 td=$&trqb

* quadrature spacing, I then Q then Ib then Qb
let ph_q  = 360*(trq - tri)/tper
let ph_ib = 360*(trib - tri)/tper
let ph_qb = 360*(trqb - tri)/tper
let e1 = abs(ph_q - 90)
let e2 = abs(ph_ib - ph_q - 90)
let e3 = abs(ph_qb - ph_ib - 90)
let e4 = abs(360 - ph_qb - 90)
let quad_err_deg = max(max(e1, e2), max(e3, e4))

* duty cycle
let di  = 100*(tfi - tri)/tper
let dq  = 100*(tfq - trq)/tper
let dib = 100*(tfib - trib)/tper
let dqb = 100*(tfqb - trqb)/tper
let duty_min_pct = min(min(di, dq), min(dib, dqb))
let duty_max_pct = max(max(di, dq), max(dib, dqb))

* edges at the phase outputs
meas tran trfb when v(fbclk)=$&vh rise=1 td=$&t0
meas tran tffb when v(fbclk)=$&vh fall=1 td=$&trfb
meas tran rise_i trig v(oi) val=$&v20 rise=1 td=$&tfi targ v(oi) val=$&v80 rise=1 td=$&tfi
meas tran fall_i trig v(oi) val=$&v80 fall=1 td=$&tri targ v(oi) val=$&v20 fall=1 td=$&tri
meas tran rise_q trig v(oq) val=$&v20 rise=1 td=$&tfq targ v(oq) val=$&v80 rise=1 td=$&tfq
meas tran fall_q trig v(oq) val=$&v80 fall=1 td=$&trq targ v(oq) val=$&v20 fall=1 td=$&trq
meas tran rise_fb trig v(fbclk) val=$&v20 rise=1 td=$&tffb targ v(fbclk) val=$&v80 rise=1 td=$&tffb
meas tran fall_fb trig v(fbclk) val=$&v80 fall=1 td=$&trfb targ v(fbclk) val=$&v20 fall=1 td=$&trfb
meas tran rise_ib trig v(oib) val=$&v20 rise=1 td=$&tfib targ v(oib) val=$&v80 rise=1 td=$&tfib
meas tran fall_ib trig v(oib) val=$&v80 fall=1 td=$&trib targ v(oib) val=$&v20 fall=1 td=$&trib
meas tran rise_qb trig v(oqb) val=$&v20 rise=1 td=$&tfqb targ v(oqb) val=$&v80 rise=1 td=$&tfqb
meas tran fall_qb trig v(oqb) val=$&v80 fall=1 td=$&trqb targ v(oqb) val=$&v20 fall=1 td=$&trqb
let edge_i   = max(max(rise_i, fall_i), max(rise_q, fall_q))
let edge_ib  = max(max(rise_ib, fall_ib), max(rise_qb, fall_qb))
let edge_max_ps = 1e12*max(edge_i, edge_ib)
let edge_fb_ps  = 1e12*max(rise_fb, fall_fb)

* div16 behind the feed buffer
meas tran tfb1 when v(fbout)=$&vh rise=1 td=4n
meas tran tfb2 when v(fbout)=$&vh rise=2 td=4n
let div16_ratio = (tfb2 - tfb1)/tper

* power over the eight cycles
meas tran idiv avg i(vdiv) from=$&tri to=$&tri9
meas tran ipi  avg i(vpi)  from=$&tri to=$&tri9
meas tran ipq  avg i(vpq)  from=$&tri to=$&tri9
meas tran ipib avg i(vpib) from=$&tri to=$&tri9
meas tran ipqb avg i(vpqb) from=$&tri to=$&tri9
meas tran ifb  avg i(vfb)  from=$&tri to=$&tri9
meas tran ifbd avg i(vfbd) from=$&tri to=$&tri9
let p_div2_mw   = -1000*vsup*idiv
let p_phbuf_mw  = -1000*vsup*max(max(ipi, ipq), max(ipib, ipqb))
let p_fbbuf_mw  = -1000*vsup*ifb
let p_dummy_mw  = -1000*vsup*ifbd

* input swing at the tank nodes
let vlin = v(lp) - v(ln)
meas tran vin_pk max vlin from=$&tri to=$&tri9
let vin_mv = 1000*vin_pk

echo "fout_ghz = $&fout_ghz"
echo "ferr_ppm = $&ferr_ppm"
echo "quad_err_deg = $&quad_err_deg"
echo "phase_q_deg = $&ph_q"
echo "phase_ib_deg = $&ph_ib"
echo "phase_qb_deg = $&ph_qb"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "edge_max_ps = $&edge_max_ps"
echo "edge_fb_ps = $&edge_fb_ps"
echo "p_div2_mw = $&p_div2_mw"
echo "p_phbuf_mw = $&p_phbuf_mw"
echo "p_fbbuf_mw = $&p_fbbuf_mw"
echo "p_dummy_mw = $&p_dummy_mw"
echo "vin_mv = $&vin_mv"
echo "div16_ratio = $&div16_ratio"

* least input amplitude that divides, stepping down
* Each step runs in a new plot, so its state is kept in shell variables.
let fhz = fin_ghz*1e9
set fhz = "$&fhz"
set amp_min = 0
set dividing = 1
if do_sweep > 0.5
  foreach a 0.20 0.12 0.08 0.05 0.035 0.025 0.018 0.012 0.008
    if $dividing > 0.5
      alter @vinp[sin] = [ 0 $a $fhz 0 0 0 ]
      alter @vinn[sin] = [ 0 $a $fhz 0 0 180 ]
      tran 5p 15n
      let vd = v(ip) - v(in)
      let vl = v(lp) - v(ln)
      let ta = 0
      let tb = 0
      let vdpp = 0
      meas tran ta when vd=0 rise=1 td=5n
      meas tran tb when vd=0 rise=17 td=5n
      meas tran vdpp pp vd from=5n to=15n
      meas tran vlpk max vl from=5n to=15n
      set dividing = 0
      if tb > ta
        let ratio = 32/((tb - ta)*$fhz)
        if abs(ratio - 1) < 2e-4
          if vdpp > 0.4
            set dividing = 1
            let vlmv = 1000*vlpk
            set amp_min = "$&vlmv"
          end
        end
      end
    end
  end
  echo "amp_min_mv = $amp_min"
end
.endc
.end
