ducq4_cp steering currents and pfd drive

* ==============================================================================
* cp.sp        charge pump currents and detector drive
* ==============================================================================

.include ../cells/ducq4_pfd.spice
.include ../cells/ducq4_cp.spice
.include ../cells/ducq4_lf.spice
.include ../cells/ducq4_bias.spice

.options method=trap

* ==============================================================================
* Static currents
* ==============================================================================

vdds    vdds    0       {vdd}
xbiass  vdds    0       vbps    vbndivs vbnbufs vvars   vmids   icps    ducq4_bias
vcps    cps     0       0.85

* switch states, set from .control
vups    ups     0       0
vupbs   upbs    0       {vdd}
vdns    dns     0       0
vdnbs   dnbs    0       {vdd}

xcps    vdds    0       ups     upbs    dns     dnbs    cps     icps    ducq4_cp

* ==============================================================================
* Detector driving the pump
* ==============================================================================

* supplies, clocks and enable
* Hold the detectors in reset through the operating point, which otherwise can settle
* on the metastable reset state.
vddp    vddp    0       {vdd}
vddc    vddc    0       {vdd}
vddr    vddr    0       {vdd}
ven     en      0       pwl(0 0 1n 0 1.1n {vdd})
vref    refsrc  0       pulse(0 {vdd} 2n   100p 100p 3.9n 8n)
vfb     fbsrc   0       pulse(0 {vdd} 2.1n 100p 100p 3.9n 8n)
vfbz    fbzsrc  0       pulse(0 {vdd} 2n   100p 100p 3.9n 8n)
rref    refsrc  ref     200
rfb     fbsrc   fb      200
rrefz   refsrc  refz    200
rfbz    fbzsrc  fbz     200

* loop copy, ref leads by 100 ps
xbias   vdds    0       vbp     vbndiv  vbnbuf  vvar    vmid    icp     ducq4_bias
xpfd    vddp    0       ref     fb      en      up      upb     dn      dnb     ducq4_pfd
xcp     vddc    0       up      upb     dn      dnb     cpout   icp     ducq4_cp
vsense  cpout   filter  0
xlf     filter  vctrl   0       ducq4_lf
cvco    vctrl   0       1.2p

* reset copy, no phase error
xbiasz  vdds    0       vbpz    vbndivz vbnbufz vvarz   vmidz   icpz    ducq4_bias
xpfdz   vddr    0       refz    fbz     en      upz     upbz    dnz     dnbz    ducq4_pfd
xcpz    vddr    0       upz     upbz    dnz     dnbz    cpoutz  icpz    ducq4_cp
vsensez cpoutz  filterz 0
xlfz    filterz vctrlz  0       ducq4_lf
cvcoz   vctrlz  0       1.2p

* Start both filters at mid-rail through 1 GOhm, which defines the tristate output at
* DC and moves under 0.01 fC a cycle. cvco is the oscillator's capacitance on vctrl at
* vmid, which bench pfdcp measures at 1.13 to 1.27 pF over the corners.
vstart  start   0       {vdd/2}
rstart  filter  start   1g
rstartz filterz start   1g

.control
set num_threads=1

* supply for the switch drive
op
let supply = v(vdds)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"

* Unpower the transient copies during the sweeps. Their tristate outputs send every
* sweep point into gmin stepping and make the sweeps ten times slower.
alter vddp dc = 0
alter vddc dc = 0
alter vddr dc = 0

* up on
alter vups  dc = $supply
alter vupbs dc = 0
alter vdns  dc = 0
alter vdnbs dc = $supply
dc vcps 0.4 1.3 0.05
let iup = 1e6 * i(vcps)

* down on
alter vups  dc = 0
alter vupbs dc = $supply
alter vdns  dc = $supply
alter vdnbs dc = 0
dc vcps 0.4 1.3 0.05
let idn = -1e6 * i(vcps)

* both on
alter vups  dc = $supply
alter vupbs dc = 0
dc vcps 0.4 1.3 0.05
let ileak = 1e9 * i(vcps)

* static figures at 0.4, 0.85 and 1.3 V
let iup = dc1.iup
let idn = dc2.idn
let i_up_ua_0v40 = iup[0]
let i_up_ua_0v85 = iup[9]
let i_up_ua_1v30 = iup[18]
let i_dn_ua_0v40 = idn[0]
let i_dn_ua_0v85 = idn[9]
let i_dn_ua_1v30 = idn[18]
let mismatch = 200 * (iup - idn) / (iup + idn)
let cp_mismatch_pct = vecmax(abs(mismatch))
let i_leak_na = vecmax(abs(ileak))
echo "i_up_ua_0v40 = $&i_up_ua_0v40"
echo "i_up_ua_0v85 = $&i_up_ua_0v85"
echo "i_up_ua_1v30 = $&i_up_ua_1v30"
echo "i_dn_ua_0v40 = $&i_dn_ua_0v40"
echo "i_dn_ua_0v85 = $&i_dn_ua_0v85"
echo "i_dn_ua_1v30 = $&i_dn_ua_1v30"
echo "cp_mismatch_pct = $&cp_mismatch_pct"
echo "i_leak_na = $&i_leak_na"

* detector and pump transient
alter vddp dc = $supply
alter vddc dc = $supply
alter vddr dc = $supply
alter vups  dc = 0
alter vupbs dc = $supply
alter vdns  dc = 0
alter vdnbs dc = $supply
tran 1p 70n 0 10p

* charge over six cycles, edges clear of the window ends
meas tran charge integ i(vsense) from=22n to=70n
meas tran charge_zero integ i(vsensez) from=22n to=70n
let q_cycle_fc = charge * 1e15 / 6
let q_zero_fc = charge_zero * 1e15 / 6

* Average the pulse widths of all four outputs. Each driver has one slow edge, which
* lengthens one phase of a pair by what it takes from the other.
meas tran width_up  trig v(upz)  val=$half rise=5 targ v(upz)  val=$half fall=5
meas tran width_upb trig v(upbz) val=$half fall=5 targ v(upbz) val=$half rise=5
meas tran width_dn  trig v(dnz)  val=$half rise=5 targ v(dnz)  val=$half fall=5
meas tran width_dnb trig v(dnbz) val=$half fall=5 targ v(dnbz) val=$half rise=5
let pfd_reset_ps = (width_up + width_upb + width_dn + width_dnb) * 0.25e12

* power over the same cycles
meas tran current_cp  avg i(vddc) from=22n to=70n
meas tran current_pfd avg i(vddp) from=22n to=70n
let cp_power_mw = -current_cp * $supply * 1e3
let pfd_power_mw = -current_pfd * $supply * 1e3

echo "q_cycle_fc = $&q_cycle_fc"
echo "q_zero_fc = $&q_zero_fc"
echo "pfd_reset_ps = $&pfd_reset_ps"
echo "cp_power_mw = $&cp_power_mw"
echo "pfd_power_mw = $&pfd_power_mw"
.endc
.end
