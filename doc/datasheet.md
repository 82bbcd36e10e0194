# ducq4 datasheet

## 1 Design

ducq4 is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V. A 125 MHz reference is buffered and compared with the oscillator divided by 32 in a tristate NAND phase-frequency detector. A current-steering charge pump drives a third-order passive filter, whose output vctrl tunes a PMOS cross-coupled LC oscillator through varactors. A CML divide-by-2 makes the four 2.0 GHz phases, each buffered to CMOS into 100 fF, and a feed buffer on the I latch clocks a TSPC divide-by-16 that closes the loop. A second feed buffer on the Q latch, with its own divider, loads the Q latch as the I latch is loaded.

Every figure in this datasheet comes from the schematic, simulated in ngspice with the kit's models through `signoff sim`. No layout is drawn yet and the behavioural model is not built, so no figure comes from an extracted layout or from the model. Each table names its bench.

## 2 Core ports

The analog core (benches/ducq4_core.spice) has the following ports. The logic that drives hold, en and the band word is not built yet, so the benches drive them.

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

The tank is a 1.5 nH off-kit coil, modelled as a pi network with a Q of 10 at 4 GHz and its centre tap at vss, so the tank swings about ground. A 240 um PMOS pair with a 720 um PMOS tail (90 times the 50 uA bias diode) takes 4.4 mA. Each side carries three accumulation-mode pfet_01v8 varactors (70, 80 and 90 um at l = 0.5) coupled from the tank through cap_mim_m3_1 and biased at 0.5 vdd, vvar (0.65 vdd) and 0.85 vdd. Their wells sit on vctrl, and the three bias points spread the C-V step over the control window, so every band tunes one way. The bank is four binary pairs of 63 fF units with differential NMOS switches whose nodes are pulled to the inverted bit, so that no junction is forward biased on the negative swing.

The gain is positive: vctrl up raises the frequency, so the pump's up output raises vctrl. Band code 0000 is the highest band.

The band table below was measured by bench osc at each corner, with the divider, the four phase buffers into 100 fF and both feed buffers as the load. Each cell gives the frequency in GHz at vctrl 0.4 V, at vmid (vdd/2, interpolated) and at 1.3 V.

| Band | tt low | tt vmid | tt high | slow low | slow vmid | slow high | fast low | fast vmid | fast high |
|---|---|---|---|---|---|---|---|---|---|
| 0000 | 4.276 | 4.507 | 4.729 | 4.190 | 4.434 | 4.569 | 4.407 | 4.608 | 4.844 |
| 0001 | 4.214 | 4.436 | 4.652 | 4.121 | 4.357 | 4.494 | 4.350 | 4.543 | 4.770 |
| 0010 | 4.152 | 4.365 | 4.578 | 4.054 | 4.282 | 4.422 | 4.291 | 4.476 | 4.696 |
| 0011 | 4.095 | 4.299 | 4.507 | 3.992 | 4.211 | 4.350 | 4.238 | 4.416 | 4.628 |
| 0100 | 4.035 | 4.231 | 4.436 | 3.930 | 4.141 | 4.282 | 4.180 | 4.350 | 4.556 |
| 0101 | 3.983 | 4.171 | 4.370 | 3.874 | 4.075 | 4.215 | 4.131 | 4.295 | 4.494 |
| 0110 | 3.931 | 4.111 | 4.305 | 3.818 | 4.012 | 4.150 | 4.080 | 4.238 | 4.430 |
| 0111 | 3.882 | 4.056 | 4.244 | 3.766 | 3.952 | 4.088 | 4.034 | 4.187 | 4.372 |
| 1000 | 3.829 | 3.996 | 4.179 | 3.713 | 3.891 | 4.026 | 3.981 | 4.127 | 4.305 |
| 1001 | 3.784 | 3.945 | 4.122 | 3.665 | 3.836 | 3.967 | 3.938 | 4.079 | 4.252 |
| 1010 | 3.739 | 3.894 | 4.066 | 3.618 | 3.783 | 3.910 | 3.894 | 4.030 | 4.196 |
| 1011 | 3.697 | 3.847 | 4.013 | 3.573 | 3.732 | 3.855 | 3.854 | 3.986 | 4.147 |
| 1100 | 3.653 | 3.797 | 3.958 | 3.529 | 3.681 | 3.802 | 3.810 | 3.937 | 4.092 |
| 1101 | 3.614 | 3.753 | 3.909 | 3.487 | 3.635 | 3.751 | 3.772 | 3.895 | 4.045 |
| 1110 | 3.574 | 3.709 | 3.859 | 3.447 | 3.589 | 3.702 | 3.733 | 3.852 | 3.997 |
| 1111 | 3.538 | 3.668 | 3.813 | 3.408 | 3.545 | 3.655 | 3.698 | 3.814 | 3.954 |

The figures below come from the same runs (bench osc, schematic). The gain is the slope between 0.85 and 1.075 V at the band that the search would choose there.

| Figure | tt | slow | fast |
|---|---|---|---|
| Reach from vmid, least of any band (MHz) | 130.1 | 109.5 | 115.7 |
| Overlap of adjacent bands, least (%) | 84.9 | 81.6 | 83.5 |
| Gain near vmid at the chosen band (MHz/V) | 471 | 429 | 424 |
| Capacitance on vctrl, large signal (pF) | 0.975 | 0.944 | 1.144 |
| Swing, peak differential (V) | 0.765 | 0.724 | 0.790 |
| Lowest tank node (V) | -0.378 | -0.360 | -0.389 |
| Power (mW) | 7.87 | 7.53 | 8.23 |

