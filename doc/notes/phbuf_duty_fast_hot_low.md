# Duty cycle under 48% at fast_hot_low

At ff, 1.71 V and 125 C with res and cap low (fast_hot_low), bench divider on the extracted group and oscillator gave 47.55% in the worst of 30 mismatch samples on commit 2e890a6, and 23 of 30 samples were under row duty_low's 48%. With nominal devices the duty ran from 48.14% there to 50.21% at slow_cold over the five corners of the lock and the two other crossings, and the samples added about 0.6% either way.

## Cause

Each phase buffer slices the CML input stage's two outputs in two single-ended halves, each self-biased at the mean of its own slicer output. Where the input waveform and the slicer's trip point move with the corner, both halves gain the same duty error. That error delays the rising edge of za, which comes from the a half, and advances the falling edge of zb, which comes from the b half, by the same amount. The cross-coupled pair between za and zb pulls each edge toward the other's, but at a fifth of the second stage it moved an edge only about 0.17 of the way. The 12 um driver nfet, chosen to bring slow_cold under 52%, lowered the mean by about 0.5% at every corner and left fast_hot_low under 48%.

## Attempts

Each was run on the extraction of commit 2e890a6, edited by scripts outside the repository, with nominal devices at the five corners of the lock, fast_passives_high and slow_passives_low.

1. Both slicers biased from the buffer's output through a filtered node, so that the driver's own skew is inside the self-bias loop. The span stayed at 2.1% (47.65 to 49.79%). With the slicers held at a fixed level the duty moved about 1.8% for 10 mV at tt, so this loop's gain is only about 3.
2. An integrating correction, a pair comparing the output with half the supply and charging a capacitor that biased both slicers. It balanced at 41 to 48% at the five corners that finished, which puts its up and down currents 10 to 40% apart in the pair's two states, and its operating point needed source stepping, which failed at slow_cold and fast_passives_high, where the runs were stopped. Each 1% of current mismatch costs 0.25% of duty in such a loop.
3. The cross-coupled pair scaled with the driver unchanged. The span was 0.81, 0.59, 0.71 and 0.77% at two, two and a half, three and four fifths of the second stage, for 1.3 to 2.1 mW more in the group at tt.

## Fix

The cross-coupled pair is two fifths of the second stage (3.2/8 um, in two fingers), so an edge moves about 0.3 of the way toward the other half's, and the driver nfet is 10.2 um, which centres the samples between fast_hot_low and slow_cold. On the redrawn group with nominal devices the duty runs from 49.52% at fast_hot_low to 50.60% at slow_cold, a span of 1.1%.

The table below gives the duty cycle and quadrature over 30 samples before and after, from bench divider (`signoff sim signoff/ducq4.toml divider --samples 30`) at the five corners of the lock and from bench group_samples of `make crossings` at the other two.

| Corner | Duty before (%) | Duty after (%) | Quadrature before (deg) | Quadrature after (deg) |
|---|---|---|---|---|
| tt | 48.38 to 49.46 | 49.18 to 50.27 | 3.43 | 2.54 |
| slow | 48.39 to 50.17 | 49.19 to 50.92 | 4.50 | 3.80 |
| fast | 48.64 to 49.63 | 49.44 to 50.35 | 2.44 | 2.26 |
| slow_cold | 49.18 to 51.52 | 49.70 to 51.40 | 3.42 | 3.30 |
| fast_hot_low | 47.55 to 48.66 | 48.71 to 50.13 | 3.39 | 3.25 |
| fast_passives_high | 49.08 to 50.13 | 49.52 to 50.55 | 4.61 | 4.35 |
| slow_passives_low | 48.32 to 49.91 | 49.43 to 51.09 | 3.54 | 2.90 |

The before columns are from commit 2e890a6 and the after columns from commit c842de1.
