# ducq4

ducq4 is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 125 MHz reference by 32 in a PMOS cross-coupled LC oscillator, and a CML divide-by-2 turns the oscillator into four quadrature phases at 2.0 GHz for the samplers of 8 Gb/s serial-link lanes. The oscillator has 16 bands, chosen at power-up with the loop open and the control voltage held at mid-rail, so that the loop always closes near the middle of its tuning window.

Every analog block is a hand-written SPICE subcircuit of kit devices in cells/. The loop locks on transistors at the typical, slow and fast corners. The band-search logic, the behavioural model, the noise budget and the layout of the divider are not built yet; signoff/pending lists them with every row that they carry.

## 1 Block diagram

```
ref_clk -> refbuf -+-> pfd -> cp -> cpout -+- lf (R1 C1 C2, R3 C3) -> vctrl -> vco + coil (16 bands)
                   |    ^                   |                                   |
                   |    | fb                hold switch to vmid                 v
                   |    +---- div16 <- fbbuf <- I latch        div2 (CML) -> I Q Ib Qb -> phbuf x4 -> lanes
                   |                            Q latch -> dummy fbbuf -> dummy div16
                   +-> tspc2 -> clk_logic                   fb -> tspc2 -> clk_fbh
bias: constant-gm tails, vmid and vvar dividers, icp = vmid / Rref
```

## 2 Results

The table below gives the figures of a whole `signoff run signoff/ducq4.toml` on a clean clone of this repository (two such runs gave the same figures), all on the schematic (no layout is drawn yet) and none from a model.

| Figure | Row | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | at most 3.90 | 3.538 | 3.408 | 3.698 | osc, schematic |
| Highest band frequency (GHz) | at least 4.10 | 4.729 | 4.569 | 4.844 | osc, schematic |
| Band overlap (%) | at least 30 | 84.9 | 81.6 | 83.5 | osc, schematic |
| Reach from vmid (MHz) | at least 70, own row | 130.1 | 109.5 | 115.7 | osc, schematic |
| Every band monotonic | 1, own row | 1 | 1 | 1 | osc, schematic |
| Loop locked | 1 (own rows: tt alone, every corner) | 1 | 1 | 1 | loop, schematic |
| Drift of the mean offset (ps) | under 2, part of locked | 0.35 | 1.54 | 0.19 | loop, schematic |
| Phase error about the mean (ps) | at most 10 | 2.39 | 2.56 | 2.01 | loop, schematic |
| Static offset, divided minus reference (ps) | stretch 15, pump bench | -19.1 | -28.2 | -14.0 | loop, schematic |
| Power, whole loop, four loaded phases (mW) | at most 36 at tt | 22.5 | 20.3 | 24.7 | loop, schematic |

The loop bench picks the band that the power-up search would choose at vmid (7 at tt, 6 at slow, 10 at fast), presets the control voltage that gives 4.0 GHz, and closes the loop with the reference 300 ps ahead of the divided clock. The run lasts 110 reference cycles after closing at tt and fast, and 118 at slow, which settles slowest. The datasheet in doc/datasheet.md gives the band tables, the block figures and the loop's design.

## 3 Use

Set up once, then run the loop at the typical corner (about 24 CPU minutes):

```
python3 -m pip install -r requirements.txt
make loop
```

Pass the tests, which run the measurement tests and then `signoff run` on each configuration in signoff/:

```
make test
```

`make osc` and `make loop` run a bench at one corner (CORNER=tt, slow or fast), `make sweeps` runs both at all three, and `make blocks` runs each block's own bench, the drift bench and the loop ladder (blocks closed one group at a time on transistors, with the oscillator and dividers behavioural) at one corner.

## 4 Sign-off

The project needs the `signoff` tool on the PATH, with ngspice and the SKY130 kit under $PDK_ROOT. `signoff run signoff/ducq4.toml` runs every bench at the corners of the locked limits in signoff/ducq4.limits.toml and judges each row. Only SIGNOFF PASS on its last line is signed off. While rows stand in signoff/pending its last line is SIGNOFF OPEN, which is not a sign-off.

## 5 Run time

One microsecond of the transistor loop takes about 900 to 1,230 CPU seconds at tt with ngspice on one thread, depending on how busy the machine is (813 to 879 s for the 0.9 us closed run in two whole sign-off runs, 1,099 to 1,142 s for runs of about 0.93 us while other simulations shared the cores, and 1,021 s per microsecond measured first with the first oscillator cut). The settling run is under 20 minutes of CPU at every corner, so no corner uses the split into a behavioural settling run and ten transistor cycles.

The CPU times below are from one whole sign-off run for bench loop (the other gave 2 to 13% less), and from `signoff sim` runs of the same deck and cells for bench osc.

| Bench | tt (CPU s) | slow (CPU s) | fast (CPU s) |
|---|---|---|---|
| loop, whole bench | 1,158 | 1,194 | 1,247 |
| loop, closed run | 879 | 922 | 930 |
| osc | 283 | 277 | 313 |

## 6 Continuous integration

`.ci/run` installs what the tests use, prints signoff/pending, and runs `make test`. On this machine's 8 cores a whole run on a clean clone with an empty HOME took 1,152 to 1,252 s (about 20 minutes) of wall time for `make test`, nearly all of it the three loop benches, which signoff runs side by side. Its last line is SIGNOFF OPEN, with every failing row on the pending list.
