============================
ducq4 design review
============================

The plan was reviewed before design work by reading it against the specification and working concrete
cases by hand. A second reading of the plan added three cases, and a review of the first landing added
entries 14 to 24. Entry 25 came from new cases of the logic bench, and entries 26 and 27 from the
block benches at the crossings of the specification's ranges. Entries 28 to 39 come from a review
of the second release, entry 40 from its short transistor runs, and entries 41 to 49 from a fourth
reading of the third release's quadrature path, and entries 50 to 53 from a review of the
oscillator's bias filters. The table below keeps each fault with
its failing case, its severity, the fix taken into the plan and the test or run that covers it. Where
the part that carries the fix is not built yet, the entry says so and the case stands in
signoff/pending.

Findings of the first review
============================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A pfet_01v8 varactor with its gate on the tank and its well on vctrl passes from depletion into
       inversion inside 0.4 to 1.3 V, so the gain changes sign near vmid and the loop runs to a rail.
     - serious
     - Varactor gates coupled from the tank through cap_mim_m3_1 and biased at vvar through
       res_high_po, wells on vctrl. The sign of the gain sets the pump's polarity.
     - osc bench, row band_monotonic at every corner
   * - 2
     - A constant-gm pump current makes Icp R1 go as 1/(mu R), so the loop gain moves by about 2.3
       between slow and fast and both loop rows fail.
     - serious
     - Icp = vmid / Rref, with Rref the same res_high_po as R1, so Icp R1 follows vdd alone.
     - pump current and R1 of the same res_high_po (bench bias, bench cp); bench model, rows
       bandwidth and phase_margin at three reference frequencies and every corner
   * - 3
     - The oscillator hangs a capacitance on vctrl as large as C2, so a third pole sized against C3
       alone falls to about 10 MHz and the phase margin to about 46 degrees.
     - serious
     - The oscillator's load on vctrl is measured and counted in the third pole and in C1/C2.
     - filter sized from the measured gain and load; bench model measures the filter's impedance from
       cpout with the oscillator attached
   * - 4
     - With one count of 31.25 MHz against a 60 MHz band step, rounding picks a band 45 to 63 MHz
       off in up to 28% of power-ups, and cal_fail fires on good searches.
     - serious
     - Both edges of clk_fbh counted, trial counts reused, cal_fail only past half a step plus a
       count, and a reach of 70 MHz each way at every corner.
     - osc bench, row band_reach; logic bench cases at band midpoints and at both reference ends
   * - 5
     - A lock detector that judges single windows with a dead band keeps lock high on a loop railed
       10 MHz short that slips a cycle every 3 us.
     - serious
     - Lock and lol judged on the running total of count errors since closing.
     - logic bench case of a loop railed 10 MHz short
   * - 6
     - The lock budget counted five windows where the sequence needs six, so the flag rose at 20.4
       to 24.6 us.
     - moderate
     - Four windows with reused counts and two 128-cycle lock windows, about 16 us.
     - bench model, row lock_time at three reference frequencies
   * - 7
     - A model detector on the unwrapped divided phase keeps the cycles slipped during the open
       search and unwinds them for 6 to 13 us.
     - serious
     - The model detector's phase error is its own state, held while en is low and clamped to one
       cycle either way.
     - bench model, lock runs from offsets of 0 and 0.9 cycle either way
   * - 8
     - When the reference stops, clk_logic stops with it and lock stays high.
     - moderate
     - A watchdog in the clk_fbh domain raises lol and forces lock low.
     - logic bench case that stops the reference for 1 us
   * - 9
     - A self-clearing recalibrate bit written at 100 MHz is missed by clk_logic in about 36% of
       writes.
     - moderate
     - The write toggles a flag that crosses through two flops and an edge detector.
     - logic bench writes at 100 MHz at both reference ends
   * - 10
     - The CI run and the loop bench's transistor settling run exceed the run limit.
     - serious
     - The loop bench fits only what it needs, its CPU time is measured first, and a corner whose
       full run passes 20 minutes uses the split run.
     - loop bench prints its CPU time; README records each bench's time and CI's wall time

