# ducq4 datasheet

## 1 Design

ducq4 is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V. A 125 MHz reference is buffered and compared with the oscillator divided by 32 in a tristate NAND phase-frequency detector. A current-steering charge pump drives a third-order passive filter, whose output vctrl tunes a PMOS cross-coupled LC oscillator through varactors. A CML divide-by-2 makes the four 2.0 GHz phases, each buffered to CMOS into 100 fF, and a feed buffer on the I latch clocks a TSPC divide-by-16 that closes the loop. A second feed buffer on the Q latch, with its own divider, loads the Q latch as the I latch is loaded. The control logic holds the loop open at power-up, chooses one of 16 oscillator bands by counting, closes the loop and flags lock.

The figures in this datasheet come from the whole `.ci/run` on a clean clone of commit 6793111 with an empty HOME, on this machine's 8 cores, with ngspice and the kit's models, unless a table names another run. Each table names its bench and says whether its figures come from the schematic, from an extracted layout, or from the behavioural model, which bench model fits to the block simulations at each corner in the same run. Two blocks are drawn, the divider group and the oscillator, and every bench of the sign-off simulates their extractions. The other analog blocks are simulated from their schematics with estimated wire loads. Noise and jitter figures are estimates (section 6).

## 2 Core ports

The analog core (benches/ducq4_core.spice) has the following ports. The logic of section 7 drives hold, en and the band word.

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ref_clk | in | 121.875 to 128.125 MHz reference |
| hold | in | high: cpout held at vmid |
| en | in | high: detector runs; low: detector held in reset |
| band0 to band3 | in | band word, band0 the LSB; a 1 switches capacitance in |
| clk_i, clk_q, clk_ib, clk_qb | out | 2.0 GHz phases, each into 100 fF |
| clk_logic, clk_fbh | out | reference and divided clock, each divided by 2 |

## 3 Oscillator

The tank is a 1.5 nH off-kit coil, modelled as a pi network with a Q of 10 at 4 GHz and its centre tap at vss, so the tank swings about ground. A 240 um PMOS pair with a 720 um PMOS tail (90 times the 50 uA bias diode) takes 3.34 mA at tt in bench osc. Each side carries three accumulation-mode pfet_01v8 varactors (70, 80 and 90 um at l = 0.5) coupled from the tank through cap_mim_m3_1 and biased near 0.90, 1.17 and 1.53 V at 1.8 V and 27 C. Their wells sit on vctrl, and the three bias points spread the C-V step over the control window, so every band tunes one way. Each gate bias is a res_high_po divider of vdd with a share of the constant-gm current fed into its tap, 40 uA for vvar and the low tap and 10 uA for the high tap, so it rises with temperature (about 1.2, 1.4 and 0.3 mV/K) and follows the varactors' C-V step, which moves up in vctrl as the die cools. The tail's gate and the three varactor biases each reach the oscillator through a filter of 2 MOhm and 3 pF (section 3.2). The bank is four binary pairs of 63 fF units with differential NMOS switches whose nodes are pulled to the inverted bit, so that no junction is forward biased on the negative swing. The oscillator is drawn (section 11), and the figures of this section come from its extraction.

The gain is positive: vctrl up raises the frequency, so the pump's up output raises vctrl. Band code 0000 is the highest band.

The band table below was measured by bench osc at each corner in the whole `.ci/run` on a clean clone of commit 6793111 with an empty HOME (both drawn blocks extracted), biased from ducq4_bias and loaded as in the core: the divider, the four phase buffers into 100 fF, and both feed buffers each driving a ducq4_div16. Each cell gives the frequency in GHz at vctrl 0.4 V, at vmid (vdd/2, interpolated) and at 1.3 V.

| Band | tt low | tt vmid | tt high | slow low | slow vmid | slow high | fast low | fast vmid | fast high |
|---|---|---|---|---|---|---|---|---|---|
| 0000 | 4.226 | 4.426 | 4.633 | 4.135 | 4.343 | 4.540 | 4.329 | 4.530 | 4.717 |
| 0001 | 4.171 | 4.365 | 4.568 | 4.076 | 4.277 | 4.472 | 4.279 | 4.475 | 4.658 |
| 0010 | 4.111 | 4.299 | 4.498 | 4.012 | 4.207 | 4.400 | 4.223 | 4.414 | 4.593 |
| 0011 | 4.060 | 4.243 | 4.438 | 3.956 | 4.145 | 4.335 | 4.177 | 4.362 | 4.537 |
| 0100 | 3.998 | 4.174 | 4.364 | 3.891 | 4.073 | 4.260 | 4.117 | 4.296 | 4.467 |
| 0101 | 3.950 | 4.120 | 4.306 | 3.840 | 4.014 | 4.197 | 4.074 | 4.248 | 4.414 |
| 0110 | 3.899 | 4.063 | 4.244 | 3.785 | 3.953 | 4.131 | 4.025 | 4.194 | 4.355 |
| 0111 | 3.855 | 4.014 | 4.190 | 3.739 | 3.899 | 4.073 | 3.985 | 4.149 | 4.306 |
| 1000 | 3.799 | 3.951 | 4.122 | 3.683 | 3.836 | 4.004 | 3.930 | 4.087 | 4.239 |
| 1001 | 3.758 | 3.906 | 4.071 | 3.639 | 3.786 | 3.950 | 3.892 | 4.044 | 4.192 |
| 1010 | 3.714 | 3.855 | 4.015 | 3.592 | 3.735 | 3.892 | 3.849 | 3.996 | 4.139 |
| 1011 | 3.677 | 3.813 | 3.968 | 3.552 | 3.690 | 3.842 | 3.813 | 3.957 | 4.096 |
| 1100 | 3.631 | 3.762 | 3.912 | 3.506 | 3.638 | 3.785 | 3.768 | 3.907 | 4.041 |
| 1101 | 3.595 | 3.724 | 3.868 | 3.468 | 3.596 | 3.740 | 3.736 | 3.869 | 4.000 |
| 1110 | 3.556 | 3.681 | 3.820 | 3.428 | 3.552 | 3.691 | 3.698 | 3.827 | 3.954 |
| 1111 | 3.523 | 3.644 | 3.779 | 3.393 | 3.513 | 3.648 | 3.667 | 3.793 | 3.915 |

The figures below come from the same runs. The gain is the slope between 0.85 and 1.075 V at the band that the search would choose there.

| Figure | tt | slow | fast |
|---|---|---|---|
| Lowest band frequency, f_low_ghz (GHz) | 3.523 | 3.393 | 3.667 |
| Highest band frequency, f_high_ghz (GHz) | 4.633 | 4.540 | 4.717 |
| Reach from vmid, least of any band (MHz) | 121.4 | 120.1 | 122.7 |
| Overlap of adjacent bands, least (%) | 82.6 | 82.5 | 82.0 |
| Band nearest 4.0 GHz at vmid | 0111 | 0101 | 1010 |
| Gain near vmid at that band (MHz/V) | 448 | 497 | 398 |
| Capacitance on vctrl, large signal (pF) | 1.151 | 1.190 | 1.253 |
| Swing, peak differential (V) | 0.744 | 0.651 | 0.823 |
| Lowest tank node (V) | -0.373 | -0.328 | -0.414 |
| Power (mW) | 6.01 | 5.89 | 6.31 |

The tuning curves of the same runs are plotted in doc/plots/tuning.png. In the whole core each band runs about 26 MHz below this table, because vctrl reaches the varactors through R3 and C3 of the filter. The tank's second harmonic then rides on vctrl at about 145 mV peak to peak, and the varactors average it to a higher capacitance. In the same run bench loop, whose oscillator runs reach vctrl through the filter, found band 0111 at 3.974 GHz at vmid at tt, against 4.000 GHz in the table above. Probe runs of bench osc's deck on earlier cells gave 4.040 GHz for band 0111 at 0.9 V and tt with the bench's stiff control source and 4.013 GHz with R3 and C3 in place (doc/notes/osc_control_ripple.md). Bench osc keeps its stiff source, because the filter's lag at start-up would make its band sweep about four times longer. The coverage rows hold with that offset by a wide margin, and bench loop and the model's comparison with it take their band curves from the core.

### 3.1 Band hold

A band chosen once at power-up must keep the loop in its rows while the die moves anywhere in -40 to 125 C and 1.71 to 1.89 V. Bench bandhold measures the bands that the search can choose at each of the nine conditions (-40, 27 and 125 C at 1.71, 1.80 and 1.89 V) at the corner's process, with the oscillator biased and loaded as in the core. A band chosen at one condition, with vctrl at that condition's vmid and the corner's worst search residual (half the largest in-range band step plus one count at 128.125 MHz), must then reach every target from 3.90 to 4.10 GHz at every other condition inside the control range where the linear loop, with the pump current and filter impedance measured there, keeps 2 to 5 MHz and 55 degrees. band_hold_mhz is the least margin over all pairs, bands and targets (the project's own row, at least 0).

