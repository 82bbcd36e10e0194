ducq4_quad quadrature, duty and edges from a clean 4.0 GHz clock

* ==============================================================================
* quad.sp        divider group alone, from a clean clock
* ==============================================================================

.include ../cells/ducq4_div2.spice
.include ../cells/ducq4_phbuf.spice
.include ../cells/ducq4_fbbuf.spice
.include ../cells/ducq4_quad.spice

.param fin=4e9 amp=0.3 rsrc=100

* supply and stand-in bias
vdd     vdd      0         {vdd}
ibdiv   vdd      vbn_div   50u
xmbdiv  vbn_div  vbn_div   0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.5
ibbuf   vdd      vbn_buf   50u
xmbbuf  vbn_buf  vbn_buf   0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.5

* tank-like clock about ground through a source impedance
vinp    sp       0         sin(0 {amp} {fin} 0 0 0)
vinn    sn       0         sin(0 {amp} {fin} 0 0 180)
rsp     sp       lp        {rsrc}
rsn     sn       ln        {rsrc}
ediff   vd       0         lp  ln  1

* divider group, phases into the lane load, feed outputs into one div16 stage
xquad   vdd      0         lp       ln       vbn_div  vbn_buf  clk_i  clk_q  clk_ib  clk_qb
+       fbclk    dummyclk  ducq4_quad
cli     clk_i    0         100f
clq     clk_q    0         100f
clib    clk_ib   0         100f
clqb    clk_qb   0         100f
clfb    fbclk    0         8f
cldm    dummyclk 0         8f

* The divider is symmetric in simulation, so a start state is set.
.ic v(xquad.ip)=1.7 v(xquad.in)=1.3
.options method=trap

.control
set num_threads=1

* phases over the last periods
* The slicers and the clock bias settle within 12 ns at slow. Only the last
* 4 ns are kept, and the post-processor reads the last five whole periods
* before 15.5 ns.
tran 4.5p 16n 12n 4.5p
wrdata phases.txt v(vdd) v(vd) v(clk_i) v(clk_q) v(clk_ib) v(clk_qb) v(fbclk) v(dummyclk)
.endc
.end
