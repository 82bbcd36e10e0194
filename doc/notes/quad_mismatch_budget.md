# Quadrature path mismatch budget

The phase spacing of the drawn group missed row quadrature by about 1 degree after six resizings made without a budget. This note gives the budget of the group as drawn on commit 75d0127, the stage-by-stage plan that came from it, and what closing the budget would take.

## 1 Method

Bench budget (benches/budget.py, `signoff sim benches/blocks.toml budget --corner CORNER`) runs the group's merged-finger extraction from the clean 4.0 GHz clock of bench quad (0.3 V a side through 100 Ohm), with 50 uA into a w=4, l=0.5 diode on vbn_div and on vbn_buf, the four phases into 100 fF and the feed outputs into 8 fF. Each transistor is moved in turn by one sigma of its threshold and, in a run of its own, by one sigma of its current factor. Each run is 16 ns long, and the rising and falling edge of every phase and the latch crossings are averaged over the last four periods. A shift is the difference from the nominal run. The shifts of the four adjacent spacings (rising edges, as row quadrature reads them) and of the four duty cycles are summed by root sum of squares over the devices of each stage and over the whole group.

The threshold sigma is the mismatch term of the kit's own delvto expression in the library that the sign-off samples draw from (libs.tech/combined), evaluated for each extracted device. For nfet_01v8 that term carries the kit's geometry factor, which is taken at the width of one finger. The group's fingers are 2 um wide at l=0.15, where the factor is 1.83, so an nfet's threshold sigma on the extraction is 1.83 times the plain area law (4.58 mV for 12 um of width, against 2.50 mV). The schematic, written with total widths, gets a factor of 1.44 for the same device, which is part of the 1.3 to 1.5 times that the extraction was found to add. That library draws no current-factor mismatch, so the current factor is moved through the mobility by the toxe slope of the kit's reference models (0.34% um for nfets, 0.44% um for pfets) and reported apart. It adds under 2% to every sum, and the figures below are thresholds only, as the samples draw them.

Power is the mean current from vdd into every device with a terminal on it, times the supply, in the nominal run. The stages add up to the group's supply current within 1%.

## 2 Budget of the group as drawn

The table below gives runs budget_tt and budget_slow_cold (extraction of the layout of commit 75d0127, bench code of commit 70ad4ae). The spacing column is the largest of the four adjacent spacings' sigmas that the stage causes, the edge column the largest sigma of a rising output edge, and the duty column the largest of the four duty sigmas. The phase buffers are alike, so the I buffer stands for all four.

| Stage | Spacing, tt (deg) | Edge, tt (ps) | Duty, tt (%) | Power, tt (mW) | Spacing, slow_cold (deg) | Edge, slow_cold (ps) | Duty, slow_cold (%) | Power, slow_cold (mW) |
|---|---|---|---|---|---|---|---|---|
| Divider master latch | 0.808 | 1.129 | 0.043 | 2.77 | 1.184 | 1.643 | 0.168 | 2.17 |
| Divider slave latch | 0.816 | 1.133 | 0.043 | 2.77 | 1.188 | 1.650 | 0.167 | 2.17 |
| Buffer input stage | 0.287 | 0.496 | 0.064 | 0.70 | 1.353 | 2.276 | 0.175 | 0.63 |
| Buffer slicers | 0.556 | 0.778 | 0.140 | 0.90 | 1.340 | 1.885 | 0.276 | 0.41 |
| Buffer second stage | 0.435 | 0.608 | 0.156 | 1.12 | 0.851 | 1.187 | 0.316 | 0.85 |
| Buffer cross-coupled pair | 0.066 | 0.093 | 0.050 | 0.18 | 0.113 | 0.158 | 0.073 | 0.18 |
| Buffer output driver | 0.153 | 0.213 | 0.080 | 0.85 | 0.309 | 0.426 | 0.128 | 0.74 |
| Feed buffer input stage | 0.023 | 0.031 | 0.004 | 0.25 | 0.105 | 0.101 | 0.008 | 0.22 |

The sums against the plan's targets follow.

