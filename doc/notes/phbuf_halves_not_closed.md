# Phase buffer redesign for a corner-free duty cycle not closed

The phase buffer was to be rebuilt so that its duty cycle mean stays within 49.5 to 50.5% at tt, slow, fast and slow_cold, its one-sigma delay shifts add up (root sum of squares) to at most 0.4 ps on the schematic, and it draws no more power at tt than before. No candidate met all three, so cells/ducq4_phbuf.spice is unchanged. Every figure below comes from trial decks of the schematic group (ducq4_div2, four buffers on a supply of their own, two fbbuf) built on commit 75d0127. They were driven from the clean 4.0 GHz clock of benches/quad.sp, with vbn_buf from 50 uA into a w=4 l=0.5 diode, and with wire estimates of 10 fF on ap, an, xa, xb, ya and yb and 15 fF on za and zb. Duty cycles are the means over five periods.

## 1 Multi-finger devices in the schematic

A device written as w=total with nf=N is modelled far from the same fingers written as w=finger with m=N, which is the form that the extraction gives (for example w=4.5 M=4). A pfet at w=3.2 l=0.15 nf=2, with its gate at vss and 0.4 V across it at ff and -40 C, carries 107 uA, against 331 uA written as w=1.6 m=2. The nfet of the same shape with its gate at vdd carries 21% more at ff and 20% less at ss and 125 C. At w=6.4 nf=4 the pfet carries half the current of w=3.2 nf=2 at tt, although the fingers are the same. With nf, the input stage loads of the present buffer are so weak at fast that ap sits near 0.2 V and the tail leaves saturation. Every trial below writes each device as one finger with m, so the layout fingers must be drawn at the widths given. The other cells still use nf, including ducq4_div2 in these decks.

The present buffer gives the duty cycle means below in both forms. A range is the spread over the four phases where it exceeds 0.05%.

| Form            | tt      | slow    | fast    | slow_cold     | Power at tt |
|-----------------|---------|---------|---------|---------------|-------------|
| w total, nf     | 48.95%  | 49.87%  | 51.10 to 51.33% | 47.48 to 47.60% | 3.56 mW   |
| w finger, m     | 49.34%  | 50.34%  | 49.18%  | 48.48 to 48.65% | 3.38 mW   |

## 2 Matched halves

Both edges of a single-ended CMOS output cannot come from like transitions through paths of equal depth. Half A's rising slicer edge and half B's rising slicer edge have the same polarity at every depth, while the output driver needs a falling gate to rise and a rising gate to fall. One path always carries one inversion more than the other. The whole delay of that inversion then reaches the duty cycle, unless it is trimmed against the driver's own pull-up to pull-down skew, which is again a ratio that follows the corner. No combiner of this kind was simulated. What holds exactly for two matched halves is that the differential crossings of za and zb fall half a period apart, so a stage that switches at that crossing would give a duty cycle that does not follow the corner.

## 3 Attempts

Each attempt kept the input stage (tail 32 um l=0.5, 8 x 50 uA, loads 3.2 um, so a load to tail width ratio of 0.1), the AC-coupled slicers at 8/16 um unless stated, the 8/16 um second stage and a 9/18 um output driver unless stated. The results are listed in the table below.

| Attempt                                            | tt      | slow    | fast     | slow_cold       | Power at tt |
|----------------------------------------------------|---------|---------|----------|-----------------|-------------|
| Replica trip-point bias, nf form                   | 47.22%  | 45.96%  | 31.49 to 32.17% | 40.89 to 41.39% | 3.54 mW |
| Cross-coupled pair 8/16 um, nf form                | 49.86%  | 50.46%  | no toggle | 48.57 to 48.82% | 4.85 mW    |
| Cross-coupled pair 4/8 um, m form                  | 49.85%  | 50.72%  | 49.78 to 49.81% | 48.76 to 48.99% | 3.82 mW |
| Pair 4/8 um, driver 13/24 um                       | 49.91%  | 50.42%  | 49.91 to 49.94% | 49.49 to 49.71% | 4.03 mW |
| Pair 2.4/5 um, driver 12.8/24 um                   | 49.75%  | 50.39%  | 49.61 to 49.63% | 49.54 to 49.73% | 3.69 mW |
| Pair 2.4/5 um, driver 12.5/24 um, slicers 6/12 um  | 50.08%  | 50.78%  | 49.67%   | 50.12 to 50.33% | 3.54 mW     |

The replica bias holds each slicer input at the trip point of a 2/4 um inverter with its input and output tied. It is worse than the feedback resistor, because the resistor holds the mean of the slicer output and so corrects the slicer's duty cycle, while the replica does not see the shape of the x waveform. The strong cross-coupled pair stalls the second stage at fast. A wider output driver cut the spread between slow and slow_cold from about 1.8% to about 0.8%, because the pfet to nfet current ratio moves from 3.1 at ss and 125 C to 4.9 at ff and -40 C, and a faster driver turns that ratio into fewer picoseconds.

The best of them (pair 2.4/5 um, driver 12.8/24 um) stays inside 49.5 to 50.5% at every corner on 50 uA, but at slow_cold it gives 47.95 to 48.19% on 60 uA and 47.52 to 47.66% on 70 uA. Its duty cycle therefore still follows the input stage's current. It draws 3.69 mW against 3.38 mW for the present buffer in the same form. Its edges are 38.6 ps rising and 27.9 ps falling at tt, and 49.7 and 30.0 ps at slow_cold.

## 4 Mismatch sensitivity

Each device of xphase_i had its threshold moved by one sigma of the kit's mismatch model (3.356 mV um for nfet and 5.856 mV um for pfet, over the square root of its total area), and then its current factor (mulu0, 0.3443 and 0.4443% um). The clk_i rising edge delay and duty cycle were read at tt with a 1 ps step. The largest terms of the best attempt are given in the table below, with the threshold and current factor terms combined.

| Device                  | Delay    | Duty     |
|-------------------------|----------|----------|
| xp1a (slicer A pfet)    | 0.590 ps | 0.074%   |
| xn2a (stage A nfet)     | 0.321 ps | 0.069%   |
| xn1a (slicer A nfet)    | 0.266 ps | 0.054%   |
| xmt (tail)              | 0.224 ps | 0.023%   |
| xn1b (slicer B nfet)    | 0.142 ps | 0.007%   |
| xp3 (driver pfet)       | 0.142 ps | 0.032%   |
| xm1, xm2 (pair)         | 0.106, 0.092 ps | 0.014, 0.016% |
| all 42 terms, RSS       | 0.808 ps | 0.160%   |

The present buffer in the m form gives 0.788 ps and 0.155%. Both are twice the 0.4 ps target, and the slicer that sets the edge dominates. Its input edge is slow because the coupling capacitor of about 50 fF divides the swing of ap with the slicer gate and the wire (0.58 V at ap and 0.39 V at xa at tt, nf form).

## 5 Open

A buffer that meets the brief needs a combiner that switches at the crossing of the two halves (section 2). It also needs a steeper slicer input, from a larger ap swing or a coupling capacitor that is larger against the slicer gate, because area alone would have to be quadrupled to halve the 0.8 ps. The nf modelling difference of section 1 also applies to the divider and every other cell in the group, and it should be settled before any schematic figure of the path is compared with the extraction.
