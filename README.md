# ducq4

ducq4 is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 125 MHz reference by 32 in a PMOS cross-coupled LC oscillator, and a CML divide-by-2 turns the oscillator into four quadrature phases at 2.0 GHz for the samplers of 8 Gb/s serial-link lanes. The oscillator has 16 bands, chosen at power-up with the loop open and the control voltage held at mid-rail, so that the loop always closes near the middle of its tuning window.

Every analog block is a hand-written SPICE subcircuit of kit devices in cells/, and the control logic that searches the band and watches the lock is SystemVerilog in rtl/. The loop locks on transistors at the typical, slow and fast corners. A behavioural model of the whole loop (model/), fitted at each corner to block simulations made in the same run and running the logic itself, takes the loop from reset to lock. The noise budget, the detector and pump bench, the logic's flow and the layout of the divider are not built yet, and signoff/pending lists them with every row that they carry.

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

The table below gives the figures of a whole `signoff run signoff/ducq4.toml` on a clean clone of this repository (`.ci/run` on a clean clone of commit 9f8dd40 with an empty HOME, while other simulations shared the 8 cores). Each row names its bench and whether the figure comes from the schematic or from the model. No layout is drawn yet.

| Figure | Row | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | at most 3.90 | 3.538 | 3.394 | 3.703 | osc, schematic |
| Highest band frequency (GHz) | at least 4.10 | 4.732 | 4.570 | 4.878 | osc, schematic |
| Band overlap (%) | at least 30 | 84.9 | 83.5 | 84.4 | osc, schematic |
| Reach from vmid (MHz) | at least 70, own row | 129.4 | 124.6 | 134.8 | osc, schematic |
| Every band monotonic | 1, own row | 1 | 1 | 1 | osc, schematic |
| Band hold margin (MHz) | at least 0, own row | 66.0 | 60.0 | 19.9 | bandhold, schematic |
| Band search and lock from reset, worst (us) | at most 20 | 16.00 | 16.00 | 16.00 | model |
| Phase margin, least of three references (deg) | at least 55 | 64.8 | 65.2 | 63.0 | model |
| Bandwidth over three references (MHz) | 2 to 5 | 3.17 to 3.57 | 3.28 to 3.65 | 3.00 to 3.49 | model |
| Loop locked | 1 (own rows: tt alone, every corner) | 1 | 1 | 1 | loop, schematic |
| Phase error about the mean (ps) | at most 10 | 2.87 | 0.95 | 2.15 | loop, schematic |
| Drift of the mean offset (ps) | under 2, part of locked | 0.99 | 0.17 | 0.41 | loop, schematic |
| Static offset, divided minus reference (ps) | stretch 15, pump bench not built | -21.7 | -27.3 | -17.7 | loop, schematic |
| Model against transistors, phase step (%) | at most 20 | 8.8 | 4.1 | 7.7 | loop, schematic and model |
| Power, whole loop, four loaded phases (mW) | at most 36 at tt | 22.7 | 20.5 | 25.1 | loop, schematic |
| Logic bench failures | 0 | 0 | | | logic, RTL in Icarus |
| Unknown outputs after reset | 0 | 0 | | | logic, RTL in Icarus |

The loop bench picks the band that the power-up search would choose at vmid, presets the control voltage that gives 4.0 GHz, and closes the loop with the reference 300 ps ahead of the divided clock. The run lasts 110 reference cycles after closing at tt and fast, and 118 at slow. The model bench runs a cold start from reset at each reference frequency and two more from start phases of 0.9 cycle either way. The datasheet in doc/datasheet.md gives the band tables, the band hold, the logic's start-up sequence and registers, the model and the block figures.

## 3 Use

Set up once, then run the loop at the typical corner (25 to 50 CPU minutes, depending on how busy the machine is):

```
python3 -m pip install -r requirements.txt
make loop
```

Pass the tests, which run the measurement tests and then `signoff run` on each configuration in signoff/:

```
make test
```

`make osc`, `make model` and `make loop` run a bench at one corner (CORNER=tt, slow or fast), `make logic` runs the logic bench and reset test, and `make sweeps` runs osc and loop at all three corners. `make blocks` runs each block's own bench, the drift bench and the loop ladder (blocks closed one group at a time on transistors, with the oscillator and dividers behavioural) at one corner, and `make crossings` runs each block's bench at the four crossings of the ranges and writes doc/crossings.md. `make model-build` builds the model's Verilog-A oscillator and the logic's d_cosim library under build/model.

## 4 Sign-off

The project needs the `signoff` tool on the PATH, with ngspice, OpenVAF, Verilator, Icarus Verilog and the SKY130 kit under $PDK_ROOT. `signoff run signoff/ducq4.toml` runs every bench at the corners of the locked limits in signoff/ducq4.limits.toml and judges each row, then plants each fault of tests/faults/ in a copy and checks that its row fails. Only SIGNOFF PASS on its last line is signed off. While rows stand in signoff/pending its last line is SIGNOFF OPEN, which is not a sign-off.

## 5 Run time

The transistor loop is the longest bench. Its closed run of 110 or 118 reference cycles took 813 to 930 CPU seconds a corner in the first landing's sign-off runs, and 2,251 to 2,370 s in this run, in which up to 13 simulations shared the machine's 8 cores, so one run's CPU time is not its cost on an idle core. By the first landing's figures the settling run stays under 20 minutes of CPU a corner, so no corner uses the split into a behavioural settling run and ten transistor cycles. The idle cost was not measured again with the centred filter, and signoff/pending keeps that open.

The CPU times below are from the same run (command benches print their own). Bench osc prints none, and took 5.9 to 9.5 CPU minutes a corner in `signoff sim` runs while the machine was shared. The logic bench takes about 6 s.

| Bench | tt (CPU s) | slow (CPU s) | fast (CPU s) |
|---|---|---|---|
| loop, whole bench | 2,891 | 2,884 | 3,055 |
| loop, closed run | 2,251 | 2,271 | 2,370 |
| model | 540 | 554 | 748 |
| model, oscillator table | 470 | 483 | 669 |
| bandhold | 1,425 | 1,348 | 1,780 |

Bench bandhold runs about 300 oscillator points over nine conditions and takes 22 to 30 CPU minutes a corner, against the plan's few minutes.

## 6 Continuous integration

`.ci/run` installs what the tests use, prints signoff/pending, and runs `make test`. On this machine's 8 cores the last whole run on a clean clone with an empty HOME (commit 9f8dd40) took 61 minutes of wall time for its sign-off benches (3,644 s for the spec check, with the three loop benches the longest jobs), after 32 s of pytest with 158 tests passed. That run ended SIGNOFF FAIL because the planted model fault was still written against the first filter's 22 plates of C1 and did not apply. The patch now names the 28 plates. In `signoff run signoff/ducq4.toml --only faults` on a clean clone of the fixed commit, the planted copy's bench model gave phase margins of 10.5 to 20.2 degrees at the three corners, so its row phase_margin fails as it must; that run's clean baseline, a whole spec check of its own, was stopped before it finished, so its verdict line was not seen. The fault's rerun of bench model at three corners adds about 15 minutes, so a whole run is expected to take about 80 minutes. Its last line is SIGNOFF OPEN while rows stand on the pending list.
