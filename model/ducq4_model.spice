ducq4 behavioural loop, @title@

* ==============================================================================
* ducq4_model.spice        behavioural loop deck, filled for each run
* ==============================================================================
* Fields in at-signs are filled by model/loopmodel.py from the fit and the case.

.include "@header@"
.include "@netlist@"

.param supply   = @vdd@
.param fref     = @reference@
.param ratio    = @ratio@
.param theta0   = @theta0@
.param icp_up   = @icp_up@
.param icp_down = @icp_down@
.param charge   = @net_charge@
.param leakage  = @leakage@
.param load     = @load@
.param vmid     = @vmid@
.param rmid     = @vmid_resistance@
.param rhold    = @hold_resistance@

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

* selected band, in GHz
* Each band's curve is weighted by how well the four band bits match its code,
* so a bit in transition blends two neighbouring curves instead of jumping.
bfreq    fosc      0         v = @bands@

* divided phase, in cycles
nosc     fosc      divided   ducq4_osc_model
.model ducq4_osc_model ducq4_osc ratio={ratio}

* clocks for the logic
* Both are halved phases shaped into square-ish waves, so clk_logic runs at
* half the reference and clk_fbh at half the divided clock.
bclklog  clk_logic_a  0  v = 0.5 + 0.5 * tanh(8 * sin(3.141592653589793 * {fref} * time))
bclkfbh  clk_fbh_a    0  v = 0.5 + 0.5 * tanh(8 * sin(3.141592653589793 * v(divided)))

* ------------------------------------------------------------------------------
* Detector and pump, averaged
* ------------------------------------------------------------------------------

* frequency error, reference minus divided, in MHz
bslip    slip      0         v = ({fref} - 1e9 * v(fosc) / {ratio}) * 1e-6

* phase error, in reference cycles
* Held at theta0 while en is low. The slip rate is gated off beyond one cycle
* either way, so slipped cycles are forgotten as in a tristate detector.
ctheta   theta     0         1n
btheta   0         theta     i = 1e-9 * (v(en) * 1e6 * (max(v(slip), 0) * 0.5 * (1 - tanh(50 * (v(theta) - 1)))
+                                                      + min(v(slip), 0) * 0.5 * (1 + tanh(50 * (v(theta) + 1))))
+                                        + (1 - v(en)) * 1e9 * ({theta0} - v(theta)))

* pump current, in uA
bpumpavg pump      0         v = 1e6 * (v(en) * ((v(theta) > 0 ? {icp_up} : {icp_down}) * v(theta)
+                                                + {charge} * {fref}) + {leakage})

* output compliance
* The averaged current fades out within 0.1 V of either rail, as the pump's
* transistors do. Without it a railed loop charges C1 to tens of volts and
* takes microseconds to come back once it can relock.
bpump    0         cpout     i = 1e-6 * (max(v(pump), 0) * 0.5 * (1 + tanh(({supply} - 0.1 - v(cpout)) / 0.03))
+                                        + min(v(pump), 0) * 0.5 * (1 + tanh((v(cpout) - 0.1) / 0.03)))

* ------------------------------------------------------------------------------
* Filter and hold
* ------------------------------------------------------------------------------

xlf      cpout     vctrl     0         ducq4_lf
cload    vctrl     0         {load}

vbias    vmid_src  0         {vmid}
rmid     vmid_src  vmid      {rmid}
bhold    cpout     vmid      i = v(hold) * (v(cpout) - v(vmid)) / {rhold}

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

@controls@

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options method=trap

* The run starts from these values with uic, because the divided phase has no
* DC path and an operating point would be singular.
.ic @initial@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @step@ @stop@ 0 @step@ uic
wrdata @output@ v(vctrl) v(cpout) v(theta) v(fosc) v(hold) v(en) v(band0) v(band1) v(band2) v(band3) v(lock) v(lol)
.endc

.end