| Figure | tt | slow_cold | Target |
|---|---|---|---|
| Divider's share of a spacing (deg) | 1.15 | 1.68 | 0.45 |
| One buffer's share of a spacing (deg) | 0.78 | 2.11 | 0.42 |
| Spacing sigma of the group (deg) | 1.62 | 3.46 | 0.75 |
| Duty sigma of a phase (%) | 0.25 | 0.51 | 0.4 |
| Group power (mW) | 21.2 | 16.3 | |
| Nominal spacing error (deg) | 0.21 | 0.60 | |

At tt the sum is consistent with the 30-sample runs of bench divider, whose worst spacing error of 4.08 degrees is 2.5 times 1.62. Four devices set most of the divider's share: the clock pairs of both latches, 0.53 to 0.57 degree each, ahead of the triode loads at 0.24 degree each. In each buffer the rising output edge comes from half A alone, through its slicer pfet (0.41 degree), second-stage nfet (0.43), slicer nfet (0.35) and the input pair (0.26 each). Half B and the cross-coupled pair contribute little, so the two halves do not average each other's mismatch. At slow_cold every edge is slower and the buffer's share grows 2.7 times, mostly in its input stage, where the triode loads are 40% weaker than at tt.

## 3 Plan

The spacing budget cannot be closed by this topology inside the power row (section 4), so the rebuild takes the cuts that cost no power and the functional repairs, and records what is left.

| Stage | Change | Measured on the extraction at tt, by netlist edit |
|---|---|---|
| Divider clock pairs | twice the area, 24 um in 4 um fingers | divider's share 1.15 to 0.77 deg |
| Buffer input stage | res_high_po loads, tail from the pump reference (vmid / Rref) | buffer's share 0.78 to 0.73 deg |
| Buffer slicers and second stage | coupling cap 50 to 98 fF, nfets in 4 um fingers | buffer's share 0.73 to 0.60 deg |
| Buffer driver | nfet 9 to 9.5 um, duty centred between slow and fast | duty means 49.5, 51.0, 48.9 and 49.0% at tt, slow, fast and slow_cold |
| Feed buffer | res_high_po loads, slicer doubled and on ap, a second stage | toggles at slow_cold |

The tail reference and res_high_po loads are the bias that holds each buffer's swing: the swing is the tail current times a load of the same resistor as Rref, so it follows vmid alone, and the load's time constant does not grow at the cold corner as a triode pfet's does. The divider keeps its triode loads and constant-gm reference, on which it divides at slow_cold. With the changes above the estimate at tt is a spacing sigma of 1.15 degrees (0.77 and twice 0.60 summed), against 1.62.

## 4 What closing would take

At a fixed edge slope a sigma falls as the square root of the area, and at a fixed area it falls with the slope, which the current sets. The tt figures after the plan need a cut of 1.7 in the divider and 1.4 in each buffer. By area alone that is 2.9 times the divider's clock pairs and loads (the 72 fF coupling then passes less of the clock to the larger gates, so the cut does not come out in full: twice the clock pairs' area gave 1.49 of the 1.63 expected) and 2.0 times the buffer's input pair, slicers and second stage, whose gate load slows the edges that set the sensitivity. By current alone it is 1.4 times each buffer's 3.7 mW (about 6 mW more for the four) and 1.7 times the divider's 5.5 mW (about 4 mW more), about 10 mW in all against the 5 mW left under 36 mW at tt. At slow_cold the sigma is 2.1 times that at tt and needs a cut of 4.6 from the drawn group. No resizing of this topology closes the budget at slow_cold inside the power row, so row quadrature stays pending with its best figure.

## 5 Attempts beyond the plan

Each attempt below was judged at tt by netlist edits of the extraction of commit 75d0127 with the plan's buffer changes (scratch decks of bench budget's stand-in bias and clean clock). The buffer's share is that of the I buffer, the power that of the whole group, and the duty means are over the four phases at tt, slow, fast and slow_cold with the references that the bias gives at each corner.

