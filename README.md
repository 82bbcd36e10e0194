# ducq4

ducq4 is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 125 MHz reference by 32 in a PMOS cross-coupled LC oscillator, and a CML divide-by-2 turns the oscillator into four quadrature phases at 2.0 GHz for the samplers of 8 Gb/s serial-link lanes. The oscillator has 16 bands, chosen at power-up with the loop open and the control voltage held at mid-rail, so that the loop always closes near the middle of its tuning window.

Every analog block is a hand-written SPICE subcircuit of kit devices in cells/, and the control logic that searches the band and watches the lock is SystemVerilog in rtl/. The loop locks at the typical, slow and fast corners in a settling run whose oscillator and dividers are fitted stand-ins, and ten reference cycles on transistors alone, started in lock with a phase step either way, show the right count and a correction of the right sign. The whole transistor loop is a make target outside CI. A behavioural model of the whole loop (model/), fitted at each corner to block simulations made in the same run and running the logic itself, takes the loop from reset to lock. The divide-by-2 with its phase and feed buffers is drawn in Magic as one group, ducq4_quad (layout/), and every bench simulates its extraction. The detector and pump bench gives the reference spur and the static phase error, a noise budget built from the oscillator's impulse sensitivity and device noise gives the integrated jitter as an estimate, and the logic goes through the stock OpenROAD flow with its slack timed at slow and fast. The divider's quadrature row and its lowest duty cycle are not met under mismatch, the phase and feed buffers stop at ss, -40 C and 1.71 V, and the model's pump gain falls short of the transistors' at slow. signoff/pending lists these with their best figures and the open items found on the way.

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
```

## 2 Results

The table below gives the figures of the whole `.ci/run` on a clean clone of commit fc4b13e with an empty HOME, on this machine's 8 cores, for every row of the specification and every own row of the project at each corner where it is judged. Each row names its bench and whether the figure comes from the schematic, the extracted layout, the model or the logic's flow. The divider, its phase buffers and its feed buffers are simulated from the drawn group's extraction in every analog bench, and the other blocks from their schematics.

| Figure | Row | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | coverage_low, at most 3.90 | 3.532 | 3.387 | 3.696 | osc, schematic and extracted group |
| Highest band frequency (GHz) | coverage_high, at least 4.10 | 4.716 | 4.556 | 4.861 | osc, schematic and extracted group |
| Band overlap (%) | band_overlap, at least 30 | 84.9 | 83.5 | 84.3 | osc, schematic and extracted group |
| Reach from vmid (MHz) | band_reach, own, at least 70 | 128.8 | 124.1 | 133.8 | osc, schematic and extracted group |
| Every band monotonic | band_monotonic, own, 1 | 1 | 1 | 1 | osc, schematic and extracted group |
| Band hold margin (MHz) | band_hold, own, at least 0 | 66.9 | 63.0 | 6.5 | bandhold, schematic and extracted group |
| Band search and lock from reset, worst (us) | lock_time, at most 20 | 16.00 | 16.00 | 16.00 | model |
| Phase margin, least of three references (deg) | phase_margin, at least 55 | 60.2 | 61.6 | 56.1 | model |
| Bandwidth over three references (MHz) | bandwidth, 2 to 5 | 3.21 to 3.60 | 3.28 to 3.63 | 3.10 to 3.57 | model |
| Integrated random jitter, 100 kHz to 62.5 MHz (ps) | jitter, at most 1.5 at tt | 1.21 | | | model, estimate |
| Same, stretch (ps) | jitter_stretch, 1.0 at tt, stretch, not met | 1.21 | | | model, estimate |
| Reference spur (dBc) | spur, at most -40 | -72.8 | -71.0 | -73.9 | pfdcp, schematic and extracted group |
| Half-reference spur (dBc) | half_reference_spur, own, at most -40 | -122.4 | -100.8 | -119.5 | pfdcp, schematic and extracted group |
| Static phase error (ps) | static_phase, stretch, at most 15 | 3.66 | 4.62 | 2.57 | pfdcp, schematic and extracted group |
| Loop locked at tt | lock_typical, 1 | 1 | | | loop, schematic and extracted group |
| Loop locked | lock, 1 | 1 | 1 | 1 | loop, schematic and extracted group |
| Phase error about the mean (ps) | lock_error, at most 10 | 0.37 | 0.49 | 0.18 | loop, schematic and extracted group |
| Drift of the mean offset (ps) | under 2, part of locked | 0.18 | 0.24 | 0.14 | loop, schematic and extracted group |
| Static offset, divided minus reference (ps) | none, shown beside static_phase | -1.57 | -2.24 | 0.46 | loop, schematic and extracted group |
| Model against transistors, phase step (%) | agreement, at most 20 | 9.2 | 4.7 | 11.4 | loop, transistors and model |
| Power, whole loop, four loaded phases (mW) | power, at most 36 at tt | 30.9 | 27.7 | 35.2 | loop, schematic and extracted group |
| Quadrature error, worst of 30 samples (deg) | quadrature, at most 3, not met | 4.08 | 3.96 | 4.25 | divider, extracted group |
| Lowest duty cycle, 30 samples (%) | duty_low, at least 48, not met at fast | 48.67 | 49.70 | 47.98 | divider, extracted group |
| Highest duty cycle, 30 samples (%) | duty_high, at most 52 | 50.89 | 51.71 | 50.51 | divider, extracted group |
| Oscillator under bench divider, 30 samples (GHz) | divider_clock, own, 3.9 to 4.1 | 3.972 to 4.030 | 3.969 to 4.027 | 3.973 to 4.023 | divider, extracted group |
| Group alone, quadrature error (deg) | quadrature_drawn, own, at most 1.0 | 0.21 | 0.37 | 0.18 | quad, extracted group |
| Logic bench failures | logic_bench, 0 | 0 | | | logic, RTL in Icarus |
| Unknown outputs after reset | logic_reset, 0 | 0 | | | logic, RTL in Icarus |
| Routing, antenna and design-rule violations | flow_violations, 0 | 0 | | | flow, routed logic |
| Worst setup slack with 5% derate (ns) | setup_slack_slow and setup_slack_fast, at least 0 | | 0.966 | 2.388 | flow, routed logic, flow's extraction |
| Worst hold slack with 5% derate (ns) | hold_slack_slow and hold_slack_fast, at least 0 | | 0.375 | 0.146 | flow, routed logic, flow's extraction |

Rows judged at one corner by the specification (jitter, power, lock_typical, the logic's and the flow's) show their figure in that column. The flow times the logic at the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty corners, in one run that the tt column of sign-off carries. The loop bench picks the band that the power-up search would choose at vmid, presets the control voltage that gives 4.0 GHz, and closes the loop with the reference 300 ps ahead of the divided clock. The run lasts 110 reference cycles after closing at tt and fast, and 118 at slow. The model bench runs a cold start from reset at each reference frequency and two more from start phases of 0.9 cycle either way. The group's own row comes from `signoff run signoff/ducq4_quad.toml`. The datasheet in doc/datasheet.md gives the band tables, the band hold, the detector and pump, the jitter budget, the logic's start-up sequence, registers and implementation, the model, the block figures, the drawn group and the power by block.

## 3 Use

Set up once, then run the loop at the typical corner:

```
python3 -m pip install -r requirements.txt
make loop
```

`make loop` draws the divider group and runs bench loop at one corner (CORNER=tt, slow or fast). It measures the oscillator in the band that the power-up search chooses, runs the settling run, then the two short transistor runs and the model beside them, and prints each stage as it starts and its CPU seconds when it ends, then every figure under the run that made it. It takes 17 to 21 CPU minutes a corner on a busy machine. `make loop-whole` runs the whole transistor loop instead, every block on transistors for 110 to 118 reference cycles, which took 3,285 CPU seconds at tt in its last run (loop_whole_tt) and stays outside CI.

Pass the tests, which run the measurement tests, draw the divider group (`make layout`, Magic, under build/layout) and then `signoff run` on each configuration in signoff/:

```
make test
```

`make osc`, `make model`, `make bandhold` and `make divider` (30 mismatch samples) run a bench at one corner, and `make noise` runs the noise budget at tt. `make logic` runs the logic bench and reset test, `make flow` takes the logic through the stock OpenROAD flow (under $FLOW_HOME, with its own work folder) and times it, and `make sweeps` runs osc, loop and the whole transistor loop at all three corners. Any other bench of signoff/ducq4.toml runs with `signoff sim signoff/ducq4.toml BENCH --corner CORNER` (pfdcp, power). `make blocks` runs each block's own bench, the drift bench and the loop ladder (blocks closed one group at a time on transistors, with the oscillator and dividers behavioural) at one corner, and `make crossings` runs each block's bench at the four crossings of the ranges and writes doc/crossings.md. `make model-build` builds the model's Verilog-A oscillator and the logic's d_cosim library under build/model. `make layout` draws the divider group with Magic and writes its netlist for simulation under build/layout, and the bench targets draw it first. `$PYTHON_EXE doc/plots/layout.py` redraws doc/plots/layout_quad.png from it.

## 4 Sign-off

The project needs the `signoff` tool on the PATH, with ngspice, OpenVAF, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys, the stock OpenROAD flow scripts under $FLOW_HOME and the SKY130 kit under $PDK_ROOT. `signoff run signoff/ducq4.toml` runs every bench at the corners of the locked limits in signoff/ducq4.limits.toml and judges each row, then plants each fault of tests/faults/ in a copy and checks that its row fails: the logic fault (row logic_bench), the model fault (row phase_margin of bench model, which no longer runs the noise budget) and the circuit fault (row spur of bench pfdcp). `signoff run signoff/ducq4_quad.toml` checks the drawn group alone: Magic's and KLayout's DRC, LVS against cells/ducq4_quad.spice, the extraction, and its own row from benches/quad.sp, whose limit in signoff/ducq4_quad.limits.toml is the project's own. It also plants the layout fault. Both configurations simulate the group from layout/ducq4_extract.tcl's netlist, in which parallel fingers are merged. Only SIGNOFF PASS on its last line is signed off. While rows stand in signoff/pending its last line is SIGNOFF OPEN, which is not a sign-off.

## 5 Run time

The transistor loop is the longest bench. With the drawn group in it, its closed run of 110 or 118 reference cycles took 2,656 to 2,798 CPU seconds a corner in the whole run below, with every core busy. The schematic group took 813 to 930 s in the first landing, so the extraction, even with its parallel fingers merged, costs about three times as much. That is 44 to 47 CPU minutes a corner on a loaded machine, over the 30 minutes past which the specification lets a behavioural settling run and ten transistor cycles serve in its place. The whole transistor run is kept at every corner, because it judges the extracted group in the closed loop over the whole settling, and signoff/pending keeps its cost open.

The CPU times below are from the same run (command benches print their own; the divider's are the summed wall times of its single-threaded samples). Bench osc prints none, and took 5.9 to 9.5 CPU minutes a corner in `signoff sim` runs. The logic bench takes about 7 s.

| Bench | tt (CPU s) | slow (CPU s) | fast (CPU s) |
|---|---|---|---|
| loop, whole bench | 3,299 | 3,362 | 3,536 |
| loop, closed run | 2,656 | 2,732 | 2,798 |
| model | 1,017 | 597 | 890 |
| model, noise budget | 389 | | |
| bandhold | 2,049 | 1,333 | 2,219 |
| divider, 30 samples | 828 | 617 | 1,042 |
| pfdcp | 206 | 211 | 255 |
| flow, once | 461 (333 s of wall time) | | |

Bench bandhold runs about 300 oscillator points over nine conditions and takes 22 to 37 CPU minutes a corner, against the plan's few minutes. Bench power, which no row reads, is not run by `signoff run`, and its three corners took about 7 minutes of wall time side by side in `signoff sim` while the whole run went on.

## 6 Continuous integration

`.ci/run` installs what the tests use, prints signoff/pending, and runs `make test`. On this machine's 8 cores the last whole run on a clean clone of commit fc4b13e with an empty HOME took 6,130 s (102 minutes) of wall time: 57 s of pytest with 298 tests passed, a few seconds to draw and extract the group, 4,480 s for the spec check of signoff/ducq4.toml (the three closed transistor loops the longest jobs, about 47 minutes each), 1,551 s for its three faults (the model fault reruns bench model at three corners, its noise budget included at tt), and under a minute for signoff/ducq4_quad.toml. That is inside the 120 minutes allowed and well over the 30 minutes aimed at. signoff/ducq4.toml ends SIGNOFF OPEN, with the rows quadrature and duty_low failing under their pending rows, and signoff/ducq4_quad.toml ends SIGNOFF PASS. All four planted faults were caught: the logic fault by row logic_bench (5 failures), the model fault by row phase_margin (2.3 to 8.2 degrees in the planted copy), the circuit fault by row spur (-30.7 to -28.2 dBc), and the layout fault by LVS of the group.