The bench finds each band's usable edges with about 100 to 130 oscillator points a corner rather than about 330. Each run starts from its condition's operating point with the band's switch nodes set, the 1.80 V conditions are taken from 1.71 and 1.89 V with an anchor band's bend, and the two bands likeliest to set the least margin are swept at every condition while any other band is swept only where its margin, predicted from the bands swept there, comes within 10 MHz of the least swept one. On the cells of commit cae8fcf the unchanged bench gave 65.34, 63.00 and 19.15 MHz at tt, slow and fast, and the reduced bench came within 0.13 MHz of them (doc/notes/bandhold_run_time.md).

The table below is from bench bandhold in the whole `.ci/run` on a clean clone of commit 6793111 with an empty HOME (both drawn blocks extracted), with the loop figures taken from the transimpedance to vctrl and the pump gain. The pump gain is measured at the corner's own condition and scaled to the others by the reference current icp.

| Figure | tt | slow | fast |
|---|---|---|---|
| band_hold_mhz, least margin (MHz) | 62.2 | 55.1 | 30.2 |
| Search residual (MHz) | 47.0 | 51.6 | 46.2 |
| Least margin's band | 1010 | 0111 | 1010 |
| Chosen at (C, V) | 125, 1.71 | 125, 1.89 | 125, 1.89 |
| Running at (C, V) | -40, 1.89 | -40, 1.89 | 27, 1.71 |
| Usable control there (V) | 0.627 to 1.300 | 0.585 to 1.300 | 0.568 to 1.300 |
| Lowest held control (V) | 0.681 | 0.634 | 0.636 |
| Gain, bandwidth and margin there | 418 MHz/V, 3.21 MHz, 63.2 deg | 392 MHz/V, 3.40 MHz, 62.2 deg | 352 MHz/V, 2.52 MHz, 62.2 deg |
| Highest held control (V) | 1.126 | 1.149 | 1.140 |
| Gain, bandwidth and margin there | 367 MHz/V, 3.13 MHz, 62.8 deg | 380 MHz/V, 3.63 MHz, 60.8 deg | 348 MHz/V, 2.73 MHz, 62.8 deg |
| Oscillator points, CPU of the bench (s) | 102, 396 | 94, 365 | 163, 626 |

The least margin is at fast, 30.2 MHz, after R1 rose to 5.9 kOhm for the drawn oscillator's lower gain (doc/notes/vco_extracted_gain_band_hold.md). Bench bandhold drives vctrl from an ideal source, so its bands sit about 26 MHz above the core's at the same control voltage at tt (doc/notes/loop_osc_ideal_control.md), which this bench does not yet count.