The tuning curves are plotted in doc/plots/tuning.png. In the whole core the band at vmid runs about 30 MHz below the osc bench's figure, because the bench takes the divide-by-16 clock input as a 10 fF estimate.

A band frozen after calibration moves with temperature and supply. Bench drift (tt process, vctrl fixed at 0.9 V) gives shifts of up to 84.8 MHz over -40 to 125 C and 1.71 to 1.89 V, worst at 125 C and 1.71 V, since vvar and the varactors' other bias points follow vdd. With the search's residual of up to 46 MHz this needs more reach than the oscillator has at slow, and the case stands open in signoff/pending.

## 4 Loop

The pump current is ten times icp = vmid / Rref, with Rref of the same res_high_po as R1, so Icp R1 follows vdd alone. The filter was sized from the measured oscillator gain, about 470 MHz/V at tt, rather than the 150 MHz/V first planned.

| Part | Value at tt | Note |
|---|---|---|
| Icp | 221 uA | bench cp, cpout 0.85 V |
| R1 | 5.4 kOhm | res_high_po, w 1.41 um |
| C1 | 40 pF | 22 cap_mim_m3_1 plates of 30 x 30 um |
| C2 | 0.15 pF | the hold switch and pump add about 0.1 pF on cpout |
| R3, C3 | 1.8 kOhm, 0.2 pF | third pole near 90 MHz with the oscillator's load |

By hand calculation from these values and the measured gain, the loop crosses over near 2.8 MHz with about 60 degrees of phase margin at tt. These are not the specification's figures, which the model bench will give once it is built.

Bench loop closes the whole transistor loop at each corner. It picks the band that the search would choose at vmid, presets vctrl for 4.0 GHz, and steps the reference 300 ps ahead of the divided clock. Lock is judged over the last 40 reference cycles of the run: every divided edge within 10 ps of the mean offset, the mean drifting less than 2 ps, and vctrl inside 0.4 to 1.3 V.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band chosen | 0111 | 0110 | 1010 |
| Preset vctrl (V) | 0.852 | 0.870 | 0.969 |
| Reference cycles run | 110 | 118 | 110 |
| Locked | 1 | 1 | 1 |
| Phase error about the mean (ps) | 2.39 | 2.56 | 2.01 |
| Drift of the mean (ps) | 0.35 | 1.54 | 0.19 |
| Static offset, divided minus reference (ps) | -19.1 | -28.2 | -14.0 |
| Power, whole loop (mW) | 22.5 | 20.3 | 24.7 |

The figures above are from a whole sign-off run on a clean clone. At slow the offset settles slowest and is still creeping by about 0.1 ps a cycle near cycle 110, so that corner runs 118 cycles. The lock transient at tt is plotted in doc/plots/lock_tt.png. The divided clock settles ahead of the reference because the pump delivers about 3.0 fC of net up charge a cycle at zero phase error (bench cp at tt), from the switching of its steering pairs. That charge over Icp is about 13 ps, of the order of the 19 ps seen. The offset also alternates by about 1 ps from one reference cycle to the next, whose source has not been traced. A ripple of about 70 mV at 8 GHz, the tank's second harmonic, rides on vctrl at the oscillator.

## 5 Blocks

Each block has its own bench in benches/ (`make blocks`). The figures below are from those benches at tt on the schematic.

| Block | Figure at tt | Bench |
|---|---|---|
| refbuf | 35 ps rise, 213 ps delay, 50.3% duty | refbuf |
| pfd | reset delay 215 ps (259 ps at slow) | cp |
| cp | 220.8 uA up, 220.8 uA down at 0.85 V, 0.04% worst mismatch over 0.4 to 1.3 V | cp |
| bias | 49.4 uA and 50.1 uA references, icp 22.6 uA, vmid 0.900 V, vvar 1.170 V, settled 329 ns after a 100 ns ramp | bias |
| hold | cpout within 10 mV of vmid in 869 ns from 0 V and 888 ns from vdd | hold |
| div2 | divides 3.5 to 4.5 GHz, 38 mV peak differential least input at 4.0 GHz | div2 |
| phbuf | 56.5 ps edges into 100 fF, 0.09 degrees from quadrature, duty 50.74 to 50.76% | div2 |
| fbbuf | 48.9 ps edges into div16 | div2 |
| div16 | divides by 16 from 1.7 to 2.3 GHz, 5.7 fF clock input, 58 ps output rise | div16 |
| tspc2 | 62.5 MHz, 49.8% duty | refbuf |

Quadrature and duty cycle under mismatch, on the extracted divider, are not measured yet.

## 6 Power

The power of each block at tt comes from its bench. The whole loop draws 22.5 mW at tt in bench loop against the specification's 36 mW.

| Block | Power at tt (mW) | Bench |
|---|---|---|
| vco | 7.87 | osc |
| div2 | 3.99 | div2 |
| phbuf, four | 7.99 | div2 |
| fbbuf and dummy | 0.79 | div2 |
| div16 and dummy | 0.28 | div16 |
| bias | 1.02 | bias |
| cp | 0.60 | cp |
| pfd | 0.16 | cp |
| refbuf and two tspc2 | 0.04 | refbuf |

## 7 Not built yet

The start-up sequence, band search and lock detector (logic), the behavioural model with the loop's bandwidth, phase margin and lock time, the jitter budget, the reference spur and static phase error from the detector and pump bench, quadrature and duty under mismatch on the extracted divider, and the layout are not built yet. signoff/pending lists each of them.