| Attempt | Buffer's share (deg) | Group power (mW) | Duty means (%) |
|---|---|---|---|
| As drawn before, triode loads | 0.78 | 21.06 | 49.8, 51.4, 48.6, 50.7 |
| Plan with a 9 um driver nfet | 0.60 | 21.28 | 49.8, 51.5, 49.2, 49.5 |
| Plan, as drawn, on the core's bias (run budget3_tt) | 0.60 | see section 6 | 49.5, 51.2, 48.9, 51.1 in bench divider |
| Plan, input stages at 10 x 50 uA, loads 1.4 kOhm | 0.59 | 21.94 | 49.2, 50.8, 48.7, 49.1 |
| Plan with a 9 um driver nfet, slicers and second stages at twice the width | 0.48 | 25.31 | 49.7, 51.3, 48.8, 49.0 |
| Plan with a 9 um driver nfet, half A's slicer and second stage at twice the width | 0.50 | 23.31 | 49.7, 51.4, 48.7, 48.6 |
| Plan, slicers and second stages at l=0.3 and twice the width | no edges | | no edges at any corner |

More tail current buys almost nothing, because the slicers' and second stages' own edges, not the input stage's, set the slope at the devices that matter. Twice the slicer and second-stage width cuts the buffer's share by 1.25, for about 1 mW a buffer from their class-A and crowbar current, which the path cannot return. Doubling half A alone costs half as much but widens the duty spread over corners to 2.8%. Longer slicers no longer pass 2 GHz. None of the attempts moves the duty spread between slow and fast below 2.1%, which is the driver's pull-up against pull-down moving with the corner (doc/notes/phbuf_halves_not_closed.md).

## 6 Rebuild as drawn

The changes of section 3 were drawn, with two more found on the way. The feed buffer's coupling cap moved from ap to an, because on ap it loaded the latch's positive output through the pair and put Ib and Qb 0.85 degree late at slow_cold in the group alone (quadrature_drawn 1.02 degrees, 0.71 after). Its slicer went to four times the area, because at 1.4/3.2 um its own mismatch kept the feed output or its dummy from the logic low in 7 of 30 slow_cold samples. The divider's tails were given the pump reference as well, which raises them from 34 to 42 uA at slow_cold and lowers them from 51 to 39 uA at slow.

