# ducq4

ducq4 is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 125 MHz reference by 32 in a PMOS cross-coupled LC oscillator, and a CML divide-by-2 turns the oscillator into four quadrature phases at 2.0 GHz for the samplers of 8 Gb/s serial-link lanes. The oscillator has 16 bands, chosen at power-up with the loop open and the control voltage held at mid-rail, so that the loop always closes near the middle of its tuning window.

Every analog block is a hand-written SPICE subcircuit of kit devices in cells/, and the control logic that searches the band and watches the lock is SystemVerilog in rtl/. The loop locks at the typical, slow and fast corners in a settling run whose oscillator and dividers are fitted stand-ins, and ten reference cycles on transistors alone, started in lock with a phase step either way, show the right count and a correction of the right sign. The whole transistor loop is a make target outside CI. A behavioural model of the whole loop (model/), fitted at each corner to block simulations made in the same run and running the logic itself, takes the loop from reset to lock. The divide-by-2 with its phase and feed buffers is drawn in Magic as one group, ducq4_quad, and the oscillator with its band bank and bias filters as ducq4_vco (layout/), and every bench of the sign-off simulates both extractions. The detector and pump bench gives the reference spur and the static phase error, a noise budget built from the oscillator's impulse sensitivity, the dividers' held crossings and device noise gives the integrated jitter as an estimate, and the logic goes through the stock OpenROAD flow with its slack timed at slow and fast. The oscillator's tail and varactor biases reach it through 27 kHz filters that hold shorts during start-up, which takes the bias core's flicker out of the jitter and meets the 1.0 ps stretch row. The phase buffers slice on low-threshold devices, which keep their overdrive where the standard thresholds sum to more than the supply, and a cross-coupled pair at two fifths of their second stage averages the opposite duty errors of their two single-ended halves, so the phases' duty cycle holds within 48.71 to 51.40% over 30 mismatch samples at every corner. The divider's clock pairs have four times their first area. Under mismatch the quadrature row is missed in 0, 2, 0, 2 and 1 of 30 samples at tt, slow, fast, slow_cold and fast_hot_low. signoff/pending lists the quadrature row with its best figure, and the open items found on the way.

## 1 Block diagram

```
ref_clk -> refbuf -+-> pfd -> cp -> cpout -+- lf (R1 C1 C2, R3 C3) -> vctrl -> vco + coil (16 bands)
                   |    ^                   |                                   |
                   |    | fb                hold switch to vmid                 v
                   |    +---- div16 <- fbbuf <- I latch        div2 (CML) -> I Q Ib Qb -> phbuf x4 -> lanes
                   |                            Q latch -> dummy fbbuf -> dummy div16
                   +-> tspc2 -> clk_logic                   fb -> tspc2 -> clk_fbh
                                   |                                          |
                                   +------> ctrl (rtl/) <---------------------+
                                              hold, en, band[3:0] to the core; lock, lol, registers
bias: constant-gm tails, vmid, varactor biases with a constant-gm share, icp = vmid / Rref
vco: tail gate, vvar and both taps through 2 MOhm / 3 pF filters, shorted while hold is high
```

## 2 Results

The table below gives the figures of the whole `.ci/run` on a clean clone of commit 9e4cc00 with an empty HOME, on this machine's 8 cores, for every row of the specification and every own row of the project at each corner where it is judged. Each row names its bench and run, and whether the figure comes from the schematic, the extracted layout, the model or the logic's flow. The divider group and the oscillator are simulated from their extractions in every analog bench, and the other blocks from their schematics. The divider rows are judged on the group as rebuilt for slicer headroom and clock slope, and they alone are judged at the crossings slow_cold (ss, 1.71 V, -40 C, passives high) and fast_hot_low (ff, 1.71 V, 125 C, passives low).

