# ducq4 crossings

## 1 Runs

Each block's shortest bench was run once at each crossing of the specification's ranges by `make crossings` (benches/crossings.py, configuration benches/crossings.toml). The corners are ss at 1.71 V and -40 C with res and cap high (slow_cold), ff at 1.71 V and 125 C with res and cap low (fast_hot_low), ff at 1.89 V and -40 C with res and cap high (fast_passives_high), and ss at 1.71 V and 125 C with res and cap low (slow_passives_low). The divider group runs from the extraction of its drawn layout, as in sign-off, and every other block from its schematic with estimated wire loads. The table below gives the netlist and the source tree of each bench's runs.

| Bench | Netlist | Run on | Run folders |
|---|---|---|---|
| refbuf | schematic | the working tree after commit 865cdfe | build/crossings/runs/refbuf.* |
| div16 | schematic | the working tree after commit 865cdfe | build/crossings/runs/div16.* |
| group | extracted group, schematic oscillator and bias | commit fc4b13e | build/crossings/runs/group.* |
| cp | schematic | commit fc4b13e | build/crossings/runs/cp.* |
| bias | schematic | the working tree after commit 865cdfe | build/crossings/runs/bias.* |
| hold | schematic | the working tree after commit 865cdfe | build/crossings/runs/hold.* |
| osc | schematic oscillator and bias, extracted group | the working tree after commit 2f98586 | build/crossings/runs/osc.* |

## 2 Figures

The table below gives each figure against the bound that shows the block working. The hold bound is the sequencer's wait of 2497 ns divided by 1.3. The group bench is bench divider with nominal devices, driven by the oscillator in the band nearest 4.0 GHz, and is held to the specification's quadrature and duty limits.

| Bench | Figure | Bound | slow_cold | fast_hot_low | fast_passives_high | slow_passives_low |
|---|---|---|---|---|---|---|
| refbuf | duty_pct | 45 to 55 | 50.63 met | 49.85 met | 50.51 met | 49.96 met |
| refbuf | f_logic_mhz | 61.9 to 63.1 | 62.5 met | 62.5 met | 62.5 met | 62.5 met |
| div16 | ratio_1g7 | 15.9 to 16.1 | 16 met | 16 met | 16 met | 16 met |
| div16 | ratio_2g0 | 15.9 to 16.1 | 16 met | 16 met | 16 met | 16 met |
| div16 | ratio_2g3 | 15.9 to 16.1 | 16 met | 16 met | 16 met | 16 met |
| group | quad_err_deg | at most 3 | run failed | 0.3832 met | 0.2496 met | 0.6357 met |
| group | duty_min_pct | at least 48 | run failed | 50.43 met | 50.38 met | 49.45 met |
| group | duty_max_pct | at most 52 | run failed | 50.45 met | 50.41 met | 49.48 met |
| group | f_osc_ghz | 3.9 to 4.1 | run failed | 4 met | 4.001 met | 3.995 met |
| cp | cp_mismatch_pct | at most 2 | 0.5824 met | 0.4963 met | 0.4327 met | 0.3661 met |
| cp | pfd_reset_ps | 100 to 300 | 276.9 met | 169.9 met | 164.6 met | 216.1 met |
| bias | vmid_share | 0.49 to 0.51 | 0.5 met | 0.5 met | 0.5 met | 0.5 met |
| bias | settle_ns | at most 500 | 302 met | 209.1 met | 301.1 met | 201.5 met |
| hold | settle_4mv_lo_ns | at most 1921 | 1360 met | 723.5 met | 1146 met | 738.8 met |
| hold | settle_4mv_hi_ns | at most 1921 | 1770 met | 726.9 met | 1160 met | 744.9 met |
| osc | f_low_ghz | at most 3.9 | 3.373 met | 3.698 met | 3.359 met | 3.683 met |
| osc | f_high_ghz | at least 4.1 | 4.595 met | 4.704 met | 4.551 met | 4.685 met |
| osc | overlap_pct | at least 30 | 84.61 met | 82.66 met | 82.44 met | 83.34 met |
| osc | reach_mhz | at least 70 | 102 met | 119 met | 97.69 met | 126.9 met |
| osc | monotonic | at least 1 | 1 met | 1 met | 1 met | 1 met |

Figures outside their bound, missing or not run: 4.

## 3 Open cases

Each bench and crossing with a figure not met is listed below with the design note that gives its cause.

| Bench | Crossing | Figures not met | Design note |
|---|---|---|---|
| group | slow_cold | all, run failed | Phase buffers do not toggle at slow_cold on the bias's 34 uA |