Cases of the second reading
===========================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - When every trial bit is rejected, the search ends on band 0000 without ever counting it, so the
       choice and cal_fail use a stale count. At slow with a 128.125 MHz reference and a 4.10 GHz
       target, band 0001 then wins 80 MHz from target where 0000 was 20 MHz away.
     - serious
     - When all four bits are rejected, 0000 is counted in a fifth window before the choice and
       cal_fail. The lock flag then rises at about 18.2 us.
     - logic bench case with every trial bit rejected; the planted fault logic_fifth_window, which
       drops the fifth window, is caught by it; the loop bench's own choice of band follows the rule,
       tested in tests/test_loop.py
   * - 12
     - After a reference pause or slipped cycles, the running total kept since closing stays far from
       zero, so lock never returns and lol never clears once the loop has relocked.
     - serious
     - After lol rises the total restarts at each window boundary until a window is within one count,
       lock is requalified over abutting windows, and lol clears when lock rises.
     - logic bench cases that stop the reference for 1 us and that let a frozen band drift until it
       slips
   * - 13
     - A band chosen at one temperature and supply drifts when they change. The residual of 46 MHz,
       about 20 MHz for temperature and about 14 MHz for the supply through vvar need about 80 MHz
       of reach, more than the 70 MHz held, and no bench measures the drift.
     - serious
     - The oscillator bench measures each band's shift over -40 to 125 C and 1.71 to 1.89 V at fixed
       process, and reach must exceed 46 MHz plus that shift.
     - bench bandhold, row band_hold at every corner (entries 20 to 22 refine the case); the varactor
       gate biases are fed with constant-gm current so that they follow the varactors' C-V step, and
       bench drift at tt now measures a largest shift of 45.6 MHz against 84.8 MHz before

Review of the first landing
===========================

