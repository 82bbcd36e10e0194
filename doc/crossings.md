# ducq4 crossings

## 1 Runs

Each block's shortest bench was run once at each crossing of the specification's ranges by `make crossings` (benches/crossings.py, configuration benches/crossings.toml). The corners are ss at 1.71 V and -40 C with res and cap high (slow_cold), ff at 1.71 V and 125 C with res and cap low (fast_hot_low), ff at 1.89 V and -40 C with res and cap high (fast_passives_high), and ss at 1.71 V and 125 C with res and cap low (slow_passives_low). The divider group and the oscillator run from the extractions of their drawn layouts, as in sign-off, and every other block from its schematic with estimated wire loads. The table below gives the netlist and the source tree of each bench's runs.

| Bench | Netlist | Run on | Run folders |
|---|---|---|---|
| refbuf | schematic | commit ba3aa8e | build/crossings/runs/refbuf.* |
| div16 | schematic | commit ba3aa8e | build/crossings/runs/div16.* |
| group | extracted group and oscillator, schematic bias | commit ba3aa8e | build/crossings/runs/group.* |
| group_samples | extracted group and oscillator, schematic bias, 30 mismatch samples | commit ba3aa8e | build/crossings/runs/group_samples.* |
| cp | schematic | commit ba3aa8e | build/crossings/runs/cp.* |
| bias | schematic | commit ba3aa8e | build/crossings/runs/bias.* |
| hold | schematic | commit ba3aa8e | build/crossings/runs/hold.* |
| varbias | schematic | the working tree after commit ba3aa8e | build/crossings/runs/varbias.* |
| osc | extracted oscillator and group, schematic bias | commit ba3aa8e | build/crossings/runs/osc.* |

## 2 Figures

The table below gives each figure against the bound that shows the block working. The hold bound is the sequencer's wait of 3434 ns divided by 1.3. The group bench is bench divider with nominal devices, driven by the oscillator in the band nearest 4.0 GHz, and is held to the specification's quadrature and duty limits. The group_samples bench is the same with 30 fixed-seed mismatch samples, and each of its figures is the worst sample's.

| Bench | Figure | Bound | slow_cold | fast_hot_low | fast_passives_high | slow_passives_low |
|---|---|---|---|---|---|---|
| refbuf | duty_pct | 45 to 55 | 50.63 met | 49.85 met | 50.51 met | 49.96 met |
| refbuf | f_logic_mhz | 61.9 to 63.1 | 62.5 met | 62.5 met | 62.5 met | 62.5 met |
| div16 | ratio_1g7 | 15.9 to 16.1 | 16 met | 16 met | 16 met | 16 met |
| div16 | ratio_2g0 | 15.9 to 16.1 | 16 met | 16 met | 16 met | 16 met |
| div16 | ratio_2g3 | 15.9 to 16.1 | 16 met | 16 met | 16 met | 16 met |
| group | quad_err_deg | at most 3 | 0.6141 met | 0.1991 met | 1.364 met | 0.3967 met |
| group | duty_min_pct | at least 48 | 50.46 met | 49.52 met | 50.04 met | 50.35 met |
| group | duty_max_pct | at most 52 | 50.6 met | 49.54 met | 50.1 met | 50.4 met |
| group | f_osc_ghz | 3.9 to 4.1 | 4.009 met | 3.986 met | 3.977 met | 3.989 met |
| group_samples | quad_err_deg | at most 3 | 3.303 missed | 3.253 missed | 4.347 missed | 2.903 met |
| group_samples | duty_min_pct | at least 48 | 49.7 met | 48.71 met | 49.52 met | 49.43 met |
| group_samples | duty_max_pct | at most 52 | 51.4 met | 50.13 met | 50.55 met | 51.09 met |
| group_samples | f_osc_ghz | 3.9 to 4.1 | 3.96 met | 4.023 met | 3.964 met | 4.021 met |
| cp | cp_mismatch_pct | at most 2 | 0.5894 met | 0.6781 met | 0.4945 met | 0.3625 met |
| cp | pfd_reset_ps | 100 to 300 | 277.4 met | 170.3 met | 165 met | 216.8 met |
| bias | vmid_share | 0.49 to 0.51 | 0.5 met | 0.5 met | 0.5 met | 0.5 met |
| bias | settle_ns | at most 500 | 219 met | 164 met | 166.6 met | 189.3 met |
| hold | settle_4mv_lo_ns | at most 2642 | 2150 met | 1180 met | 1829 met | 1204 met |
| hold | settle_4mv_hi_ns | at most 2642 | 2677 missed | 1184 met | 1849 met | 1213 met |
| varbias | settle_5mv_tail_gate_ns | at most 2642 | 261.6 met | 168.8 met | 248.4 met | 183.4 met |
| varbias | settle_5mv_vvar_filtered_ns | at most 2642 | 733.6 met | 423.8 met | 600.4 met | 427.4 met |
| varbias | settle_5mv_low_tap_ns | at most 2642 | 548.6 met | 358.8 met | 499.4 met | 414.4 met |
| varbias | settle_5mv_high_tap_ns | at most 2642 | 988.6 met | 544.8 met | 974.4 met | 551.4 met |
| osc | f_low_ghz | at most 3.9 | 3.382 met | 3.662 met | 3.377 met | 3.675 met |
| osc | f_high_ghz | at least 4.1 | 4.549 met | 4.627 met | 4.519 met | 4.614 met |
| osc | overlap_pct | at least 30 | 81.94 met | 85.08 met | 79.84 met | 84.83 met |
| osc | reach_mhz | at least 70 | 99.02 met | 134 met | 96.03 met | 127.2 met |
| osc | monotonic | at least 1 | 1 met | 1 met | 1 met | 1 met |

Figures outside their bound, missing or not run: 4.

## 3 Open cases

Each bench and crossing with a figure not met is listed below with the design note that gives its cause.

| Bench | Crossing | Figures not met | Design note |
|---|---|---|---|
| group_samples | slow_cold | quad_err_deg missed | Quadrature path mismatch budget |
| group_samples | fast_hot_low | quad_err_deg missed | Quadrature path mismatch budget |
| group_samples | fast_passives_high | quad_err_deg missed | Quadrature path mismatch budget |
| hold | slow_cold | settle_4mv_hi_ns missed | Hold settling at slow_cold over the wait's margin with R1 at 5.9 kOhm |