| Figure | Row | tt | slow | fast | slow_cold | fast_hot_low | Bench, run |
|---|---|---|---|---|---|---|---|
| Lowest band frequency (GHz) | coverage_low, at most 3.90 | 3.523 | 3.393 | 3.667 |  | | osc, extracted oscillator |
| Highest band frequency (GHz) | coverage_high, at least 4.10 | 4.633 | 4.540 | 4.717 |  | | osc, extracted oscillator |
| Band overlap (%) | band_overlap, at least 30 | 82.6 | 82.5 | 82.0 |  | | osc, extracted oscillator |
| Reach from vmid (MHz) | band_reach, own, at least 70 | 121.4 | 120.1 | 122.7 |  | | osc, extracted oscillator |
| Every band monotonic | band_monotonic, own, 1 | 1 | 1 | 1 |  | | osc, extracted oscillator |
| Band hold margin (MHz) | band_hold, own, at least 0 | 62.2 | 55.1 | 30.2 |  | | bandhold, pump gain from the charge slope |
| Band search and lock from reset, worst (us) | lock_time, at most 20 | 16.98 | 16.98 | 16.98 |  | | model |
| Phase margin, least of three references (deg) | phase_margin, at least 55 | 60.2 | 55.9 | 61.1 |  | | model, transimpedance to vctrl, pump gain from the charge slope |
| Bandwidth over three references (MHz) | bandwidth, 2 to 5 | 3.35 to 3.72 | 4.04 to 4.42 | 2.95 to 3.21 |  | | model, transimpedance to vctrl, pump gain from the charge slope |
| Integrated random jitter, 100 kHz to 62.5 MHz (ps) | jitter, at most 1.5 at tt | 0.72 |  |  |  | | noise, estimate |
| Same, stretch (ps) | jitter_stretch, 1.0 at tt, stretch | 0.72 |  |  |  | | noise, estimate |
| Reference spur (dBc) | spur, at most -40 | -72.1 | -70.0 | -72.7 |  | | pfdcp |
| Half-reference spur (dBc) | half_reference_spur, own, at most -40 | -131.9 | -100.2 | -127.3 |  | | pfdcp |
| Static phase error (ps) | static_phase, stretch, at most 15 | 2.68 | 4.31 | 1.11 |  | | pfdcp |
| Loop locked at tt | lock_typical, 1 | 1 |  |  |  | | loop, settling run |
| Loop locked | lock, 1 | 1 | 1 | 1 |  | | loop, settling run |
| Phase error about the mean (ps) | lock_error, at most 10 | 0.28 | 0.31 | 0.018 |  | | loop, settling run |
| Tank cycles between divided edges, least and largest | transistor_ratio, 32 | 32, 32 | 32, 32 | 32, 32 |  | | loop, short transistor runs |
| Correction of the right sign, both runs | transistor_correction, 1 | 1 | 1 | 1 |  | | loop, short transistor runs |
| Model against transistors, 100 ps step (%) | agreement, at most 20 | 8.0 | 5.6 | 7.7 |  | | loop, short transistor runs and model |
| Power, whole loop, four loaded phases (mW) | power, at most 36 at tt | 33.62 |  |  |  | | loop, short transistor run with fb late |
| Quadrature error, worst of 30 samples (deg) | quadrature, at most 3, not met | 2.54 | 3.80, 2 over | 2.26 | 3.30, 2 over | 3.25, 1 over | divider, extracted group and oscillator |
| Lowest duty cycle, 30 samples (%) | duty_low, at least 48 | 49.18 | 49.19 | 49.44 | 49.70 | 48.71 | divider, extracted group and oscillator |
| Highest duty cycle, 30 samples (%) | duty_high, at most 52 | 50.27 | 50.92 | 50.35 | 51.40 | 50.13 | divider, extracted group and oscillator |
| Feed and dummy misses, worst sample (of 10) | feed_misses, 0 | 0 | 0 | 0 | 0 | 0 | divider, extracted group and oscillator |
| Oscillator under bench divider (GHz) | divider_clock, own, 3.9 to 4.1 | 3.967 to 4.021 | 3.970 to 4.025 | 3.979 to 4.027 | 3.960 to 4.019 | | divider, extracted group and oscillator |
| Group alone, quadrature error (deg) | quadrature_drawn, own, at most 1.0 | 0.11 | 0.36 | 0.32 | 0.44 |  | quad, extracted group |
| Oscillator alone, tank swing (V) | tank_swing_drawn, own, at least 0.5 | 0.717 | 0.616 | 0.787 |  | | vco_alone, extracted oscillator |
| Logic bench failures | logic_bench, 0 | 0 | | | | | logic, RTL in Icarus |
| Unknown outputs after reset | logic_reset, 0 | 0 | | | | | logic, RTL in Icarus |
| Routing, antenna and design-rule violations | flow_violations, 0 | 0 | | | | | flow, routed logic |
| Worst setup slack with 5% derate (ns) | setup_slack_slow and setup_slack_fast, at least 0 | | 0.899 | 2.366 | | | flow, routed logic, flow's extraction |
| Worst hold slack with 5% derate (ns) | hold_slack_slow and hold_slack_fast, at least 0 | | 0.399 | 0.144 | | | flow, routed logic, flow's extraction |