The first landing was reviewed by reading its netlists, benches, notes and datasheet, by a whole CI run
on a clean clone and by a hand calculation of the linear loop from the measured band tables. A further
reading of the changed plan added entries 20 to 24.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The oscillator gain runs from about 250 to 690 MHz/V over the control window, and the bandwidth
       follows it. The model bench gave 2.33 to 2.50 MHz at slow and 58.1 to 58.9 degrees at fast at
       the lock points, inside the rows but outside the design's 2.4 to 4.2 MHz and 60 degrees.
     - serious
     - Pump current raised 1.29 times through a shorter Rref (294 uA at tt) and C1 grown to 28 plates
       (51 pF), so the zero sits near 0.58 MHz. The model then gave 3.00 to 3.65 MHz and 63.0 to
       65.8 degrees over the corners and reference frequencies. Entry 18 later cut C1 to 33 pF, which
       leaves 56.1 to 57.4 degrees at fast, inside the row's 55 degrees (datasheet section 4).
     - bench model, rows bandwidth and phase_margin at three reference frequencies and every corner
   * - 15
     - Bench osc biased the oscillator from ideal stand-ins and loaded each feed buffer with 10 fF, so
       the core's band at vmid sat about 30 MHz below the bench's table.
     - moderate
     - Bench osc takes every bias from ducq4_bias and loads each feed buffer with a ducq4_div16, as in
       the core. Bench model fits its bands from the same deck. The two changes moved the table by
       about 0.01 MHz. The rest was traced to vctrl's source impedance: in the core the tank's second
       harmonic rides on vctrl behind R3 and the varactors average it about 27 MHz lower. Bench osc
       keeps a stiff source, and the offset is stated with its coverage rows (note
       osc_control_ripple).
     - bench osc, bench model; probe runs of bench osc's deck with and without R3 and C3
   * - 16
     - Bench cp loads the pump with the planned 20 kOhm and 15 pF, not the filter as built.
     - moderate
     - The model's net charge is measured with the detector and pump driving ducq4_lf as built. Bench
       cp loads the pump with ducq4_lf and 1.2 pF for the oscillator on vctrl, with its reference
       from ducq4_bias, and bench pfdcp drives the filter as built with the oscillator's measured
       capacitance.
     - bench model (net_charge_fc); bench cp (q_zero_fc); bench pfdcp, row spur at every corner
   * - 17
     - The loop settles 14 to 28 ps early from the pump's net charge at zero phase error, and its offset
       alternates by about 1 ps a cycle, a spur at half the reference that no row sees.
     - moderate
     - The upb driver conducted longer than the dn driver and now mirrors it (net charge 0.34, -0.30
       and 0.28 fC at tt, slow and fast in bench model). Each tspc2 takes its clock through an
       inverter pair of its own, and the divide-by-16's output stage was doubled so that fb's edges
       come near ref's (notes pump_up_drive_skew, tspc2_alternate_load, pfdcp_input_edge_offset).
       Bench pfdcp gives a static phase error of 3.7, 4.6 and 2.6 ps and a half-reference spur
       under -100 dBc.
     - bench pfdcp (static_phase, spur, own row half_reference_spur); bench loop, static_offset_ps
   * - 18
     - At slow the mean offset still creeps near cycle 110, and lock held by 0.46 ps of the 2 ps drift
       criterion.
     - moderate
     - Traced to the loop's slowest closed-loop pole, just above the filter zero, whose tail after the
       300 ps step decayed with about 28 reference cycles; no slow node drives it. C1 cut from 28 to
       18 plates (zero at 0.9 MHz). The phase margin at fast falls to 56.6 degrees, under the 60
       degrees of entry 14 and inside the row's 55 (note loop_zero_tail).
     - bench loop, drift_ps at every corner; bench model, row phase_margin; bench bandhold at fast
   * - 19
     - Bench hold at slow settled in 834 ns against a planned 1.0 us wait, so the search started on a
       barely settled control node.
     - moderate
     - The wait is 1.3 times the settling of cpout to 4 mV of vmid at slow with the filter as built.
     - bench hold (settle_4mv_lo_ns, settle_4mv_hi_ns); bench model, row lock_time
   * - 20
     - The band hold counted reach to the window's ends, where the gain falls to about 160 MHz/V and the
       loop as built crosses over near 1.1 MHz with about 51 degrees.
     - serious
     - Reach for the band hold is counted only where the linear loop, with the pump current and the
       filter's impedance measured at each condition, keeps 2 to 5 MHz and 55 degrees. The loop
       figures at the two held extremes are printed.
     - bench bandhold, row band_hold at every corner
   * - 21
     - Calibration holds vctrl at vdd/2, so a die calibrated at 1.89 V starts 90 mV higher than a
       bench at 1.71 V assumes.
     - serious
     - The band hold is computed over all pairs of the nine conditions, each band chosen at its own
       condition's vmid.
     - bench bandhold, row band_hold
   * - 22
     - At slow one count at 128.125 MHz and half the largest in-range band step reach about 49 MHz of
       residual against the 46 MHz assumed.
     - moderate
     - The residual is taken at each corner from the bench's own band table.
     - bench bandhold (residual_mhz)
   * - 23
     - Only the leaves were to be drawn, so DRC, LVS and extraction would never see the group as placed.
     - serious
     - The group ducq4_quad is the drawn cell (layout/ducq4_quad.tcl places and wires the leaves), with
       its own analog configuration; the leaves are listed as schematics only, and every bench
       simulates the group's extraction.
     - signoff/ducq4_quad.toml (drc, lvs, pex, row quadrature_drawn) and fault
       layout_ib_uncrossed; bench divider
   * - 24
     - The settle wait was scaled from a hold time measured with the planned filter.
     - minor
     - The wait is set from bench hold at slow with the filter as built and recomputed when the filter
       changes (160 clk_logic cycles with the first 51 pF C1, 220 since entry 39).
     - bench hold; bench model, row lock_time
   * - 25
     - A loop railed 10 MHz short slips about 0.65 count a window. After each lol the restarted total
       stays within one count for two windows in most clock phases, so lock rose again four times in
       30 us, for up to 4.1 us each, before lol returned.
     - moderate
     - Lock needs four good windows when it requalifies after a lol or a clk_logic pause, and two after
       the loop first closes, so the lock time from reset does not move. Any steady slip of half a
       count a window (7.8 MHz) or more then keeps lol high. Slips under a quarter count a window can
       still requalify, as with any fixed number of windows (note logic_lock_flicker).
     - bench logic, cases railed_short and reference_stopped
   * - 26
     - At ss, -40 C and 1.71 V the bias block settled 588 ns after the supply ramp, against the 500 ns
       taken as its bound, because the compensation cap held the reference amplifier's output at vdd
       and its 3 uA tail slewed it down for about 450 ns.
     - moderate
     - A three-device start-up branch pulls the amplifier's output down until the reference rises.
       The operating point is unchanged within 0.04% (note crossing_bias_settle).
     - bench bias at tt, slow, fast and the four crossings (doc/crossings.md)
   * - 27
     - The extracted divider latches free-run at about half the schematic's rate, so at ss and 1.71 V
       below 125 C the group does not divide a 4.0 GHz tank, and at ss, 125 C with low res and cap
       the bias's 80 uA puts it in a wrong mode.
     - serious
     - Tails raised from 24 to 36 times the 50 uA reference and triode loads widened from 5 to 8.8 um,
       so the extracted latches free-run at 2.07, 1.90 and 2.34 GHz at tt, slow and fast (note
       div2_extracted_rate). The group then divides at every crossing, and no slow mismatch sample
       runs in a wrong mode. At ss, -40 C and 1.71 V the phase buffers on the bias's 34 uA do not
       toggle, which stays in signoff/pending (note div2_slow_cold_phase_buffers).
     - group bench at the crossings (doc/crossings.md); bench divider, 30 samples at every corner

