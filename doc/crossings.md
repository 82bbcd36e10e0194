# ducq4 crossings

## 1 Runs

Each block's shortest bench was run once at each crossing of the specification's ranges by `make crossings` (benches/crossings.py, configuration benches/crossings.toml). The corners are ss at 1.71 V and -40 C with res and cap high (slow_cold), ff at 1.71 V and 125 C with res and cap low (fast_hot_low), ff at 1.89 V and -40 C with res and cap high (fast_passives_high), and ss at 1.71 V and 125 C with res and cap low (slow_passives_low). The divider group runs from the extraction of its drawn layout, as in sign-off, and every other block from its schematic with estimated wire loads. The table below gives the netlist and the source tree of each bench's runs.

| Bench | Netlist | Run on | Run folders |
|---|---|---|---|
| refbuf | schematic | the working tree after commit 975c9ad | build/crossings/runs/refbuf.* |
| div16 | schematic | the working tree after commit 975c9ad | build/crossings/runs/div16.* |
| group | extracted group, schematic oscillator and bias | the working tree after commit 975c9ad | build/crossings/runs/group.* |
| cp | schematic | the working tree after commit 975c9ad | build/crossings/runs/cp.* |
| bias | schematic | the working tree after commit 1c41b77 | build/crossings/runs/bias.* |
| hold | schematic | the working tree after commit 975c9ad | build/crossings/runs/hold.* |
| varbias | schematic | the working tree after commit 1c41b77 | build/crossings/runs/varbias.* |
| osc | schematic oscillator and bias, extracted group | the working tree after commit 975c9ad | build/crossings/runs/osc.* |

## 2 Figures

The table below gives each figure against the bound that shows the block working. The hold bound is the sequencer's wait of 3434 ns divided by 1.3. The group bench is bench divider with nominal devices, driven by the oscillator in the band nearest 4.0 GHz, and is held to the specification's quadrature and duty limits.

| Bench | Figure | Bound | slow_cold | fast_hot_low | fast_passives_high | slow_passives_low |
|---|---|---|---|---|---|---|
| refbuf | duty_pct | 45 to 55 | 50.63 met | 49.85 met | 50.51 met | 49.96 met |
| refbuf | f_logic_mhz | 61.9 to 63.1 | 62.5 met | 62.5 met | 62.5 met | 62.5 met |
| div16 | ratio_1g7 | 15.9 to 16.1 | 16 met | 16 met | 16 met | 16 met |
| div16 | ratio_2g0 | 15.9 to 16.1 | 16 met | 16 met | 16 met | 16 met |
| div16 | ratio_2g3 | 15.9 to 16.1 | 16 met | 16 met | 16 met | 16 met |
| group | quad_err_deg | at most 3 | 0.6161 met | 0.1845 met | 1.376 met | 0.3889 met |
| group | duty_min_pct | at least 48 | 50.62 met | 48.68 met | 49.98 met | 49.72 met |
| group | duty_max_pct | at most 52 | 50.77 met | 48.7 met | 50.02 met | 49.77 met |
| group | f_osc_ghz | 3.9 to 4.1 | 3.975 met | 4.002 met | 4.013 met | 3.994 met |
| cp | cp_mismatch_pct | at most 2 | 0.5894 met | 0.6781 met | 0.4945 met | 0.3625 met |
| cp | pfd_reset_ps | 100 to 300 | 277.4 met | 170.3 met | 165 met | 216.8 met |
| bias | vmid_share | 0.49 to 0.51 | 0.5 met | 0.5 met | 0.5 met | 0.5 met |
| bias | settle_ns | at most 500 | 219 met | 164 met | 166.6 met | 189.3 met |
| hold | settle_4mv_lo_ns | at most 2642 | 2060 met | 1122 met | 1750 met | 1145 met |
| hold | settle_4mv_hi_ns | at most 2642 | 2607 met | 1126 met | 1771 met | 1154 met |
| varbias | settle_5mv_tail_gate_ns | at most 2642 | 278.3 met | 180.7 met | 264.6 met | 198.4 met |
| varbias | settle_5mv_vvar_filtered_ns | at most 2642 | 733.3 met | 423.7 met | 600.6 met | 427.4 met |
| varbias | settle_5mv_low_tap_ns | at most 2642 | 558.3 met | 364.7 met | 509.6 met | 421.4 met |
| varbias | settle_5mv_high_tap_ns | at most 2642 | 991.3 met | 546.7 met | 977.6 met | 553.4 met |
| osc | f_low_ghz | at most 3.9 | 3.347 met | 3.666 met | 3.345 met | 3.67 met |
| osc | f_high_ghz | at least 4.1 | 4.519 met | 4.647 met | 4.501 met | 4.614 met |
| osc | overlap_pct | at least 30 | 84.45 met | 83 met | 82.15 met | 82.9 met |
| osc | reach_mhz | at least 70 | 99.92 met | 118 met | 97.78 met | 121.9 met |
| osc | monotonic | at least 1 | 1 met | 1 met | 1 met | 1 met |

Figures outside their bound, missing or not run: 0.

## 3 Open cases

Every figure was met at every crossing.