Rows judged at one corner by the specification (jitter, lock_typical, the logic's and the flow's) show their figure in that column. Row power is judged at tt, and bench loop's figures at slow and fast are shown beside it. The flow times the logic at the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty corners, in one run that the tt column of sign-off carries. Bench loop makes the specification's two runs in place of the whole transistor loop: a settling run of 200 reference cycles with the oscillator and dividers behavioural, fitted at the corner to the band's curve and the divider chain's delay, and two runs of ten reference cycles on transistors alone, started from the settling run's control voltage with fb 100 ps late and 100 ps early. The model prints its bandwidth and margin from the transimpedance to vctrl and takes its pump gain from the net charge of the pulsing detector and pump with fb 20 ps late and early, 1.25 to 1.6 times the DC current (doc/datasheet.md, section 4). The whole transistor loop at tt, outside CI, locked on the previous release's cells and layout with 1.82 ps of phase error and 33.81 mW, and its agreement with the model over a 300 ps step is 25.3% (run loop_whole_tt on commit cdf266f, datasheet section 4.1). The group's own row comes from signoff/ducq4_quad.toml in the same run. The datasheet in doc/datasheet.md gives the band tables, the band hold, the loop's runs, the detector and pump, the jitter budget, the logic's start-up sequence, registers and implementation, the model, the block figures, the drawn group and the power by block.

## 3 Use

Set up once, then run the loop at the typical corner:

```
python3 -m pip install -r requirements.txt
make loop
```

`make loop` draws the divider group and the oscillator and runs bench loop at one corner (CORNER=tt, slow or fast). It measures the oscillator in the band that the power-up search chooses, runs the settling run with the open run beside it, then the two short transistor runs and the model. Each stage is shown on the terminal as it starts and with its CPU and wall seconds when it ends, and every figure follows at the end under the run that made it. `signoff sim` keeps a command bench's output in the run's command.log (build/signoff/ducq4.sim.loop/spec/loop/CORNER/command.log) until the bench ends, so the make target follows that log while the bench runs, as `make model`, `make bandhold`, `make noise`, `make budget` and `make loop-whole` do. A bare `signoff sim` leaves the stages in that log. Runs that do not depend on one another (the curve points, the settling run and the open run, the two short runs with the model's fit, and the model's two runs) go side by side in up to three worker processes, each with one single-threaded ngspice, and each prints its own CPU seconds as it ends. Bench model runs its five cold starts the same way. It took 1,171 to 1,251 CPU seconds and 704 to 784 s of summed stage wall time a corner in the whole `.ci/run` on a clean clone of commit 9e4cc00 with an empty HOME, with every core busy. `make loop-whole` runs the whole transistor loop instead, every block on transistors for 110 to 118 reference cycles, which took 3,096 CPU seconds at tt in its last run (loop_whole_tt on commit cdf266f) and stays outside CI.

Pass the tests, which run the measurement tests, draw the divider group and the oscillator (`make layout`, Magic, under build/layout) and then `signoff run` on each configuration in signoff/:

```
make test
```

`make osc`, `make model`, `make bandhold` and `make divider` (30 mismatch samples) run a bench at one corner, and `make noise` runs the noise budget at tt. `make budget` moves every transistor of the drawn group's extraction by one sigma of the kit's mismatch in turn and prints the phase spacing's and duty cycle's sensitivities summed stage by stage, with each stage's power, at one corner (about 10 minutes on four workers). `make logic` runs the logic bench and reset test, `make flow` takes the logic through the stock OpenROAD flow (under $FLOW_HOME, with its own work folder) and times it, and `make sweeps` runs osc, loop and the whole transistor loop at all three corners. Any other bench of signoff/ducq4.toml runs with `signoff sim signoff/ducq4.toml BENCH --corner CORNER` (pfdcp, power). `make blocks` runs each block's own bench, the drift bench and the loop ladder (blocks closed one group at a time on transistors, with the oscillator and dividers behavioural) at one corner, and `make crossings` runs each block's bench at the four crossings of the ranges and writes doc/crossings.md. `make model-build` builds the model's Verilog-A oscillator and the logic's d_cosim library under build/model. `make layout` draws the divider group and the oscillator with Magic and writes their netlists for simulation under build/layout, and the bench targets draw them first. `$PYTHON_EXE doc/plots/layout.py` redraws doc/plots/layout_quad.png from them, and `$PYTHON_EXE doc/plots/layout.py ducq4_vco` draws doc/plots/vco_layout.png.

## 4 Sign-off