Review of the second release
============================

The second release was read again against its own whole CI run, netlists, benches, notes and
pending list, with a hand calculation of the linear loop from the filter as built, a logic bench
written apart from the project's, and one reviewer with no part in the plan working the cases by
hand. Entries 29, 30 and 36 were taken up by the rebuild of the quadrature path, and entry 32 is
left to the drawn oscillator; what is still unmet stands in signoff/pending. Entry 40 was found by
the short transistor runs of this release and is repaired by the model's pump gain.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 28
     - CI took 6,130 s, 18 minutes short of the point past which nothing lands. The three whole
       transistor loops cost 44 to 47 CPU minutes each, bench bandhold 22 to 37 a corner, and the
       model fault reran the noise budget with bench model.
     - serious
     - Bench loop makes the specification's two runs and the whole transistor loop became the make
       target loop-whole outside CI. The noise budget is bench noise, at tt alone. Bench model keeps
       its band table to what the search and the fit need, and bench bandhold finds each band's
       usable edges with fewer points.
     - README, CPU of every bench at every corner and CI's wall time
   * - 29
     - At ss, -40 C and 1.71 V the bias gives the phase buffers 34 uA instead of 50 uA, so they and
       the feed buffer do not toggle inside the specified range, and no row held the case.
     - serious
     - A fourth corner, slow_cold, judges the divider rows. The tails of the divider and the
       buffers mirror the pump reference, vmid / Rref, and the buffers' input stages have
       res_high_po loads like Rref, so their swing follows vmid and their loads' time constant
       holds at the cold corner; the feed buffer has a second stage and four times the slicer area.
       Every phase and feed output toggles at slow_cold in every sample; quadrature and duty_high
       are still missed there (note quad_mismatch_budget).
     - bench divider at slow_cold, rows quadrature, duty_low, duty_high and feed_misses
   * - 30
     - Quadrature missed by about 1 degree and duty_low by 0.02% after six resizings made without a
       budget; the spacing sigma on the extraction is 1.26 to 1.55 degrees against about 0.75
       needed.
     - serious
     - A mismatch budget per stage, with its power, made before the path was rebuilt and redrawn
       (note quad_mismatch_budget, bench budget). The rebuild took the cuts that cost no power and
       brought the spacing sigma to 1.05, 1.14 and 0.90 degrees at tt, slow and fast; quadrature
       still misses by one sample of 30 at tt and slow, and the budget shows no resizing of the
       topology that closes it inside the power row.
     - bench divider at four corners
   * - 31
     - CTRL bit 0 written alone during the search or in lock did nothing until a recalibration was
       also requested, while BAND read the searched band and STATUS kept cal_done.
     - moderate
     - A change of CTRL bit 0, or of BAND_OVR while it is set, restarts the sequence by itself on
       the fourth clk_logic edge after the write, once the word has read the same on two edges.
       BAND reads the band at the core, cal_done and cal_fail show only with a searched band in
       closed loop, and CTRL bit 1 reads busy until the selected band is in use (datasheet section
       7, note logic_override_without_restart).
     - bench logic, cases override_set_in_search, override_set_in_lock and
       override_cleared_in_lock, and a closed-loop band monitor in every case
   * - 32
     - The free-running oscillator reads -87 dBc/Hz at 1 MHz because the bias core's flicker
       reaches the varactor gates through vvar, about 0.9 of the 1.2 ps budget.
     - moderate
     - Filter the varactor bias and its taps, with the start-up wait checked against their settling.
       Later part of the work (the drawn oscillator).
     - bench noise, rows jitter and jitter_stretch
   * - 33
     - The lock transient in the datasheet came from an earlier release, with an offset that the
       loop no longer has.
     - minor
     - Redrawn from the whole transistor loop at tt, which names its run.
     - doc/plots/lock_tt.png and its generator
   * - 34
     - Started in lock with a 20 ps step, the loop's own correction carries only a few tenths of a
       femtocoulomb by cycles 9 and 10, less than the pump's charge at zero error and the
       oscillator's drift after its start, so a sign test there fails while the loop works.
     - serious
     - Steps of 100 ps either way, the net pump charge of cycles 2 to 5, and vctrl averaged over
       whole reference cycles.
     - bench loop, row transistor_correction
   * - 35
     - Agreement taken against the settling run compares the model with stand-ins fitted to the
       same curve, so a model gain 1.5 times too high still reads near 0%.
     - serious
     - Agreement from the two short transistor runs, the model started in the same band, control
       voltage and phase error, over cycles 1 to 10, with the oscillator's open-loop drift printed
       beside it.
     - bench loop, row agreement
   * - 36
     - A budget from the schematic's sensitivities passes a path whose extraction is 1.3 to 1.5
       times worse, and the cut needs 2.9 to 4.4 times the area or 1.7 to 2.1 times the current
       against 5.1 mW left under 36 mW.
     - serious
     - The sensitivity table is made on the extracted group with its nominal error and a power line
       per stage. Part of the extraction's excess is the kit's threshold mismatch on 2 um nfet
       fingers, 1.83 times the area law; the rebuild draws the edge-setting nfets in 4 um fingers.
     - bench divider; the budget note
   * - 37
     - The feed buffer has the phase buffers' current per load and nothing read fb at slow_cold,
       and own rows without a corner list would rerun bandhold at slow_cold as a copy of slow.
     - moderate
     - Bench divider counts the feed and dummy outputs' missed edges and prints their ratios in
       every sample at every corner. Own rows take the corner lists of the rows that they serve.
     - bench divider, row feed_misses; signoff/ducq4.toml
   * - 38
     - The split loop bench came to 23 to 27 CPU minutes a corner by the measured times, against a
       planned 12, and a correction loop in the buffers would add 60 to 95 ns to every divider
       sample.
     - moderate
     - Budgets taken from measured times with the cuts named, CI within 50 minutes aiming at 30,
       and the matched-halves buffer preferred.
     - README run times
   * - 39
     - The model took the loop gain at cpout and left out R3 against C3 and the oscillator's load on
       vctrl. Counted, the margin at fast was 53.6 to 54.6 degrees against the row's 55, while the
       model printed 56.1 to 57.4, and bench bandhold's usable gain range was overstated.
     - serious
     - Bench model, bench bandhold and the noise budget take the transimpedance from cpout to
       vctrl. The filter was re-centred with C1 at 28 plates (51 pF) and R3 at 0.9 kOhm, and the
       settle wait grew to 220 clk_logic cycles (note model_fast_margin_third_pole).
     - tests/test_linear.py against a third-order filter in closed form; bench model, rows
       phase_margin and bandwidth; bench bandhold, row band_hold
   * - 40
     - The model takes the pump current from DC operating points (235 uA at slow), while the detector
       and pump pulsing into the filter deliver 324 to 347 uA of charge per unit of phase error in the
       short transistor runs and 359 uA near zero error in bench pfdcp. The transistors correct
       faster than the model, so agreement reads 26.4% at slow, and with the charge slopes the linear
       loop would cross over at 5.1 to 5.7 MHz at slow, above the bandwidth row.
     - serious
     - Repaired: bench model, bench bandhold and bench noise take the pump gain from the net charge
       with fb 20 ps late and early, and Rref was lengthened 1.43 times to re-centre the loop on it.
       The slow end of the reference range crosses over at 4.38 MHz, above the plan's 4.2 MHz, because
       a lower pump current takes band_hold at fast towards the bandwidth row's 2 MHz floor (note
       loop_model_pump_charge).
     - bench loop, row agreement; bench model, rows bandwidth and phase_margin; bench bandhold

