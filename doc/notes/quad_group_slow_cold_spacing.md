# Drawn group with 4 um clock fingers loses spacing margin at slow_cold

The divider leaf and the feed buffer leaf were redrawn to the schematics with 4 um clock-pair fingers and the res_high_po feed buffer. The divider's clock rows take 4 um fingers and their dummies, and everything above them is lifted by 2 um, so the leaf grows from 30.4 x 48.1 um to 30.4 x 50.1 um. The feed buffer gains a third inverter column and two 0.69 um load resistors in place of its pfet loads and their n-well, so it grows from 19.3 x 11.8 um to 25.4 x 11.8 um. Both still fit their places, so the group keeps its 140.4 x 60.2 um (8452.1 um2) and the phase buffers keep their positions. DRC and LVS of the group passed at the first build, and the uncrossed Ib fault is still caught by LVS.

Row quadrature_drawn still passes, but its worst corner moved from 0.61 to 0.89 degree at slow_cold, against a limit of 1.0 degree. The error at slow_cold is a shift of clk_ib and clk_qb by about 0.85 degree from clk_i and clk_q, with Q itself in place, so both latches' outputs lose the same half-period balance (duty 51.48 to 51.96 %).

## Figures

The row per corner, from `signoff run signoff/ducq4_quad.toml` on the extracted group of the commit that adds this note (branch layout_div2_fbbuf), is given below. The figures before are those of the README for the extracted group before the redraw. A direct run of the earlier extraction at slow_cold gave 0.60 degree.

| Corner | Before (deg) | After (deg) |
|---|---|---|
| tt | 0.21 | 0.22 |
| slow | 0.37 | 0.35 |
| fast | 0.18 | 0.15 |
| slow_cold | 0.61 | 0.89 |

The deck of bench quad at slow_cold was run directly on four combinations of the old and new divider and feed buffer, each from its schematic and from its extraction, to find where the shift comes from. Mixed combinations are not valid designs and were built only for this comparison. The table gives the rising edges of clk_q, clk_ib and clk_qb after clk_i.

| Divider | Feed buffer | Schematic (deg) | Extraction (deg) |
|---|---|---|---|
| old | old | 90.30, 180.54, 270.24 | 90.60, 180.22, 269.90 |
| old | new | 89.91, 180.05, 270.12 | 90.20, 180.18, 270.25 |
| new | old | 90.21, 180.53, 270.37 | 90.32, 180.59, 270.30 |
| new | new | 89.95, 180.31, 270.41 | 90.03, 180.88, 270.85 |

Neither redrawn leaf alone moves the edges much from its schematic. The latch outputs carry the same wire as before (ip 42.96 fF and in 42.61 fF, against 43.00 and 42.69 fF), and the feed buffer couples 0.12 fF from inp to ap and 0.11 fF from inn to an. The shift appears only with both new leaves, so it follows the operating point at slow_cold rather than an unequal wire. A likely term is the feed buffer's own imbalance, because only ap carries the slicer's coupling cap, so inp and inn see different Miller loads, and the extraction adds 6.7 fF of wire to ap (2.9 fF of it to x) against 2.0 fF to an.

## Open

The cause is not yet pinned down. The row is met at every corner, with 0.11 degree of margin at slow_cold.
