# ducq4 crossings

Each block's own bench was run once at each crossing of the specification's ranges by `make crossings` (benches/crossings.py), the last of them on commit 9f8dd40-dirty, on the schematic. The corners are ss at 1.71 V and -40 C with res and cap high (slow_cold), ff at 1.71 V and 125 C with res and cap low (fast_hot_low), ff at 1.89 V and -40 C with res and cap high (fast_passives_high), and ss at 1.71 V and 125 C with res and cap low (slow_passives_low). The table below gives each figure against the bound that shows the block working.

| Bench | Figure | Bound | slow_cold | fast_hot_low | fast_passives_high | slow_passives_low |
|---|---|---|---|---|---|---|
| refbuf | duty_pct | 45 to 55 | 50.63 met | 49.84 met | 50.51 met | 49.95 met |
| refbuf | f_logic_mhz | 61.9 to 63.1 | 62.5 met | 62.5 met | 62.5 met | 62.5 met |
| div16 | ratio_1g7 | 15.9 to 16.1 | 16 met | 16 met | 16 met | 16 met |
| div16 | ratio_2g0 | 15.9 to 16.1 | 16 met | 16 met | 16 met | 16 met |
| div16 | ratio_2g3 | 15.9 to 16.1 | 16 met | 16 met | 16 met | 16 met |
| div2 | quad_err_deg | at most 3 | 0.1138 met | 0.036 met | 0.0864 met | 0.0936 met |
| div2 | duty_min_pct | at least 48 | 52.58 met | 51.14 met | 50.1 met | 49.65 met |
| div2 | duty_max_pct | at most 52 | 52.85 missed | 51.15 met | 50.13 met | 49.66 met |
| div2 | div16_ratio | 15.9 to 16.1 | 16 met | 16 met | 16 met | 16 met |
| cp | cp_mismatch_pct | at most 2 | 0.5796 met | 0.6667 met | 0.4732 met | 0.362 met |
| cp | pfd_reset_ps | 100 to 300 | 307.7 missed | 189.6 met | 185.4 met | 242.8 met |
| bias | vmid_share | 0.49 to 0.51 | 0.5 met | 0.5 met | 0.5 met | 0.5 met |
| bias | settle_ns | at most 500 | 587.5 missed | 229.5 met | 405.5 met | 269.5 met |
| hold | settle_4mv_lo_ns | at most 2497 | 2061 met | 1122 met | 1750 met | 1145 met |
| hold | settle_4mv_hi_ns | at most 2497 | 2607 missed | 1126 met | 1771 met | 1155 met |
| osc | f_low_ghz | at most 3.9 | 3.379 met | 3.706 met | 3.379 met | 3.71 met |
| osc | f_high_ghz | at least 4.1 | 4.611 met | 4.719 met | 4.586 met | 4.686 met |
| osc | overlap_pct | at least 30 | 84.63 met | 82.62 met | 82.34 met | 82.47 met |
| osc | reach_mhz | at least 70 | 102.4 met | 119.6 met | 100.6 met | 123.8 met |
| osc | monotonic | at least 1 | 1 met | 1 met | 1 met | 1 met |

Figures outside their bound, missing or not run: 4.