Reading of the third release's quadrature path
==============================================

The third release's rebuilt group was read against the budget note and bench divider's samples,
and the slicer's operating point was worked out at each corner from the kit's models (entries 41 to
44). A reading of the changed plan, in which inverter chains, the divider's clock coupling by .ac
and the kit's mismatch constants were computed, added entries 45 to 49, and the plan's quadrature
path was rewritten on them. The fourth release builds the fixes as follows, and no row or limit was
eased. The slicers run on nfet_01v8_lvt and pfet_01v8_lvt at 6/12 um, which cost 0.4 mW a buffer at
tt, and the rail-driven stages stay standard (41, 45, 46). The clock coupling is 144 fF and the
clock pairs 48 um in 8 um fingers (42, 48), and the duty means are held by the low-threshold
slicers and an 11 um driver nfet with no added stage (43, 49). The input pair stays at 4 um, because
twice its width did not repay its load on the divider, so entry 47's share of about 0.25 degree is
not reached at slow_cold. The whole transistor loop was run again at tt on the release's cells and
layout, and the README and the datasheet take their figures from one whole run of CI (44). Row
quadrature stands in signoff/pending at slow_cold alone, with the analysis of what closing it would
take in the budget note.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 41
     - At ss, -40 C and 1.71 V the kit's thresholds at the slicer's finger width are about 0.81 V for
       nfet_01v8 and 0.91 V for pfet_01v8, 1.72 V together against the supply, so the self-biased
       slicers run in weak inversion. An inverter of the slicer's size has 0.67 mS at its trip point
       there, against 3.74 mS at tt and 2.74 mS at slow. The buffer's share of a spacing is 2.09
       degrees against 0.60 at tt, the spacing sigma is 3.17 degrees, and 24 of 30 samples miss row
       quadrature, with a worst of 8.47 degrees. The third release took this for slower edges and
       judged the row out of reach by area and current.
     - serious
     - Trip-point slicers on low-threshold devices with their current limited, or a gain stage that
       does not need the two thresholds to sum below the supply, budgeted at tt and slow_cold before
       the redraw.
     - bench budget at slow_cold (``make budget``); bench divider, row quadrature at slow_cold
   * - 42
     - The divider's share of a spacing is 0.84 degree at tt, over its target, and is set by its clock
       pairs and triode loads. The clock pairs' offsets are divided by the clock's slope at their
       gates, and the tank, 0.72 V peak differential at tt and 0.46 V at slow_cold, reaches those
       gates through 72 fF with a gate-to-tank ratio of 0.51. Row quadrature is missed by one sample
       at tt (3.04 degrees) and one at slow (3.33 degrees).
     - serious
     - A larger coupling with a second means, larger clock pairs and loads or more tank swing at
       slow_cold. The gate amplitude is recorded against the tank's and the band rows are checked
       again (entry 48).
     - bench budget at tt and slow_cold (``make budget``); bench divider, row quadrature; bench osc,
       rows coverage_high and band_overlap
   * - 43
     - Each phase's duty mean follows the corner, from 48.91% at fast to 51.18% at slow, so one slow
       sample reads 52.002% and 8 slow_cold samples exceed the 52% of row duty_high, while the
       mismatch sigma is only 0.2 to 0.7%.
     - moderate
     - The duty means are measured on the rebuilt path at four corners and then held, by output edges
       taken from like transitions or by a continuous correction that settles inside bench divider's
       window (entry 49).
     - bench divider, rows duty_low and duty_high at tt, slow, fast and slow_cold
   * - 44
     - The whole transistor loop last ran on commit cae8fcf, before the pump was re-centred and the
       group rebuilt, and its lock plot and the datasheet's sections cite runs of three commits. No
       document shows the released design locking with every block on transistors.
     - moderate
     - At each release the whole transistor loop at tt is rerun on the release commit and its plot
       redrawn, and every figure of the README and the datasheet is taken from one named run of that
       commit.
     - ``make loop-whole`` at tt; the README and the datasheet
   * - 45
     - Low-threshold slicers cost current at tt. Held at its trip point there, an lvt inverter of the
       slicer's size draws 546 uA against 231 uA (9.2 against 16.2 mS/mA). Eight of them add about
       4.5 mW and take the loop from 31.96 to 36.5 mW, over row power, and at equal power the lvt
       inverter gives 2.1 mS at tt against 3.74 mS.
     - serious
     - Each low-threshold stage's current is limited, from the pump reference for example, and carried
       in the group's power line at tt. The slicer is sized for its transconductance at slow_cold, and
       the whole loop stays at or under 34 mW at tt.
     - bench loop, row power; bench budget's power lines at tt (``make budget``)
   * - 46
     - On the stages driven from rail to rail, pfet_01v8_lvt at its least length of 0.35 um has 2.3
       times the gate area, less drive per micron and a threshold mismatch constant of 10.9 against
       5.9 mV um (5.5 against 3.4 for the nfets). In a chain of 8/16 um inverters with 10 fF of wire
       it slows the rising edge from 54 to 29 mV/ps at tt and from 31 to 24 mV/ps at slow_cold. It
       also raises the slicer's input capacitance from 28 to 47 fF, so the 98 fF coupling passes
       0.68 of the signal against 0.78.
     - serious
     - Low-threshold devices only where a stage is biased at its trip point. The rail-driven stages
       stay standard unless the budget shows otherwise, each judged by its edge slope into its real
       load.
     - bench budget at tt and slow_cold (``make budget``)
   * - 47
     - At slow_cold the buffer's CML input stage alone gives 0.90 degree, more than a whole buffer's
       target, because its pair's offset is divided by the divider's output slope, which neither the
       slicers nor the coupling change. With ideal CMOS stages and the divider on target the spacing
       sigma there would still be about 1.3 degrees, near 3.8 degrees worst over 30 samples.
     - serious
     - The rebuild gives the input stage its own share of about 0.25 degree, through a larger pair, a
       steeper divider output at slow_cold or both, and counts its larger gates as load on the
       divider.
     - bench budget at slow_cold (``make budget``)
   * - 48
     - The clock coupling alone cannot bring the divider to its share. By .ac at the divider's
       operating point the gate-to-tank ratio is 0.51 at 72 fF, 0.67 at 144 fF, 0.80 at 288 fF and
       0.94 at 1.15 pF, so the slope grows at most 1.97 times, and 1.32 times for a doubling, where
       slow_cold needs 1.8. The four triode loads give 0.48 degree at tt, which no slope reduces,
       against the 0.45 degree that the third release's split allowed.
     - serious
     - The split moves to 0.55 degree for the divider and 0.35 degree for each buffer, 0.74 degree in
       all. The divider reaches its share with the coupling together with larger clock pairs and
       loads or more tank swing at slow_cold.
     - bench budget at tt and slow_cold (``make budget``); bench divider, row quadrature
   * - 49
     - The duty mean follows the clock's amplitude at the gates, 49.5% with 0.1 V a side and 51.3%
       with 0.3 V at slow_cold. A larger coupling alone would move slow_cold's mean of 51.10% up by
       about 0.7% at twice the coupling and towards 52% at four times.
     - moderate
     - The coupling is set first, the duty means are measured at four corners on that design, and only
       then is the way to hold them chosen.
     - bench divider, row duty_high at slow and slow_cold