The project needs the `signoff` tool on the PATH, with ngspice, OpenVAF, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys, the stock OpenROAD flow scripts under $FLOW_HOME and the SKY130 kit under $PDK_ROOT. `signoff run signoff/ducq4.toml` runs every bench at the corners of the locked limits in signoff/ducq4.limits.toml and judges each row, then plants each fault of tests/faults/ in a copy and checks that its row fails: the logic fault (row logic_bench), the model fault (row phase_margin of bench model, which no longer runs the noise budget) and the circuit fault (row spur of bench pfdcp). `signoff run signoff/ducq4_quad.toml` checks the drawn group alone: Magic's and KLayout's DRC, LVS against cells/ducq4_quad.spice, the extraction, and its own row from benches/quad.sp, whose limit in signoff/ducq4_quad.limits.toml is the project's own. It also plants the layout fault. `signoff run signoff/ducq4_vco.toml` checks the drawn oscillator alone in the same way, with its own row tank_swing_drawn from benches/vco_alone.sp, whose limit in signoff/ducq4_vco.limits.toml is the project's own, and its layout fault (LVS). Every configuration simulates the drawn blocks from layout/ducq4_extract.tcl's netlists, in which parallel fingers are merged and long chains of resistor segments are written as one resistor. Only SIGNOFF PASS on its last line is signed off. While rows stand in signoff/pending its last line is SIGNOFF OPEN, which is not a sign-off.

## 5 Run time

The times below are from the whole `.ci/run` on a clean clone of commit 9e4cc00 with an empty HOME, with every core busy. Command benches print their own CPU seconds at the end of their command.log (cpu_total_s or cpu_s), and bench loop's wall time is the sum of the wall seconds of its five stages there (band search, curve and delay, settling and open runs, short runs with the fit, model). The flow prints its CPU and wall seconds. Bench osc and bench divider print none, and their figures are wall times read from each run folder, from the writing of run.log.cmd, which holds the ngspice command, to the last write of run.log. The logic bench's wall time was read the same way from its command.log. The budget is the plan's, per corner with every core busy.

| Bench | Budget (CPU min) | tt (s) | slow (s) | fast (s) | slow_cold (s) | fast_hot_low (s) |
|---|---|---|---|---|---|---|
| loop, oscillator runs, settling run, open run and two short transistor runs | 20 | 1,213 | 1,171 | 1,251 | | |
| loop, wall time | | 766 | 704 | 784 | | |
| model | 8 | 114 | 130 | 123 | | |
| noise, of which the dividers' stages | 8 | 343, 107 | | | | |
| bandhold | 8 | 333 | 342 | 521 | | |
| pfdcp | 4 | 138 | 124 | 145 | | |
| divider, 30 samples, summed wall time | 15 | 329 | 372 | 534 | 417 | 431 |
| osc, wall time | 8 | 250 | 264 | 267 | | |
| flow, once | 8 | 408 (396 s of wall time) | | | | |
| logic, once | 1 | about 4 of wall time | | | | |

Bench loop's CPU runs up to 4% over its 20 minutes and bench bandhold up to 9% over its 8. Every other bench keeps within its budget. The CPU times of this run are 15 to 40% under those of the previous release's run on the same benches, so the machine's load and speed account for much of the difference between runs. Bench noise simulates the dividers' stages as well (107 CPU s). Bench loop runs the open run beside the settling run and the two short runs beside the model's fit, in up to three worker processes each with one single-threaded ngspice. The oscillator runs of bench model, bench bandhold, bench pfdcp, bench noise and bench divider stand in for the two divide-by-16 loads with their 5.7 fF clock input (benches/spice.py, DIVIDER_INPUT), which no figure of theirs reads. Bench osc runs its band sweep with those loads unpowered and its operating points by source stepping (doc/notes/osc_run_time.md). The whole transistor loop, which bench loop replaces in CI, took 3,096 CPU seconds at tt on the previous release (run loop_whole_tt on commit cdf266f) and was not rerun. Bench power, which no row reads, is not run by `signoff run`, and bench budget (`make budget`) runs outside CI.

## 6 Continuous integration

`.ci/run` installs what the tests use, prints signoff/pending, and runs `make test`, which draws both blocks and then runs pytest beside the sign-off. On this machine's 8 cores the whole `.ci/run` on a clean clone of commit 9e4cc00 with an empty HOME took 1,746 s (29 minutes) of wall time, within the 50 minutes that CI is held to and the 30 that it aims at, and exited 0. pytest passed 497 tests. The spec check of signoff/ducq4.toml took 1,253 s and its three faults 423 s, and each fault was caught: the logic fault by row logic_bench, the model fault by row phase_margin at fast, and the circuit fault by row spur at fast. signoff/ducq4.toml ended SIGNOFF OPEN, not a sign-off, because row quadrature failed under its pending row, and every other row passed. signoff/ducq4_quad.toml and signoff/ducq4_vco.toml passed DRC, LVS, the extraction, their own rows and their layout faults, and ended SIGNOFF PASS.