Bench divider on the extraction with 30 samples gave the spread below (runs div30b_CORNER on the cells of commit 5d7cf94, before the feed buffer's larger slicer, which moves no phase figure at slow_cold). The spacing error is each adjacent spacing, averaged over the five measured periods, less 90 degrees.

| Corner | Spacing sigma (deg) | Worst spacing error (deg) | Duty mean (%) | Duty sigma (%) | Duty range (%) |
|---|---|---|---|---|---|
| tt | 0.97 | 3.17 | 49.55 | 0.24 | 48.97 to 50.12 |
| slow | 1.11 | 3.39 | 51.20 | 0.31 | 50.47 to 51.94 |
| fast | 0.73 | 2.08 | 48.93 | 0.19 | 48.42 to 49.47 |
| slow_cold | 3.45 | 8.41 | 51.13 | 0.81 | 49.07 to 53.02 |

Before the rebuild the same bench gave a spacing sigma of 1.26 to 1.55 degrees at tt, slow and fast, and no phases at slow_cold in 25 samples. In these runs duty_low is met at all four corners, duty_high at all but slow_cold, and feed_misses at all but slow_cold, where the larger slicer then brought it to 0 in every sample (run div30c_slow_cold). The whole `.ci/run` on commit 1a12424, with the larger slicer, meets duty_low and feed_misses at all four corners and duty_high at tt and fast, with 52.002% in one slow sample (section 7). Quadrature misses by one sample of 30 at tt (3.18 degrees) and at slow (3.40 degrees), and by 24 samples at slow_cold, where the measured sigma of 3.45 degrees is what the budget of section 2 gave. Every edge is slower at slow_cold, where the triode loads of the divider are weakest; the previous extraction's latches free-ran at 1.32 to 1.63 GHz there (doc/notes/div2_extracted_rate.md), far from the 2 GHz that the tank pulls them to.

From a clean 4.0 GHz clock on the core's bias at slow_cold (42 uA on both references), the drawn group divides and every phase and both feed outputs toggle down to 0.1 V a side, 0.2 V peak differential, and stop at 0.07 V. The tank gives 0.46 V peak differential there in bench divider. The duty cycle of that deck moves with the clock's amplitude, from 49.5% at 0.1 V a side to 51.3% at 0.3 V.

## 7 Budget on the redrawn group

The whole `.ci/run` on commit 1a12424 gives a worst spacing error of 3.04, 3.33, 2.32 and 8.47 degrees at tt, slow, fast and slow_cold, with 1, 1, 0 and 24 samples over 3 degrees, duty cycles of 49.03 to 50.22, 50.45 to 52.002, 48.54 to 49.50 and 48.73 to 52.70%, and no feed miss in any sample. Bench budget on the redrawn group, on the core's bias, gives the sums below (runs budget3_tt and budget3_slow_cold on commit 1a12424), against the sigmas of the 30-sample runs in the whole `.ci/run` on that commit. The group's power includes its load resistors.

| Figure | tt, budget | tt, measured | slow_cold, budget | slow_cold, measured |
|---|---|---|---|---|
| Divider's share of a spacing (deg) | 0.84 | | 0.99 | |
| One buffer's share of a spacing (deg) | 0.60 | | 2.09 | |
| Spacing sigma (deg) | 1.21 | 1.05 | 3.13 | 3.17 |
| Duty sigma (%) | 0.19 | 0.21 | 0.57 | 0.67 |
| Group power (mW) | 22.7 | | 16.4 | |

Each phase buffer now draws 3.78 mW at tt (input stage 0.68, slicers 0.94, second stage 1.13, cross-coupled pair 0.18, driver 0.86) and the divider 6.10 mW. The divider's share is 0.84 degree against the 0.77 that the netlist edit of section 3 gave on the stand-in references, At slow_cold the buffer's share stays near 2.1 degrees: its input stage's part fell from 1.35 to 0.90 degree with the resistor loads, while the slicers' rose from 1.34 to 1.56 and the second stage's from 0.85 to 1.00 on the 42 uA that the bias gives there, against the 50 uA of the earlier run.

## 8 Rebuild for slicer headroom and clock slope

The budget of section 7 left each buffer at 0.60 degree at tt and 2.09 at slow_cold, and the divider at 0.84 and 0.99, against 0.35 and 0.55. At ss, -40 C and 1.71 V the standard thresholds at the slicer's finger width sum to about 1.72 V, so the self-biased slicers ran in weak inversion there. The candidates below were judged before anything was redrawn.

### 8.1 Method

Each candidate is a netlist edit of the drawn group's extraction (commit 3410d99). The leaves to be changed are taken out of the extraction and their candidate schematics put in their place, with each finger written as the extraction writes it (w of one finger, m and mult for the count) and each internal net carrying the wiring capacitance that the extraction gives the same net. The divider's outputs, the buffers' inputs and the wiring between them stay as extracted. Each device of the I buffer, or of the divider, is then moved by one sigma of its threshold as in bench budget, with the kit's own mismatch term for each model (nfet_01v8_lvt and pfet_01v8_lvt have a plain area law of 5.46 and 10.89 mV um), on the core's bias and the clean 4.0 GHz clock of bench budget. The duty means at slow and fast come from nominal runs of the same netlists. These runs were made by a scratch script that is not kept in the project. With the schematic buffers of section 7 put back in, it gives 0.64 and 2.44 degrees for a buffer at tt and slow_cold, and the unchanged divider 0.82 and 0.89, against bench budget's 0.60, 2.09, 0.84 and 0.99 on the drawn group, so it ranks the candidates on the same scale within about 15%.

### 8.2 Candidates

The table gives each candidate's share of a spacing at tt and slow_cold, the group's power at tt and the four phases' mean duty at tt, slow, fast and slow_cold. Power is the group's mean supply current from the clean clock, with the bias. The buffer candidates keep the divider as drawn, and the divider candidates keep the buffers of section 7.

| Candidate | Buffer, tt (deg) | Buffer, slow_cold (deg) | Divider, tt (deg) | Divider, slow_cold (deg) | Power, tt (mW) | Duty means (%) |
|---|---|---|---|---|---|---|
| As drawn (schematic buffers) | 0.64 | 2.44 | 0.82 | 0.89 | 22.94 | 49.5, 51.2, 48.9, 51.1 |
| lvt slicers 8/16 um, pfet at l=0.35 | 0.49 | 0.78 | | | 26.12 | 50.5, 51.1, 50.6, 50.8 |
| lvt nfet 8 um, standard pfet 16 um | 0.53 | 1.50 | | | 23.91 | 47.6, 49.1, 47.9, |
| lvt slicers 4/8 um | 0.63 | 1.05 | | | 23.09 | 50.1, 50.4, 50.3, 51.4 |
| lvt slicers 6/12 um | 0.53 | 0.88 | | | 24.50 | 50.4, 50.9, 50.5, 51.0 |
| lvt slicers 4/8 um, input pair 8 um | 0.60 | 1.04 | | | 23.12 | 50.2, 50.5, 50.3, 51.3 |
| Divider schematic as drawn | | | 0.85 | 0.98 | 23.23 | 49.7, 51.2, 49.1, 51.5 |
| Coupling 144 fF | | | 0.65 | 0.68 | 23.28 | 49.5, 51.2, 48.9, 51.7 |
| Coupling 144 fF, clock pairs 48 um | | | 0.55 | 0.64 | 23.46 | 49.6, 51.3, 49.0, 52.4 |

The gate-to-tank amplitude ratio of the clock coupling was read from the same transients, as the peak-to-peak differential swing at the clock gates against the tank's. It is 0.48 at tt and 0.50 at slow_cold with 72 fF on the 24 um pairs, 0.64 at tt with 144 fF on the same pairs, and 0.51 at tt and 0.53 at slow_cold with 144 fF on 48 um pairs, whose gates take most of what the larger coupling adds. The 48 um pairs' cut therefore comes from their area at the same slope.

The low-threshold slicers keep about 0.45 V of overdrive at slow_cold and cut the buffer's share there by 2.8 times at 6/12 um. They also take most of the corner out of the duty cycle, because the duty that a self-biased slicer gives follows where its trip point sits against the middle of its output swing, which the lvt pair holds better. An lvt nfet with a standard pfet keeps the weak pfet at slow_cold and moves the duty by 2.4%. At 8/16 um the lvt slicers cost 0.8 mW a buffer, 3.2 mW for the four, against the 2 mW that the loop has under 34 mW at tt; at 4/8 um they leave slow_cold 20% worse than at 6/12 um. The larger input pair does not repay its load on the divider. The second stages and drivers stay on standard devices.

### 8.3 Chosen design

The design takes the 6/12 um lvt slicers, with the pfet at its least length of 0.35 um, the 144 fF coupling with 48 um clock pairs, in 8 um fingers so that the divider's rows keep their width, and an 11 um driver nfet that centres the duty. The table gives its netlist-edit figures.

| Figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| One buffer's share of a spacing (deg) | 0.51 | | | 0.86 |
| Divider's share of a spacing (deg) | 0.52 | | | 0.64 |
| Spacing sigma, both summed (deg) | 0.89 | | | 1.38 |
| Duty means of the four phases (%) | 49.60 to 49.65 | 50.02 to 50.05 | 49.83 to 49.88 | 50.34 to 50.47 |
| Group power (mW) | 24.88 | | | 18.41 |

Every duty mean lies within 49.5 to 50.5%, so no correction and no added stage is needed. The group's power at tt rises by 1.94 mW, which takes the loop to about 33.9 mW against the 34 mW aim. At slow_cold the buffer's share is still 2.5 times its 0.35 degree target, so row quadrature is not expected to close there.

### 8.4 Attempts on the chosen design

Three attempts by netlist edit of the chosen design aimed at the shares left at slow_cold, where the buffer's share is set by the lvt slicer pfet (0.50 degree), the second-stage nfet (0.38), the input pair (0.38), the slicer nfet (0.31) and the driver pfet (0.29), and the divider's by its four triode loads (0.39 to 0.41 each).

| Attempt | Buffer, tt (deg) | Buffer, slow_cold (deg) | Divider, tt (deg) | Divider, slow_cold (deg) | Power, tt (mW) |
|---|---|---|---|---|---|
| Chosen design | 0.51 | 0.86 | 0.52 | 0.64 | 24.88 |
| Second stages at twice the width | 0.52 | 0.80 | | | 26.00 |
| Second stages at half the width | 0.69 | 0.95 | | | 24.29 |
| lvt slicers at 10/0.25 and 17/0.5 um, twice the area | 0.55 | 0.97 | | | 24.59 |
| Divider triode loads at 17.6/0.3 um, four times the area | | | 0.52 | 0.60 | 24.88 |

None moves a share by more than 10% at slow_cold. A larger second stage loads the slicer's output by what its area saves, a smaller one slows the driver's input, longer slicers pass less of the coupled swing to their larger gates, and the divider's loads, four times larger, load its outputs as much. Closing slow_cold on this topology would need each of the buffer's five edge-setting devices at about six times its area at the same edge slopes, which the slopes do not survive, or, since at a fixed area a share falls with the edge slope that the current sets, about 2.5 times the current of the slicers and second stages, some 15 mW more for the four buffers at tt against the 2 mW left under the 34 mW aim.

### 8.5 The drawn rebuild

The changed leaves were redrawn by their scripts. The phase buffer keeps its footprint, and the divider grew from 50.1 to 54.1 um in height for the 8 um clock fingers, with the 8.5 um caps turned a quarter at its edges. The group's extraction then showed that merging parallel fingers kept only one finger's junction areas, which put unequal areas on mirror nets (doc/notes/quad_extract_merged_junction_areas.md); with that mended, quadrature_drawn is 0.11 degree at tt.

Bench budget on the drawn group (runs budget4_tt and budget4_slow_cold, commit cdf266f, the core's bias) gives the sums below, against the measured sigmas of bench divider's 30 samples (runs div2_CORNER, commit cdf266f) and of 100 samples (runs div100_tt and div100_slow_cold, same commit).

| Figure | Target | tt, budget | tt, 30 samples | tt, 100 samples | slow_cold, budget | slow_cold, 30 samples | slow_cold, 100 samples |
|---|---|---|---|---|---|---|---|
| Divider's share of a spacing (deg) | 0.55 | 0.55 | | | 0.94 | | |
| One buffer's share of a spacing (deg) | 0.35 | 0.48 | | | 0.85 | | |
| Spacing sigma (deg) | 0.75 | 0.90 | 0.76 | 0.94 | 1.43 | 1.51 | 1.60 |
| Worst spacing error (deg) | | | 2.25 | 3.26 | | 4.27 | 5.07 |
| Duty sigma (%) | under 0.4 | 0.21 | 0.20 | 0.22 | 0.32 | 0.40 | 0.42 |
| Duty mean (%) | 49.5 to 50.5 | 49.5 | 49.38 | 49.41 | 50.6 to 50.7 | 50.65 | 50.71 |
| Group power (mW) | | 24.57 | | | 18.13 | | |

At tt the buffer's share is 0.48 degree: second stage 0.31, input stage 0.21 to 0.24, slicers 0.23, driver 0.15 and cross-coupled pair 0.05, each the largest over the four buffers. Each phase buffer draws 4.19 mW (input stage 0.68, slicers 1.32, second stage 1.12, cross-coupled pair 0.20, driver 0.87) and the divide-by-2 6.32 mW. At slow_cold the buffer's share is 0.85 degree (slicers 0.55, input stage up to 0.41, second stage 0.39, driver 0.30), and the divider's 0.94 degree is set by its four triode loads at 0.45 to 0.47 each, where the netlist edit of section 8.3 gave 0.64. The loads at four times their area moved that share only from 0.64 to 0.60 in the netlist edit of section 8.4, because their own capacitance slows the latch outputs by what their area saves, so a divider on target at slow_cold needs more swing from the tank there or loads that do not weaken at the cold corner, such as the buffers' res_high_po. The input stage's share of up to 0.41 degree differs between the I and Ib buffers, because the budget's device matching cannot tell the two buffers' input pairs apart across their coupling caps; the sum of both is what the spacing sees. The 30 samples of CI drew a sigma at tt below the budget's, and 100 samples show it: the worst spacing error grows from 2.25 to 3.26 degrees, and 3 of 100 samples miss row quadrature at tt, as 19 of 100 do at slow_cold. The lowest duty cycle over 100 samples is 48.72% at tt and the highest 51.84% at slow_cold.

The sign-off samples draw the kit's threshold mismatch for the low-threshold devices as for the others: the same library's delvto of nfet_01v8_lvt and pfet_01v8_lvt carries its own AGAUSS term, and in two samples of the tt header an lvt slicer nfet of the extraction took +14.5 and +2.3 mV, and an lvt slicer pfet -8.1 and -9.8 mV, against sigmas of 5.8 and 5.3 mV.