Review of the oscillator's bias filters
=======================================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 50
     - With hold low, the trap rule's charge error at the benches' 5 ps step feeds about 40 nA into
       each filtered varactor line at tt, which the 2 MOhm filter turns into a drift of 12.3 mV/us
       on vvar's line and 9.5 mV/us on the low tap (1.4 and 1.0 mV/us at 2 ps). The drift is
       numerical, since no dc path reaches those nodes, but it moves the oscillator by about
       -4 MHz/us in a long transistor run.
     - moderate
     - The benches keep their step. Bench loop's short transistor runs last about 100 ns, a drift
       of about 1 mV. The release is measured at 1 ps, and the whole transistor loop outside CI
       states the drift (doc/notes/varbias_trap_charge_drift.md).
     - block bench varbias (release at 1 ps); bench loop, row agreement
   * - 51
     - Bench varbias's tank started by itself at about 1.8 us, so its release step recorded the
       tank's start-up and read 1.8 mV in one run and 5.1 mV in a rerun.
     - minor
     - The settling run holds the tank quiet with 20 Ohm across it, and the release run starts
       from the settled state with the tank kicked, at 1 ps steps, and takes mean offsets.
     - block bench varbias at tt, slow and fast; doc/crossings.md
   * - 52
     - The quartered vvar and low-tap sources, written as one device of four fingers (nf=4), moved
       vvar by +6.4 mV at tt and +42.7 mV at ss, 125 C, and its slope from 1.17 to 1.49 mV/K,
       about -10 MHz at 125 C.
     - minor
     - Each share is written as four devices of the first design's size (m=4), which keeps vvar
       and the low tap within 1 mV of the first design from -40 to 125 C.
     - operating points at -40, 27 and 125 C; bench bandhold, row band_hold
   * - 53
     - The larger shares draw 0.18 mW more at tt, which brings the loop to about 33.99 mW against
       the 34 mW that the plan allows it.
     - minor
     - Measured by bench loop in CI against the specification's 36 mW.
     - bench loop, row power

Duty cycle at the fast_hot_low crossing
=======================================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 54
     - At fast_hot_low the worst of 30 samples read 47.55% duty, as the buffers' duty mean
       followed the corner from 48.1 to 50.2%.
     - serious
     - Cross-coupled pair at two fifths of the second stage, driver nfet 10.2 um.
     - bench divider at five corners