Bench drift at tt, with vctrl held at 0.9 V, gives a largest frozen-band shift of 45.6 MHz over the nine conditions (84.8 MHz with the first landing's vdd-share biases, schematic, `make blocks`).

### 3.2 Bias filters

The bias core's flicker once reached the tank through the tail's gate, through vvar and through the two varactor taps, and set almost all of the oscillator's share of the jitter (doc/notes/noise_vvar_flicker.md). Each of these four lines now passes a res_high_po of 2 MOhm (w 0.35 um, drawn as 50 segments in series) into 3 pF of cap_mim_m3_1, to vdd for the tail's gate and to vss for the varactor lines, a pole near 27 kHz, far under the loop's 2 to 5 MHz. The tap sources take vbp_vco ahead of the tail's filter, so every path from the bias core passes one filter.

A filter alone would take about 40 us to settle at power-up. hold therefore shorts each filter resistor through a transmission gate of nfet_01v8_lvt (1/0.15 um) and pfet_01v8_lvt (2/0.35 um), so the lines settle with their sources in the sequencer's settle wait, and the filters take over as the loop closes. No dc current flows through a filter, so the lines keep their voltages when hold falls, apart from the gates' charge. A restart asserts hold again. With standard pfets in the gates vvar's line took 2.7 us to settle at ss, -40 C and 1.71 V, where the thresholds with body effect leave a standard gate nearly off at 1.05 V. vvar's divider and the low tap's were cut to a quarter of their resistance, with four times the current, so that behind 3 pF they settle within the wait with margin (doc/notes/varbias_settle_source.md).

The table below is from block bench varbias (benches/varbias.sp, `make blocks`) at each corner, runs varbias_tt, varbias_slow and varbias_fast on the cells of commit de04fbe, schematic. The settling time runs from the start of a 50 ns supply ramp with hold asserted and the tank held quiet, to the last time the line is 5 mV from its final value. The release step is each filtered line's mean offset from its source 80 to 100 ns after hold falls, less its offset before, with the tank running, at 1 ps steps. The sequencer waits 3.43 us at the fastest reference, and the bound is that wait divided by 1.3, 2,642 ns. doc/crossings.md gives the same settling times at the four crossings of the ranges, 992 ns at most (the high tap at ss, -40 C and 1.71 V).

| Line | Settling to 5 mV, tt / slow / fast (ns) | Release step, tt / slow / fast (mV) |
|---|---|---|
| Tail's gate | 218 / 262 / 188 | -0.42 / -0.35 / -0.44 |
| vvar | 543 / 712 / 393 | -1.68 / -1.16 / -2.06 |
| Low tap | 434 / 605 / 333 | -0.77 / -0.32 / -1.16 |
| High tap | 761 / 894 / 613 | +0.07 / -0.25 / +0.20 |

The largest step, 2.06 mV on vvar at fast, moves the oscillator by about 0.4 MHz, which the closed loop takes up in a few hundred nanoseconds and which is under a fortieth of a count. The model and the logic bench carry no bias lines, so their start-up assumes the lines settled within the wait, which the table holds with its slowest line at 894 ns against the 2,642 ns bound. In transient runs with hold low the trap rule's charge error rectified from the tank feeds each filtered line a few tens of nA at the benches' 5 ps step, a drift of about 10 mV/us that no circuit carries. It moves a line by about 1 mV over bench loop's short transistor runs and is stated for the whole transistor loop (doc/notes/varbias_trap_charge_drift.md).

## 4 Loop

The pump's DC current is ten times icp = vmid / Rref, with Rref of the same res_high_po as R1, so Icp R1 follows vdd alone. The pump gain is the net charge a reference cycle for each second of phase error, with the detector pulsing into the filter, from runs with fb 20 ps late and 20 ps early. It is 1.25 to 1.6 times the DC current, because each pulse delivers more than the DC current times its width. The loop gain is the pump gain times the transimpedance from cpout to vctrl, the node that the oscillator sees, times the oscillator gain over 32 s, with the detector's sampling counted as a delay of half a reference period. The transimpedance holds the low-pass of R3 against C3 and the drawn oscillator's own 1.33 to 1.45 pF on vctrl, which takes about 3 degrees at the crossover. The drawn oscillator's gain came out about 15% under its schematic's, which took band_hold at fast to -42 MHz, so its tail was shortened and R1 rose from 5.4 to 5.9 kOhm (doc/notes/vco_extracted_gain_band_hold.md). The model's bandwidth now lies within 2.95 to 4.42 MHz at every corner and reference frequency, inside the rows' 2 to 5 MHz. The top of the reference range at slow crosses over at 4.42 MHz with 55.9 degrees, the narrowest margin of any row of the loop, where 6.5 kOhm gave 52.9 degrees. C1 of 51 pF sets the zero near 0.53 MHz, and R3 of 0.9 kOhm puts the third pole near 108 MHz at fast with the drawn oscillator's load (doc/notes/model_fast_margin_third_pole.md).

| Part | Value at tt | Note |
|---|---|---|
| Pump gain | 301 uA up, 281 uA down | bench model, fb 20 ps late and early (DC current 208 uA at vmid) |
| R1 | 5.9 kOhm | res_high_po, w 1.41 um |
| C1 | 51 pF | 28 cap_mim_m3_1 plates of 30 x 30 um |
| C2 | 0.15 pF | the hold switch and pump add about 0.1 pF on cpout |
| R3, C3 | 0.9 kOhm, 0.2 pF | third pole near 110 MHz at tt and 108 MHz at fast with the drawn oscillator's 1.33 to 1.45 pF on vctrl |

The bandwidth and phase margin below come from the model, in bench model of the whole `.ci/run` on a clean clone of commit 6793111 with an empty HOME. They are taken at the control voltage where each cold start locked, with the transimpedance to vctrl measured by an .ac run with the pump, hold switch and oscillator attached on the schematic, and the oscillator's gain from the model's own band table with the drawn group as its load. The lock time runs from reset and includes the 220-cycle settle wait.

| Corner | Reference (MHz) | Band | vctrl (V) | Gain (MHz/V) | Bandwidth (MHz) | Phase margin (deg) | Lock (us) |
|---|---|---|---|---|---|---|---|
| tt | 121.875 | 1001 | 0.890 | 403 | 3.35 | 61.4 | 16.98 |
| tt | 125.000 | 0111 | 0.871 | 428 | 3.53 | 60.8 | 16.56 |
| tt | 128.125 | 0101 | 0.860 | 453 | 3.72 | 60.2 | 16.15 |
| slow | 121.875 | 0111 | 0.858 | 473 | 4.04 | 58.5 | 16.98 |
| slow | 125.000 | 0101 | 0.827 | 501 | 4.23 | 57.3 | 16.56 |
| slow | 128.125 | 0011 | 0.772 | 529 | 4.42 | 55.9 | 16.15 |
| fast | 121.875 | 1100 | 0.929 | 383 | 2.95 | 61.1 | 16.98 |
| fast | 125.000 | 1010 | 0.955 | 400 | 3.07 | 61.3 | 16.56 |
| fast | 128.125 | 1000 | 0.979 | 419 | 3.21 | 61.5 | 16.15 |

The pump gains are 301 / 281 uA up / down at tt, 266 / 262 at slow and 324 / 331 at fast, from DC currents of 208, 167 and 260 uA. Before the model took its gain from the charge slope, it used the DC currents, and the loop, centred on them with a 1.43 times shorter Rref, would have crossed over at up to 5.8 MHz at slow with 54.9 degrees (doc/notes/loop_model_pump_charge.md).

### 4.1 Closed loop

The closed loop is judged in two runs, as the specification allows once the whole transistor loop takes more than 30 CPU minutes a corner. Bench loop first measures the oscillator with its bias, the drawn group, its loads and both dividers, with vctrl reached through ducq4_lf as in the core (doc/notes/loop_osc_ideal_control.md). It finds the band that the power-up search chooses at vmid, five points of that band's curve around the control voltage for 4.0 GHz, and the delay from the tank to fb. The delay is fitted so that the tank's counted phase at each fb edge, less the delay, stays a whole number of 32-cycle periods across a step of the control voltage.

The settling run has the detector, pump, filter, hold switch, reference buffer, tspc2 cells and bias on transistors, and the oscillator and both dividers behavioural (benches/behavioural.spice), fitted to that curve and delay. It starts at the control voltage for 4.0 GHz with the reference 300 ps ahead of the divided clock and runs 200 reference cycles, because the 51 pF C1 leaves a tail of about 29 cycles at tt and 43 at slow (doc/notes/loop_settle_tail_c1_28.md). Lock is judged over its last 40 cycles: every divided edge within 10 ps of the mean offset, the mean drifting less than 2 ps, and vctrl inside 0.4 to 1.3 V.

The two short runs have every block on transistors with the drawn group's extraction and four phases into 100 fF. Each starts from the settling run's final band and control voltage, with the filter preset to it and fb 100 ps late or 100 ps early, and runs ten reference cycles after the loop closes. The pump current is read through a 0 V ammeter between the pump and cpout in the bench's own copy of the core. An open run of the same length times the closing and gives the oscillator's own drift. It starts from the control voltage for 4.0 GHz and runs beside the settling run, which ends within 0.1 mV of that voltage, and it runs again from the settling run's end if that lies further away. The model is started in the same band, control voltage and phase error, with its curve moved to the open run's frequency, and the agreement is the larger difference of the phase records over cycles 1 to 10, as a share of the 100 ps step.

The table below gives the figures of bench loop in the whole `.ci/run` on a clean clone of commit 6793111 with an empty HOME, each with the run inside the bench that made it. The short runs simulate both drawn blocks' extractions and the other blocks from their schematics.

| Figure | Run | tt | slow | fast |
|---|---|---|---|---|
| Band chosen at vmid | oscillator runs | 0111 | 0101 | 1010 |
| Band at vmid (GHz) | oscillator runs | 4.0023 | 4.0093 | 3.9809 |
| Control for 4.0 GHz (V) | oscillator runs | 0.900 | 0.842 | 0.996 |
| Delay from the tank to fb (ps) | oscillator runs | 829 | 1121 | 631 |
| Locked (row lock) | settling run | 1 | 1 | 1 |
| Phase error about the mean (ps, row lock_error) | settling run | 0.276 | 0.311 | 0.0183 |
| Drift of the mean over the last 40 cycles (ps) | settling run | 0.227 | 0.276 | 0.0133 |
| Static offset, divided minus reference (ps) | settling run | -5.79 | 2.45 | -7.83 |
| Tank cycles between divided edges, least and largest (row transistor_ratio) | short runs | 32, 32 | 32, 32 | 32, 32 |
| Net pump charge of cycles 2 to 5, fb late and early (fC) | short runs | 91.0, -70.0 | 84.7, -60.9 | 97.4, -82.5 |
| vctrl moved by cycle 5, fb late and early (mV) | short runs | 15.7, -12.9 | 16.9, -13.1 | 14.9, -13.5 |
| Correction of the right sign (row transistor_correction) | short runs | 1 | 1 | 1 |
| Oscillator's open-loop drift over the same length (ps) | open run | 31.0 | 41.7 | 17.4 |
| Model against transistors, fb late and early (% of 100 ps, row agreement) | short runs and model | 8.0, 6.1 | 1.9, 5.6 | 4.1, 7.7 |
| Power, whole loop, last five cycles with fb late (mW, row power) | short run, fb late | 32.22 | 27.09 | 40.15 |
| CPU of the whole bench (s) |  | 1,567 | 1,502 | 1,670 |

The agreement at slow was 26.4% while the model took its pump gain from DC currents (doc/notes/loop_model_pump_charge.md). The settling run's static offset comes from its behavioural fb edges against the detector's inputs, and the short runs start 1.4 to 3.0 MHz below lock because the oscillator runs and the core differ by that much at the same control voltage, which the model's curve is moved to match (model_shift_mhz).

The whole transistor loop is kept outside CI as `make loop-whole` (bench loop_whole of benches/blocks.toml). It closes every block on transistors, with the drawn group's extraction, from a 300 ps step for 110 reference cycles at tt, and compares the model over cycles 5 to 40. Its run at tt on the release's cells and layout (run loop_whole_tt, `make loop-whole` on commit cdf266f) chose band 0110 and locked, with 1.82 ps of phase error about the mean, 1.44 ps of drift over the last 40 cycles, a static offset of -0.53 ps and 33.81 mW. Its agreement with the model is 25.3% of the step, against 6.96% on commit cae8fcf, most likely because the model's pump gain, taken from the charge at 20 ps of error, is about 1.5 times the gain that the pump shows at hundreds of picoseconds (doc/notes/loop_whole_large_step_agreement.md). The run took 3,096 CPU seconds, 2,364 of them in the closed run. doc/plots/lock_tt.png shows the phase and the cycle mean of vctrl from that run, with the model's step response beside it. A ripple of about 145 mV peak to peak at 8 GHz, the tank's second harmonic, rides on vctrl at the oscillator.

## 5 Detector and pump

The detector is a tristate NAND phase-frequency detector whose reset pulse lasts 193 ps at tt, and it drives a current-steering pump whose replica amplifier holds the up and down currents equal. The upb driver mirrors the dn driver, so the up and down switches conduct for the same time at zero phase error (doc/notes/pump_up_drive_skew.md). Each logic divider takes its clock through an inverter pair of its own, so ref and fb see the same load in every cycle (doc/notes/tspc2_alternate_load.md). The divide-by-16's output stage drives fb with edges near the reference buffer's, because the detector's input inverters switch later on a slower edge (doc/notes/pfdcp_input_edge_offset.md).

Bench pfdcp (benches/pfdcp.py) runs the detector and pump on transistors into ducq4_lf, with the oscillator's measured capacitance on vctrl. ref comes through ducq4_refbuf from a 50 Ohm source with 200 ps edges, fb from ducq4_div16 clocked at 2 GHz, and both logic dividers are attached. The bench finds the offset at which the net charge a cycle is zero, which is where the loop settles, and takes the ripple on vctrl there over 12 reference cycles. Each spur is the estimate 20 log10(Kvco A / 2f) of narrow-band FM for a ripple of amplitude A at the offset f, with Kvco measured at vmid plus and minus 25 mV in the band that the search chooses. The figures below are from the schematic with the extracted divider group.

The figures of bench pfdcp below are from the whole `.ci/run` on a clean clone of commit 6793111 with an empty HOME.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band chosen, its frequency at vmid (GHz) | 0111, 4.011 | 0101, 4.013 | 1010, 3.995 |
| Oscillator gain there (MHz/V) | 434.5 | 517.5 | 411.3 |
| Oscillator capacitance on vctrl (pF) | 1.415 | 1.334 | 1.450 |
| Ripple on vctrl at the reference (uV) | 142.1 | 152.7 | 141.2 |
| Reference spur, spur_dbc (dBc) | -72.1 | -70.0 | -72.7 |
| Ripple on vctrl at half the reference (uV) | 0.07 | 2.35 | 0.13 |
| Half-reference spur, half_spur_dbc (dBc) | -131.9 | -100.2 | -127.3 |
| Static phase error, static_phase_ps (ps) | 2.68 | 4.31 | 1.11 |
| CPU (s) | 164 | 153 | 198 |

The spur row (at most -40 dBc) is judged at every corner, with slow the corner that the specification names, and the project's own row holds the half-reference spur to the same -40 dBc. Before the repairs of this release the same bench gave a static offset of -23.98 ps and a half-reference spur of -69.1 dBc at tt (run before6_all_tt, schematic). The planted circuit fault (tests/faults/circuit_dump_tail.patch) puts the dump follower's tail on cpout, and the loop then holds the filter only with fb about 0.5 ns late, which gave spurs of -32.7 to -30.1 dBc over the three corners in the same run.

Bench cp drives the pump alone with the filter as built and 1.2 pF for the oscillator on vctrl. Its figures below are from the schematic (`make blocks`, runs cp_tt2, cp_slow and cp_fast, and cp_slow_cold at ss, -40 C and 1.71 V), with the 1.43 times shorter Rref of the earlier release. At tt with today's Rref (run blk_cp on commit ee7fcb6) it gives 207.7 / 207.7 uA, 0.04% of mismatch and 0.0016 fC a cycle at zero phase error.

| Figure | tt | slow | fast | ss, -40 C, 1.71 V |
|---|---|---|---|---|
| Up / down current at cpout 0.85 V (uA) | 293.3 / 293.3 | 234.8 / 235.6 | 364.5 / 363.2 | 253.6 / 254.7 |
| Mismatch (%) | 0.05 | 0.36 | 0.38 | 0.58 |
| Net charge a cycle at zero phase error (fC) | 0.52 | -0.31 | -0.77 | -0.26 |
| Detector reset pulse (ps) | 193.3 | 225.5 | 156.4 | 276.9 |

## 6 Jitter budget

The integrated random jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. Bench noise computes it at tt (benches/noise.py with model/noise.py) with the loop locked at 125 MHz. It finds its own lock point, the band that the power-up search chooses at vmid and the control voltage for 4.0 GHz there, and takes the measured pump gain (section 4) and the transimpedance from cpout to vctrl with the oscillator attached. Each source's phase noise at the output is integrated over both sidebands from 100 kHz to 62.5 MHz at 4.0 GHz.

The oscillator's impulse sensitivity function is measured on the oscillator's extraction with its bias block, coil and divider group, loaded as in bench osc, at 200 steps a cycle. Two transients take the same 20 kicks with opposite signs (16 of 5 fC and 4 of 10 fC, four cycles apart), and half the difference of their zero-crossing trains gives each phase step. q_max is the tank's differential capacitance, 1/(w0^2 x 1.5 nH), times the differential peak swing. Device noise is taken by .noise at 12 instants of the cycle with the tank held at that instant's voltages. Its part near the carrier goes through the rms of the effective ISF and its low-frequency part through the mean. The extraction numbers its devices, so each is put in its source group by its model and the nets that it touches. The noise on the four filtered bias lines is taken by .noise on each line and turned into frequency through the pushing of vbp_vco and vvar, measured with offsets of 5 mV either way, with the filtered taps held at their voltages so that the vbp_vco figure is the tail's alone. Each tap's noise is bounded by the oscillator gain less vvar's pushing.

The pump's noise is from .noise with both currents on, flowing for the width of the up and down pulses in each 8 ns cycle. R1 and R3 are taken by .noise of the filter with the pump's off-state resistance on cpout and the oscillator's capacitance on vctrl. The dividers and buffers are taken stage by stage at their threshold crossings. One transient of the oscillator and the extracted group gives each edge's slope and the voltages at its crossing. Each stage is then held at its crossing in a copy of its schematic cell, with its outputs forced there by the current that charges them, and a .noise of its output divided by the slope squared gives the edge's time noise. Its part above half the edge rate folds into the band. The divide-by-2's latches enter like the oscillator's own noise, the phase buffers straight to the output, and the feed buffer and the divide-by-16's ten stages on the path of a rising fb edge like the reference. The held point integrates noise over the node's own time constant rather than over the edge, so it reads high. On one phase buffer driven by a 2 GHz sine it read 16 to 17% above the edge-time sigma of a transient with seeded noise currents over 200 edges (a scratch run), and on the divide-by-16's dynamic nodes it is likely several times high.

The budget below is from bench noise at tt in the whole `.ci/run` on a clean clone of commit 6793111 with an empty HOME (both drawn blocks extracted, estimate), in band 0111 at 0.871 V with 427 MHz/V.

| Source | Jitter (ps rms) |
|---|---|
| Oscillator, total | 0.100 |
| Varactor bias lines (vvar and taps, filtered) | 0.062 |
| Bias block through the tail's filtered gate | 0.0466 |
| Pair, tail, tank and varactors | 0.041, 0.035, 0.034, 0.005 |
| Pump | 0.639 |
| Filter (R1 and R3) | 0.127 |
| Reference floor of -150 dBc/Hz | 0.153 |
| Dividers and buffers, total | 0.246 |
| Divide-by-2 latches, phase buffer, feed buffer and divide-by-16 | 0.020, 0.049, 0.241 |
| Total, root sum of squares | 0.72 |

The total meets the specification's 1.5 ps and its 1.0 ps stretch. The previous release's budget gave 1.20 ps, with 0.99 ps from the bias core's flicker on vvar and the dividers counted at a planned 0.1 ps (commit 975c9ad). The pump now sets most of the total, mostly through the flicker of its current sources, and the feed path sets most of the dividers' share, an upper bound. The figures behind the budget, from the same run, are below. The oscillator's figure of merit is its phase noise at 1 MHz less 20 log10(4 GHz / 1 MHz) plus 10 log10 of its power in mW, with the power from bench osc at tt in the same run.

| Figure | Value |
|---|---|
| ISF rms, mean | 0.828, 0.0009 |
| Doubled kicks against the fitted ISF (% of peak) | 0.37 |
| Free-running oscillator at 1 MHz (dBc/Hz) | -111.6 |
| Figure of merit at 1 MHz (dBc/Hz) | -175.9 at 6.01 mW |
| Pushing from the tail's gate with the taps held, from vvar (MHz/V) | -505.7, -220 |
| Pump output noise at 1 MHz, both currents on (pA/rtHz) | 66.4 |
| Worst single edge of the dividers and buffers (fs rms) | 237 |
| CPU of the dividers' part, of bench noise (s) | 134, 490 |

Before the filters the free-running oscillator read -87.1 dBc/Hz at 1 MHz, a figure of merit of -150.2 dBc/Hz at 7.83 mW (bench noise and bench osc at tt in the whole `.ci/run` on commit 975c9ad). The output phase noise of each source is plotted in doc/plots/phase_noise.png, drawn by doc/plots/noise.py from the same run as the table above.

## 7 Logic

The control logic (rtl/, top ducq4_ctrl) holds the loop open while it chooses the band, then closes it and watches the lock. It runs on clk_logic, the buffered reference divided by 2 in a tspc2 cell, and counts clk_fbh, the divided clock divided by 2 in the other tspc2 cell. The register port runs on its own reg_clk. Every crossing between the three clocks goes through two flops.

| Port | Dir | Description |
|---|---|---|
| clk_logic | in | reference divided by 2, 60.9 to 64.1 MHz |
| clk_fbh | in | divided clock divided by 2 (oscillator divided by 64) |
| rst_n | in | asynchronous reset, active low, released in each clock domain through two flops |
| reg_clk, reg_we, reg_addr[1:0], reg_wdata[7:0] | in | register write port, up to 100 MHz |
| reg_rdata[7:0] | out | read data of reg_addr |
| hold, en | out | to the core: cpout held at vmid, detector enabled |
| band[3:0] | out | band word to the oscillator |
| lock, lol | out | lock and loss-of-lock flags |

The register map holds four bytes.

| Addr | Name | Bits |
|---|---|---|
| 0 | CTRL | 0 band override enable (a change restarts the sequence), 1 recalibrate (write 1, reads 1 while a recalibration or an override change is pending), 2 recalibrate on loss of lock |
| 1 | BAND_OVR | 3:0 band word used when the override is enabled (a change restarts the sequence while it is enabled) |
| 2 | STATUS | 0 lock, 1 lol, 2 cal_done (loop closed on a searched band), 3 cal_fail (with cal_done), 6:4 sequencer state (0 settle, 1 trial wait, 2 count window, 3 closed), read only |
| 3 | BAND | 3:0 band word driven to the core, read only |

### 7.1 Start-up sequence

After rst_n rises, hold is high, en is low and the band is 1000. The sequencer waits 220 clk_logic cycles for the bias, the oscillator and cpout to settle. With the 51 pF C1 of the filter as built, bench hold puts cpout within 4 mV of vmid (a tenth of a count) 1.87 us after hold is asserted at slow and 2.61 us at ss, -40 C and 1.71 V with R1 at 5.4 kOhm (runs hold_A at slow and slow_cold, schematic), and 2.68 us at ss, -40 C and 1.71 V with R1 at 5.9 kOhm as built (doc/crossings.md). The wait is 3.43 us at the fastest reference, 1.28 times the latter against the 1.3 that the plan asks, and must be recomputed whenever the filter changes (section 13). The oscillator's four filtered bias lines, shorted through their gates while hold is high, come within 5 mV of their values in 894 ns at slow and in at most 992 ns at the crossings (section 3.2), and the loop closes on them with hold's fall. The search then tries each bit of the band word from the MSB down. For each trial it waits 10 cycles (7 for the oscillator and 3 for the count pipeline) and counts both edges of clk_fbh over a window of 128 cycles, so a count of 256 means 32 times the reference and one count is 15.6 MHz at the oscillator. A count above 256 means the oscillator is fast, so the bit, which adds capacitance, is kept. The final code and the last rejected code have both been counted by then, and the one whose count lies nearer 256 is chosen (the final code on a tie). When every bit was rejected, band 0000 is counted in a fifth window first. The loop is then closed by dropping hold and raising en together.

cal_fail is set when the chosen band is 0000 or 1111 and its count lies more than 3 counts (half the largest band step plus one count) outside 256 on the outward side. The nearest band is kept and the loop closed all the same.

The band override skips the search. Setting or clearing CTRL bit 0, or writing a new word to BAND_OVR while bit 0 is set, restarts the sequence by itself at any point, as a recalibration does. The override word crosses into clk_logic through two flops and is taken once it has read the same on two clk_logic edges, so that a multi-bit change is never taken half-way. The restart therefore falls on the fourth clk_logic edge after the reg_clk edge that writes the register (the fifth if a synchronizer flop resolves late), one edge after a recalibrate request written at the same time would be taken. On that edge hold is asserted and en released. On the next edge lock is cleared and the band moves to BAND_OVR, or to 1000 when the override has been cleared. The full settle wait follows, after which the loop closes on BAND_OVR or the search starts. A write that leaves bit 0 as it was, and BAND_OVR as it was while bit 0 is set, restarts nothing, and BAND_OVR can be written at any time while bit 0 is clear.

STATUS and BAND describe what is driven to the core. BAND reads the band word at the core, which is the trial band during the search and then the chosen or override band. The state field reads 3 exactly while the loop is closed. cal_done is set only while the loop is closed on a searched band, and cal_fail only together with it, so both fall at every restart and stay low while the override band is in use. Until a write has been taken, STATUS and BAND still describe the sequence that was running, and CTRL bit 1 reads 1 until the band that the override selects is the band in use. Status reaches reg_clk through two flops, so a read lags the core by up to two reg_clk cycles, and a read during a change can mix old and new bits for one cycle.

After closing, the lock detector keeps the running total of (count minus 256) over abutting windows. lock rises when the total has stayed within one count over two windows. lol rises, and lock falls, when one window is off by two counts or more or the total leaves two counts. The total then restarts at each window boundary until a window is within one count. Lock rises again after four good windows, not two, and lol clears with it, so a loop that slips half a count a window (7.8 MHz at the oscillator) or more keeps lol high. A watchdog in the clk_fbh domain raises lol and forces lock low within 16 clk_fbh cycles (about 0.3 us in the logic bench) when clk_logic stops, and lock requalifies over four windows once it runs again. A recalibrate write, or a rising lol with CTRL bit 2 set, restarts the sequence from the settle wait.

The timing below is from the logic bench's searches from reset with the 220-cycle wait (cases search_tt_121.875, search_tt_125 and search_tt_128.125 of bench logic in the whole `.ci/run` on a clean clone of commit 975c9ad with an empty HOME, behavioural loop). The sequence is counted in clk_logic cycles, so the slow and fast cases give the same times.

| Event (us from reset) | 121.875 MHz | 125 MHz | 128.125 MHz |
|---|---|---|---|
| Settle wait ends, first trial starts | 3.63 | 3.55 | 3.46 |
| Loop closed | 12.77 | 12.46 | 12.15 |
| lock raised | 16.97 | 16.56 | 16.15 |

In the model's cold starts at slow and fast with the earlier 160-cycle wait (bench model), the phase error was within 10 ps of its final value before lock rose, so the lock time is the flag's. The wait does not change the time from closing to lock. When every trial bit is rejected the fifth window adds 138 cycles (case all_bits_rejected locks at 16.76 us at 140 MHz), which would bring lock to about 19.2 us at 121.875 MHz. The logic bench's loop pulls the frequency but keeps no phase, so a band that closes more than about 92 MHz from the target at 125 MHz loses a count or more in its first window and can read two counts out there. lol then rises at that window and lock four windows later. Case cal_fail_below_1111 (band 1111 closing 118 MHz above a 3.55 GHz target) locks at 18.64 us in the bench as run and at 25.57 us when fb starts 3.3 ns behind the reference instead of 1.3 ns.

The logic bench (tb/ducq4_ctrl_tb.sv) closes the search and lock loops around a behavioural loop with band tables typed from an earlier run of bench osc (tests/cases/band_table.txt) and checks 35 cases: searches at the three reference frequencies and at band midpoints, every trial bit rejected, calibration that can't succeed at either end, the override with a recalibration, the override set alone during the search and in lock, a new BAND_OVR under it, the override cleared alone in lock, recalibration while locked, reset in the middle of the search, a loop railed 10 MHz short, a reference stopped for 1 us, a frozen band drifting until it slips, register writes at 100 MHz at both reference ends, count-window timing read through STATUS, exact ties and near ties in a band table of whole counts, a band railed exactly one count a window either side, and a reference stop long enough to wrap the counter. The override cases read STATUS and BAND throughout and compare every read with the core's band, hold and en, and a monitor checks in every case that the band never changes in closed loop. Every case starts its clocks from low at one fixed phase, so no case depends on where the one before it ended, and tests/test_logic.py runs the bench again at a second phase, where a near tie and the marginal first windows go the other way. Four bugs planted in copies of the RTL (tests/cases/mutants/) are each caught by one of these cases (tests/test_logic.py). The reset test (tb/ducq4_reset_tb.sv) checks every output for unknown bits after reset in Icarus.

### 7.2 Implementation

The logic is placed and routed by the stock OpenROAD flow scripts on sky130hd (flow/flow.py with flow/config.mk and flow/ducq4_ctrl.sdc, `make flow`), repaired at the slow and fast Liberty corners (ss_100C_1v60 and ff_n40C_1v95, the kit's nearest to the specification's corners). clk_logic is constrained at 15.61 ns (128.125 MHz halved), clk_fbh at 13.0 ns (the top band's 4.789 GHz at fast over 64 is 13.36 ns) and reg_clk at 10 ns. Every crossing between the three clocks passes two flops and is bounded at 5 ns with its hold check removed. After the flow the script times the routed design once per corner, with only that corner's Liberty loaded, the flow's own extraction and derates of 5% early and late on cells and nets.

The figures below are from bench flow in the whole `.ci/run` on a clean clone of commit 975c9ad with an empty HOME (routed layout of the logic, with the flow's own extraction). The flow took 646 s of wall time and 586 CPU s.

| Figure | Value |
|---|---|
| Routing, antenna and design-rule violations | 0 |
| Worst setup slack, slow (ns) | 0.899 |
| Worst hold slack, slow (ns) | 0.399 |
| Worst setup slack, fast (ns) | 2.366 |
| Worst hold slack, fast (ns) | 0.144 |
| Standard cells, without taps | 1,232 |
| Cell area (um2) | 13,523 |
| Core area (um2), utilisation | 28,858, 46.9% |

The flow's extraction is taken at nominal RC for both corners, where sign-off practice takes maximum RC at slow and minimum at fast, about 11% either way. The GDS of the logic is not checked by a DRC deck or by LVS here, because the flow's `make lvs` fails as installed.

## 8 Model

The behavioural model (model/) is an ngspice deck that runs the whole loop from reset through the band search to lock in about 10 CPU seconds for 24 us. Bench model (benches/model.py) measures every block that it needs at the corner, fits the model and runs it. Its figures are from the model, fitted to the schematic.

- The oscillator's band table is measured by bench model itself, with the oscillator, its bias and the drawn group as in bench osc. Every band is taken at vmid for the search, and each band that the search chooses at 3.9, 4.0 and 4.1 GHz gets points 0.1 V apart out from vmid until they hold its target, 22 points a corner against 80 for bench osc's whole table. A B-source picks the selected band's frequency against vctrl, flat beyond the end points, and a Verilog-A block (model/ducq4_osc.va, compiled by OpenVAF) integrates it into the divided phase. OpenVAF has no array parameters, so the tables cannot live in the Verilog-A block itself.
- The detector and pump are an averaged characteristic. The phase error is a node of its own that integrates the reference frequency less the divided frequency, is held at its start value while en is low, and is clamped to one cycle either way. The pump current is the measured up or down pump gain times the phase error, plus the measured net charge a cycle and the idle leakage. The gains are the net charge a cycle per second of phase error with the detector and pump pulsing into the filter, fb 20 ps late and 20 ps early, since the DC currents fall 1.25 to 1.6 times short of them. It fades out within 0.1 V of either rail, as the pump's transistors do.
- The filter is ducq4_lf itself (the kit's res_high_po and cap_mim_m3_1 at the corner), with the oscillator's measured capacitance on vctrl. The hold switch is its measured on-resistance to the measured vmid and its source resistance.
- The logic is rtl/, compiled by Verilator through `ngspice vlnggen` into d_cosim, with clk_logic and clk_fbh made from the model's reference and divided phase.

The bandwidth and phase margin come from the linear loop (model/linear.py) at the control voltage where each cold start locked, with the oscillator's gain there from the band table and the transimpedance from cpout to vctrl measured by an .ac run with the pump, hold switch and oscillator attached. The detector's sampling is counted as a delay of half a reference period.

The fit and the other figures of bench model at each corner are below, from the whole `.ci/run` on a clean clone of commit 975c9ad with an empty HOME. Each cold start runs 24 us, and a lock run from a start phase of 0.9 cycle either way follows each at 125 MHz. The detector forgets the cycles slipped during the open search, so the start phase costs nothing at the flag.

| Figure | tt | slow | fast |
|---|---|---|---|
| Pump up gain (uA) | 300.7 | 266.3 | 324.2 |
| Pump down gain (uA) | 280.8 | 261.6 | 330.7 |
| Pump DC current up, down (uA) | 208.4, 208.4 | 166.7, 167.3 | 259.7, 258.6 |
| Net pump charge a cycle at zero phase error (fC) | -0.05 | -0.41 | -0.22 |
| Oscillator's capacitance on vctrl at 3 MHz (pF) | 1.215 | 1.134 | 1.265 |
| Lock from 0.9 cycle ahead (us) | 16.56 | 16.56 | 16.56 |
| Lock from 0.9 cycle behind (us) | 16.56 | 16.56 | 16.56 |
| CPU of the whole bench (s) | 159 | 162 | 172 |

The agreement with the transistors is given in section 4.1. The model's static offset is the net charge over the pump gain, while the transistor loop's offset also holds the detector's response to unequal input edges, which the model does not see (section 5). doc/plots/lock_tt.png shows the model's step beside the whole transistor loop at tt, and doc/plots/startup_tt.png a cold start at 125 MHz from an earlier release's run.

## 9 Blocks

Each block has its own bench in benches/ (`make blocks`). The figures below are from those benches at tt on the schematic, run in the first landing except where a row names a later run.

| Block | Figure at tt | Bench |
|---|---|---|
| refbuf | 35 ps rise, 213 ps delay, 50.3% duty | refbuf |
| pfd | reset delay 193 ps (226 ps at slow, 277 ps at ss, -40 C and 1.71 V), runs cp_tt2, cp_slow, cp_slow_cold | cp |
| cp | 207.7 uA up and down at 0.85 V with icp from ducq4_bias, 0.04% mismatch, 0.0016 fC net charge a cycle at zero phase error into the filter as built (run blk_cp) | cp |
| bias | 49.4 uA and 50.1 uA references, icp 20.7 uA (run blk_bias), vmid 0.900 V, vvar 1.173 V from a quarter of the first divider with four times its share since this release, settled 255 ns after a 100 ns ramp at tt and 302 ns at ss, -40 C and 1.71 V with the amplifier's start-up branch (doc/crossings.md) | bias |
| varbias | the oscillator's filtered bias lines within 5 mV of their values at most 761 ns after a supply ramp at tt and 894 ns at slow, with hold asserted, and steps of at most 2.06 mV when hold falls (runs varbias_CORNER on the cells of commit de04fbe, section 3.2) | varbias |
| hold | cpout within 10 mV of vmid in 869 ns from 0 V and 888 ns from vdd with the first filter; within 4 mV at slow in 1.87 us and at ss, -40 C, 1.71 V in 2.61 us with the 51 pF C1 and 0.9 kOhm R3 (run hold_A), 1.24 us at slow with the earlier 33 pF C1 (run c18_hold_slow) | hold |
| div2 | 236 mV peak differential least input at 4.0 GHz on the bare schematic after the re-centring on the extraction (38 mV before); the extracted group divides the tank at every corner (section 10) | div2 |
| phbuf | resized against mismatch, see section 10 | divider, quad |
| fbbuf | 48.9 ps edges into div16 | div2 |
| div16 | divides by 16 from 1.7 to 2.3 GHz, 5.7 fF clock input; output stage doubled in this release for fb edges near 60 ps at the detector (doc/notes/pfdcp_input_edge_offset.md) | div16 |
| tspc2 | 62.5 MHz, 49.8% duty; clock taken through an inverter pair of its own since this release | refbuf |

The divider, phase buffer and feed buffer figures above are from the schematic leaves. Section 10 gives them as drawn.

## 10 Drawn divider group

The divide-by-2, its four phase buffers and its two feed buffers are drawn as one cell, ducq4_quad, from the kit's device generators in Magic. Each leaf is drawn by its own script in layout/, and layout/ducq4_quad.tcl places the leaves and wires them by coordinates. The divider sits in the middle with the master latch (I) in its west half and the slave latch (Q) in its east half. The phase buffers for I and Ib and the feed buffer form the west column, and the east column is its mirror image with the Q, Qb and dummy buffers, so every latch output sees the same buffers and the same wire. Three metal3 lines run in each channel between the divider and a column, the latch's two outputs with the buffers' bias line between them. Supplies come in on metal3 straps in the outer channels and rails along the north and south edges. `make layout` writes the cells under build/layout, and doc/plots/layout_quad.png shows the group.

The divider's latches free-run near 2 GHz on the extraction, where they need the least input at 4 GHz: 36 times the 50 uA reference in each tail and 8.8 um triode loads (doc/notes/div2_extracted_rate.md). Its four clock pairs are 48 um in 8 um fingers, four times their first area, because their offsets set most of the divider's share of a spacing, and the tank reaches them through 144 fF, which passes 0.51 of the tank's swing to their gates at tt and 0.53 at slow_cold (0.48 with 72 fF on pairs of half the width). The 8.5 um clock caps stand turned a quarter at the leaf's edges, and the decoupling cap of the clock bias sits over the tail row.

Each phase buffer has a CML input stage with res_high_po loads, two self-biased slicers on low-threshold devices (nfet_01v8_lvt and pfet_01v8_lvt at 6/12 um, the pfet at its least length of 0.35 um), two second-stage inverters with a cross-coupled pair of two fifths their size between them, and an output driver of 10.2/18 um with a like dummy gate load on the other half. The two halves' single-ended slicers err in duty the same way at each corner, which moves the a half's edge and the b half's edge in opposite directions, and the cross-coupled pair pulls each edge about 0.3 of the way toward the other's. With nominal devices the duty then spans 1.1% over the five corners of the lock and the two other crossings, against 2.1% with a pair of a fifth (doc/notes/phbuf_duty_fast_hot_low.md). The standard thresholds sum to about 1.72 V at ss and -40 C, above the 1.71 V supply, so standard slicers ran in weak inversion there, while the low-threshold pair keeps about 0.45 V of overdrive (doc/notes/phbuf_slicer_headroom_cold.md). The second stages and drivers, driven from rail to rail, stay on standard devices.

The matched devices are drawn in interdigitated or common-centroid rows with dummies at the row ends. Both latches share one common-centroid tail row, and the phase buffer's two halves are mirror images about its centre. Metal1 and metal3 shields and a reordered channel keep the couplings of a latch's two outputs equal (doc/notes/quad_group_output_balance.md).

The table below gives the areas from Magic's bounding boxes.

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| ducq4_quad | 140.4 | 62.2 | 8733 |
| ducq4_div2 | 30.4 | 54.1 | 1645 |
| ducq4_phbuf, each | 41.0 | 17.4 | 713 |
| ducq4_fbbuf, each | 26.8 | 11.8 | 316 |

The group passes Magic's full DRC and the kit's KLayout deck, and matches its schematic in LVS (signoff/ducq4_quad.toml). The benches simulate the group's own extraction (layout/ducq4_extract.tcl), which merges parallel fingers into one device, carries their count into the kit's mismatch formula, and gives each merged device the junction areas and perimeters of its fingers from an unmerged netlist. Magic's merge keeps one finger's areas times the count, which put unequal junctions on mirror nets such as the two latches' tails and moved quadrature_drawn from 0.11 to 0.39 degree at tt (doc/notes/quad_extract_merged_junction_areas.md). The group's own bench (benches/quad.sp, a clean 4.0 GHz clock and no mismatch) gives 0.11, 0.36, 0.32 and 0.44 degree of quadrature error at tt, slow, fast and slow_cold on the extraction, against its own limit of 1.0 degree (`signoff run signoff/ducq4_quad.toml` in the whole `.ci/run` on a clean clone of commit 9e4cc00 with an empty HOME). The feed buffer's slicer takes an, so fbclk follows inn.

### 10.1 Bias and the cold corner

The tails of the divider, the phase buffers and the feed buffers mirror the pump reference, vmid / Rref, at 2.38 times icp. The buffers' input stages are loaded by res_high_po, the resistor of Rref, so their swing is the tail current times a like resistor and follows vmid alone, and their loads' time constant does not grow at the cold corner as a triode pfet's did (about 40% weaker at ss, -40 C and 1.71 V). The divider keeps its triode loads. The table below gives the reference current into one w=4, l=0.5 diode from bench bias (runs biasfin_CORNER on commit 0cb95ae, schematic), with the constant-gm mirror that it replaces (runs hdr_CORNER on commit 75d0127).

| Corner | Pump-referenced (uA) | Constant-gm, before (uA) |
|---|---|---|
| tt | 49.2 | 49.4 |
| slow | 39.1 | 50.9 |
| fast | 61.7 | 49.2 |
| slow_cold | 42.4 | 33.9 |

A servo that holds a triode replica's drop was tried first (doc/notes/bias_replica_swing.md). It held the swing within 5.5% but left the cold current at 34 uA, because the triode load is already at its tt drop there, and the buffers still stopped. With the pump-referenced tails, the feed buffer's second stage and its slicer at four times the area, every phase and both feed outputs toggle at slow_cold in all 30 mismatch samples. From a clean 4.0 GHz clock on the core's bias at slow_cold (scratch decks with bench budget's clock on the extraction of commit cdf266f), the rebuilt group divides, with every phase and both feed outputs at the tank's half rate, down to 0.1 V a side (0.2 V peak differential), and at 0.085 V its outputs no longer follow the tank. In bench divider the tank swings about 0.46 V peak differential there.

### 10.2 Phase spacing and duty cycle

Bench divider drives the extracted group from the oscillator and coil near 4.0 GHz, loads each phase with 100 fF and each feed buffer with 5.7 fF, the clock input of a divide-by-16 (doc/notes/noise_run_time.md), and measures the four phases over five output cycles. It also counts, over ten tank periods in every sample, the pairs of tank periods in which fbclk or dummyclk does not make exactly one rising edge from under 20% to over 80% of the supply (feed_misses, 0 to 10). A sample whose phases do not toggle prints 360 degrees and duty cycles of 0 and 100%, so that it fails every row. The divider rows are judged at the three corners of the other rows and at two crossings of the ranges, slow_cold (ss, 1.71 V, -40 C, passives high), where the slicers' headroom is least, and fast_hot_low (ff, 1.71 V, 125 C, passives low), where the duty cycle was lowest. The table below gives the figures over 30 mismatch samples at each corner from the extracted group and oscillator, in the whole `.ci/run` on a clean clone of commit 9e4cc00 with an empty HOME.

| Figure | Limit | tt | slow | fast | slow_cold | fast_hot_low |
|---|---|---|---|---|---|---|
| Quadrature error, worst (deg) | at most 3 | 2.54 | 3.80, 2 over | 2.26 | 3.30, 2 over | 3.25, 1 over |
| Lowest duty cycle (%) | at least 48 | 49.18 | 49.19 | 49.44 | 49.70 | 48.71 |
| Highest duty cycle (%) | at most 52 | 50.27 | 50.92 | 50.35 | 51.40 | 50.13 |
| Feed and dummy misses, worst sample (of 10) | 0 | 0 | 0 | 0 | 0 | 0 |
| Oscillator (GHz) | 3.9 to 4.1 | 3.967 to 4.021 | 3.970 to 4.025 | 3.979 to 4.027 | 3.960 to 4.019 | 3.983 to 4.023 |

Every spacing and duty cycle of every sample is also printed, and the table below gives their spread (doc/plots/plots.py --divider, from the same run). The spacing error is each adjacent spacing, averaged over the five measured periods, less 90 degrees, so its worst is a little under the row's, which takes the worst period. doc/plots/quad_spread.png shows the histograms.

| Corner | Samples | Spacing error sigma (deg) | Worst (deg) | Duty mean (%) | Sigma (%) | Lowest (%) | Highest (%) |
|---|---|---|---|---|---|---|---|
| tt | 30 of 30 | 0.90 | 2.53 | 49.80 | 0.23 | 49.19 | 50.27 |
| slow | 30 of 30 | 1.17 | 3.78 | 50.26 | 0.32 | 49.20 | 50.91 |
| fast | 30 of 30 | 0.83 | 2.22 | 49.94 | 0.18 | 49.45 | 50.34 |
| slow_cold | 30 of 30 | 1.31 | 3.27 | 50.51 | 0.38 | 49.71 | 51.39 |
| fast_hot_low | 30 of 30 | 0.92 | 3.23 | 49.54 | 0.26 | 48.72 | 50.13 |

The duty means lie within 49.54 to 50.51%, and the two other crossings of the ranges, run outside CI with the same 30 samples, give 49.52 to 50.55% at fast_passives_high and 49.43 to 51.09% at slow_passives_low (doc/crossings.md). Before the phase buffers' cross-coupled pair was strengthened, the worst sample at fast_hot_low read 47.55% and the nominal duty spanned 48.14 to 50.21% over the same seven corners (doc/notes/phbuf_duty_fast_hot_low.md).

A larger draw was run once outside CI with 100 samples at tt and slow_cold on the previous release's phase buffers (`signoff sim signoff/ducq4.toml divider --samples 100`, runs div100_tt and div100_slow_cold on commit cdf266f). It gives a spacing sigma of 0.94 and 1.60 degrees, a worst quadrature error of 3.27 and 5.10 degrees with 3 and 19 samples of 100 over 3 degrees, and duty cycles of 48.72 to 50.00% and 49.60 to 51.84%. It was not rerun on this release.

The path was rebuilt to a mismatch budget (doc/notes/quad_mismatch_budget.md, section 8). Bench budget (`make budget`, benches/budget.py) moves each transistor of the extraction in turn by one sigma of the kit's threshold mismatch, with each model's own mismatch term, and sums the shifts of the adjacent spacings by root sum of squares stage by stage with each stage's power. The table below sets its sums on the drawn group (runs budget4_tt and budget4_slow_cold on commit cdf266f, the core's bias) against the targets and the sigmas of the previous release's 30 samples (the whole `.ci/run` on commit 6793111), with the third release's for comparison (runs budget3_tt and budget3_slow_cold on commit 1a12424). Bench budget was not rerun on this release's phase buffers.

| Figure | Target | Third release, tt | Now, tt | Measured, 6793111, tt | Third release, slow_cold | Now, slow_cold | Measured, 6793111, slow_cold |
|---|---|---|---|---|---|---|---|
| Divider's share of a spacing (deg) | 0.55 | 0.84 | 0.55 | | 0.99 | 0.94 | |
| One buffer's share of a spacing (deg) | 0.35 | 0.60 | 0.48 | | 2.09 | 0.85 | |
| Spacing sigma (deg) | 0.75 | 1.21 | 0.90 | 0.76 | 3.13 | 1.43 | 1.51 |
| Duty sigma (%) | under 0.4 | 0.19 | 0.21 | 0.20 | 0.57 | 0.32 | 0.40 |
| Group power (mW) | | 22.7 | 24.6 | | 16.4 | 18.1 | |

The slicers now run on nfet_01v8_lvt and pfet_01v8_lvt, which keep their overdrive at slow_cold, and the divider's clock pairs have four times their first area with 144 fF of coupling. The spacing sigma at slow_cold fell from 3.17 to 1.31 degrees, and duty_low and duty_high are met at all five corners with no correction stage. Row quadrature is missed at slow, slow_cold and fast_hot_low (2, 2 and 1 of 30 samples over 3 degrees) and met at tt and fast. At slow_cold each buffer's share is still 2.4 times its target, set by the lvt slicers, the second stage and the input pair, and the divider's share of 0.94 degree by its four triode loads (run budget4_slow_cold on commit cdf266f). Three attempts on the chosen design by netlist edit moved no share at slow_cold by more than 10% (doc/notes/quad_mismatch_budget.md, section 8.4), and signoff/pending lists the row with this analysis.

## 11 Drawn oscillator

The oscillator, ducq4_vco, is drawn in Magic from the kit's device generators by three scripts: layout/ducq4_vco_bias.tcl for the bias section (the tap sources and dividers, the four filters and their bypass gates), layout/ducq4_vco_bank.tcl for the band bank, and layout/ducq4_vco.tcl for the core and the whole cell. The tail is six blocks of 12 fingers and the pair a cross-quad of four 24-finger blocks, so both halves share one centroid on the cell's axis. lp and ln are 3 um metal4 buses either side of the axis, from the north edge, where the coil connects, down to the bank. The varactors with their coupling caps and gate resistors, the fixed cap and the bank are mirror images about that axis. The bank's bits run in rows from the south, each with its switch split in two mirrored halves and its caps and bias resistors on each side. The bias section lies along the south edge, with each filter resistor under its 3 pF cap. The coil is a pi model outside the cell and is never drawn. doc/plots/vco_layout.png shows the cell.

The table below gives the areas from Magic's bounding boxes, and the oscillator's from the sign-off's figure.

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| ducq4_vco | 221.1 | 208.3 | 46091 |
| ducq4_vco_bias, inside it | 184.0 | 68.0 | 12512 |
| ducq4_vco_bank, inside it | 201.0 | 47.6 | 9568 |

The oscillator passes Magic's full DRC and the kit's KLayout deck, and matches cells/ducq4_vco.spice in LVS (signoff/ducq4_vco.toml, kind analog). The benches simulate its own extraction (layout/ducq4_extract.tcl), with parallel fingers merged as for the divider group and each chain of ten or more resistor segments written as one resistor, which halved the oscillator's run time and drops the inner contact heads, 2.4% of a filter resistor. The drawn tank's wiring added about 10% to the tank's capacitance and took band 1000 at vmid from 3.96 to 3.77 GHz at tt in the oscillator's own bench, so the fixed cap was cut from 11.9 to 9.4 um plates, and the estimated wire loads of 15 fF a side left the schematic.

The oscillator's own row, tank_swing_drawn, is the tank's peak differential swing at vmid in band 1000 from a clean bias (an ideal 50 uA into the tail's diode, vvar from a source, hold high), with its coil and the extracted divider group as load (benches/vco_alone.sp). Its limit of 0.5 V is the project's own, in signoff/ducq4_vco.limits.toml: the schematic gave 0.649 V at slow before the layout, and the limit keeps 2.5 times the 0.2 V at which the divider group stops following the tank. The figures below are from `signoff run signoff/ducq4_vco.toml` in the same run.

| Figure | tt | slow | fast |
|---|---|---|---|
| tank_swing_drawn (V) | 0.717 | 0.616 | 0.787 |

The extraction swings more than the schematic did, partly because its merged fingers are written as w with m, where the schematic's nf form gives the kit's models a different current (signoff/pending, nf_finger_model). The layout fault tests/faults/layout_vco_taps_swapped.patch moves the feet of the low and middle gate resistors onto each other's filtered line, and LVS catches it.

The shift of every band at vmid from the schematic before the layout (xcfix of 11.9 um and the estimated wire loads, bench osc on the cells of commit 890085d with the extracted divider group, runs osc_tt, osc_slow and osc_fast) to the extraction in the same run as section 3's table is below (doc/plots/plots.py --shift).

| Band | tt schematic (GHz) | tt extracted (GHz) | tt shift (MHz) | slow schematic (GHz) | slow extracted (GHz) | slow shift (MHz) | fast schematic (GHz) | fast extracted (GHz) | fast shift (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| 0000 | 4.431 | 4.426 | -5 | 4.312 | 4.343 | +31 | 4.578 | 4.530 | -47 |
| 0001 | 4.363 | 4.365 | +3 | 4.240 | 4.277 | +38 | 4.514 | 4.475 | -39 |
| 0010 | 4.295 | 4.299 | +4 | 4.169 | 4.207 | +38 | 4.449 | 4.414 | -35 |
| 0011 | 4.232 | 4.243 | +10 | 4.103 | 4.145 | +42 | 4.390 | 4.362 | -28 |
| 0100 | 4.167 | 4.174 | +6 | 4.037 | 4.073 | +36 | 4.326 | 4.296 | -29 |
| 0101 | 4.110 | 4.120 | +10 | 3.976 | 4.014 | +38 | 4.272 | 4.248 | -24 |
| 0110 | 4.053 | 4.063 | +10 | 3.916 | 3.953 | +37 | 4.216 | 4.194 | -22 |
| 0111 | 4.000 | 4.014 | +14 | 3.861 | 3.899 | +39 | 4.165 | 4.149 | -17 |
| 1000 | 3.942 | 3.951 | +9 | 3.804 | 3.836 | +32 | 4.106 | 4.087 | -20 |
| 1001 | 3.894 | 3.906 | +12 | 3.752 | 3.786 | +34 | 4.060 | 4.044 | -15 |
| 1010 | 3.844 | 3.855 | +11 | 3.703 | 3.735 | +32 | 4.011 | 3.996 | -15 |
| 1011 | 3.799 | 3.813 | +14 | 3.656 | 3.690 | +34 | 3.968 | 3.957 | -11 |
| 1100 | 3.752 | 3.762 | +10 | 3.608 | 3.638 | +30 | 3.919 | 3.907 | -13 |
| 1101 | 3.710 | 3.724 | +14 | 3.564 | 3.596 | +32 | 3.878 | 3.869 | -9 |
| 1110 | 3.667 | 3.681 | +13 | 3.521 | 3.552 | +31 | 3.836 | 3.827 | -8 |
| 1111 | 3.628 | 3.644 | +16 | 3.480 | 3.513 | +33 | 3.798 | 3.793 | -5 |

## 12 Power

Bench power (benches/power.sp) wires the core's blocks as in ducq4_core, each on its own supply source, holds the loop at vmid with the detector in reset, runs the band nearest 4.0 GHz at tt (0111), and averages each supply current over four reference cycles. The table below is from `signoff sim signoff/ducq4.toml power` at each corner on the cells and layout of commit cdf266f, those of the previous release (runs power4_tt, power4_slow, power4_fast and power4_slow_cold), schematic blocks with the extracted divider group. Bench power has no row, so the whole run does not run it, and it was not rerun on this release, which adds about 0.2 mW in vvar's and the low tap's larger shares and draws the oscillator.

| Block | tt (mW) | slow (mW) | fast (mW) | slow_cold (mW) |
|---|---|---|---|---|
| Oscillator (vco) | 7.69 | 7.62 | 7.97 | 4.87 |
| Divider group: divide-by-2, four phase buffers into 100 fF, two feed buffers | 23.97 | 19.02 | 31.59 | 17.45 |
| Bias | 1.02 | 0.81 | 1.29 | 0.80 |
| Pump | 0.57 | 0.46 | 0.73 | 0.45 |
| Two divide-by-16 | 0.28 | 0.27 | 0.29 | 0.25 |
| Detector | 0.04 | 0.04 | 0.05 | 0.04 |
| Reference buffer and two tspc2 | 0.03 | 0.04 | 0.04 | 0.03 |
| Hold switch | 0.00 | 0.00 | 0.00 | 0.00 |
| Total | 33.60 | 28.25 | 41.95 | 23.89 |

The divider group takes 71% of the power at tt. Inside it, bench budget at tt gives 6.32 mW for the divide-by-2 and 4.19 mW for each phase buffer, of which 1.32 mW is its two low-threshold slicers and 1.12 mW its second stage (run budget4_tt, section 10.2). The rebuild raised the group from 22.20 to 23.97 mW at tt, about 1.5 mW of it in the low-threshold slicers, which draw more current at their trip point than the standard ones, and 0.2 mW in the divide-by-2, whose larger clock pairs leave its tails more headroom (3.16 against 3.05 mW a latch). The tails follow the pump reference, which is 25% higher at fast than at tt, so the group draws 31.6 mW there and the whole core 42.0 mW. The oscillator's tail follows the constant-gm bias and falls at slow_cold. The specification's power row is judged by bench loop on the closed loop in lock at tt, 33.62 mW in the whole `.ci/run` on commit 9e4cc00 against 32.22 mW on commit 6793111, against 36 mW, where the plan allows the loop 34 mW. Most of the 1.4 mW between the two runs is drawn by the phase buffers' stronger cross-coupled pairs and their drivers (section 10).

## 13 Open items

One binding row of the specification is not met, and signoff/pending lists it with its best figure. Under mismatch the drawn divider group's worst quadrature error is 3.80, 3.30 and 3.25 degrees against 3 at slow, slow_cold and fast_hot_low, with 2, 2 and 1 of 30 samples over, while tt and fast give 2.54 and 2.26 degrees, in the whole `.ci/run` on a clean clone of commit 9e4cc00 with an empty HOME. Rows duty_low, duty_high and feed_misses are met at all five corners. Closing the quadrature row would take about six times the area of each phase buffer's five edge-setting devices, which their load on the edges does not allow, or about 2.5 times the current of the slicers and second stages, some 15 mW more at tt, and the divider's share at slow_cold is set by its triode loads (doc/notes/quad_mismatch_budget.md, sections 8.3 to 8.5). The stretch row jitter_stretch is met at 0.72 ps in the same run, an estimate (section 6). The crossings of the specification's ranges are recorded in doc/crossings.md.

The following items remain open:

- The top of the reference range at slow crosses over at 4.42 MHz, above the plan's 4.2 MHz, and band_hold at fast holds 30.2 MHz of margin (section 4).
- The jitter budget takes the dividers and buffers at their held crossings, an upper bound that read 16 to 17% high on one phase buffer and is likely several times high on the divide-by-16's dynamic nodes. It bounds each varactor tap's noise by the oscillator gain less vvar's pushing, and adds paths that share bias devices as powers, which ignores their correlation (section 6).
- The kit's models give a transistor written as its total width with nf a different current and threshold mismatch than the same fingers written as w=finger with m, the form of both drawn blocks' extractions. The blocks still simulated from their schematics use nf, so their figures may move when they are drawn (doc/notes/phbuf_halves_not_closed.md, section 1).
- The block benches, bench varbias of the crossings and the whole transistor loop (`make blocks`, `make crossings`, `make loop-whole`) still simulate the oscillator from its schematic, whose fixed cap is now centred for the extraction, so its bands there sit about 5% above the drawn oscillator's.
- With hold low, the trap rule's charge error drifts each filtered varactor line by about 10 mV/us at the benches' 5 ps step, which no circuit carries (doc/notes/varbias_trap_charge_drift.md).
- Bench osc, the model's band table and bench bandhold drive vctrl from an ideal source, so their bands sit about 26 MHz above the core's at tt.
- The search's chosen band reaches the core on the same clk_logic edge that closes the loop, not one edge earlier.
- Bench hold at slow_cold brings cpout within 4 mV of vmid in 2677 ns, so the sequencer's 3434 ns wait covers it 1.28 times against the plan's 1.3, since R1 rose to 5.9 kOhm (doc/notes/crossing_hold_slow_cold_r1.md).
