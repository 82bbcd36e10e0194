ducq4 power by block

* ==============================================================================
* power.sp        supply current of each block, loop held
* ==============================================================================

.include ../cells/ducq4_refbuf.spice
.include ../cells/ducq4_pfd.spice
.include ../cells/ducq4_cp.spice
.include ../cells/ducq4_lf.spice
.include ../cells/ducq4_hold.spice
.include ../cells/ducq4_bias.spice
.include ../cells/ducq4_vco.spice
.include ../cells/ducq4_coil.spice
.include ../cells/ducq4_div2.spice
.include ../cells/ducq4_phbuf.spice
.include ../cells/ducq4_fbbuf.spice
.include ../cells/ducq4_quad.spice
.include ../cells/ducq4_div16.spice
.include ../cells/ducq4_tspc2.spice

* supplies
* The blocks of the core, wired as in ducq4_core, each on its own source.
vdd_refbuf vdd_refbuf 0 {vdd}
vdd_pfd    vdd_pfd    0 {vdd}
vdd_cp     vdd_cp     0 {vdd}
vdd_hold   vdd_hold   0 {vdd}
vdd_bias   vdd_bias   0 {vdd}
vdd_vco    vdd_vco    0 {vdd}
vdd_quad   vdd_quad   0 {vdd}
vdd_div16  vdd_div16  0 {vdd}
vdd_tspc2  vdd_tspc2  0 {vdd}

* controls
* Loop held at vmid with the detector in reset, the state of the band
* search. Band 0111 sits nearest 4.0 GHz at vmid at tt.
vhold   hold   0  {vdd}
ven     en     0  0
vb0     band0  0  {vdd}
vb1     band1  0  {vdd}
vb2     band2  0  {vdd}
vb3     band3  0  0

* reference
* Off-chip source: 50 Ohm, 200 ps edges and a pad's capacitance
vref    refsrc 0  pulse(0 {vdd} 1n 200p 200p 3.8n 8n)
rref    refsrc ref_clk 50
cpad    ref_clk 0  1p

* core
xrefbuf vdd_refbuf 0 ref_clk ref                           ducq4_refbuf
xpfd    vdd_pfd    0 ref fb en up upb dn dnb               ducq4_pfd
xcp     vdd_cp     0 up upb dn dnb cpout icp               ducq4_cp
xlf     cpout vctrl 0                                      ducq4_lf
xhold   vdd_hold   0 hold cpout vmid                       ducq4_hold
xbias   vdd_bias   0 vbp_vco vbn_div vbn_buf vvar vmid icp ducq4_bias
xvco    vdd_vco    0 vctrl vvar band0 band1 band2 band3 lp ln vbp_vco 0  ducq4_vco
xcoil   lp ln 0                                            ducq4_coil
xquad   vdd_quad   0 lp ln vbn_div vbn_buf clk_i clk_q clk_ib clk_qb
+       fbclk dummyclk                                     ducq4_quad
xdiv16  vdd_div16  0 fbclk fb                              ducq4_div16
xdiv16d vdd_div16  0 dummyclk dummyout                     ducq4_div16
xlogic  vdd_tspc2  0 ref clk_logic                         ducq4_tspc2
xfbhalf vdd_tspc2  0 fb clk_fbh                            ducq4_tspc2

* lane loads
cload_i  clk_i  0 100f
cload_q  clk_q  0 100f
cload_ib clk_ib 0 100f
cload_qb clk_qb 0 100f

* The kick starts the tank from the same small differential state in each run.
.ic v(lp)=0.05 v(ln)=-0.05 v(cpout)={vdd/2} v(vctrl)={vdd/2} v(xlf.zero)={vdd/2}

.control
set num_threads=1
tran 4.5p 60n 0 4.5p

* averages over four reference cycles after the start-up
let supply = @vdd_vco[dc]
meas tran i_refbuf avg i(vdd_refbuf) from=28n to=60n
meas tran i_pfd avg i(vdd_pfd) from=28n to=60n
meas tran i_cp avg i(vdd_cp) from=28n to=60n
meas tran i_hold avg i(vdd_hold) from=28n to=60n
meas tran i_bias avg i(vdd_bias) from=28n to=60n
meas tran i_vco avg i(vdd_vco) from=28n to=60n
meas tran i_quad avg i(vdd_quad) from=28n to=60n
meas tran i_div16 avg i(vdd_div16) from=28n to=60n
meas tran i_tspc2 avg i(vdd_tspc2) from=28n to=60n

let power_refbuf_mw = -i_refbuf * supply * 1e3
let power_pfd_mw = -i_pfd * supply * 1e3
let power_cp_mw = -i_cp * supply * 1e3
let power_hold_mw = -i_hold * supply * 1e3
let power_bias_mw = -i_bias * supply * 1e3
let power_vco_mw = -i_vco * supply * 1e3
let power_quad_mw = -i_quad * supply * 1e3
let power_div16_mw = -i_div16 * supply * 1e3
let power_tspc2_mw = -i_tspc2 * supply * 1e3
echo "power_refbuf_mw = $&power_refbuf_mw"
echo "power_pfd_mw = $&power_pfd_mw"
echo "power_cp_mw = $&power_cp_mw"
echo "power_hold_mw = $&power_hold_mw"
echo "power_bias_mw = $&power_bias_mw"
echo "power_vco_mw = $&power_vco_mw"
echo "power_quad_mw = $&power_quad_mw"
echo "power_div16_mw = $&power_div16_mw"
echo "power_tspc2_mw = $&power_tspc2_mw"
let power_total_mw = power_refbuf_mw + power_pfd_mw + power_cp_mw + power_hold_mw + power_bias_mw + power_vco_mw + power_quad_mw + power_div16_mw + power_tspc2_mw
echo "power_total_mw = $&power_total_mw"

let half = supply / 2
meas tran f_start when v(clk_i)=$&half rise=1  td=40n
meas tran f_stop  when v(clk_i)=$&half rise=33 td=40n
let f_osc_ghz = 2 * 32 / (f_stop - f_start) / 1e9
echo "f_osc_ghz = $&f_osc_ghz"
.endc
.end
