# Feed buffer and its dummy give no logic edges at slow_cold

Bench divider at slow_cold (ss, 1.71 V, -40 C, res and cap high) was run with 30 samples on the extracted group (signoff sim, run div_slow_cold_30 on commit 88f9d79). In every sample neither fbclk nor dummyclk passed from under 20% to over 80% of the supply within the ten measured tank periods, so feed_misses read 10 against a maximum of 0, and the feed and dummy division ratios had no value. Each output sat at a partial level and moved by 0.13 to 0.82 V somewhere between 0.03 and 1.38 V. The oscillator ran at 3.963 to 4.022 GHz. The phases did not toggle in 25 of the samples, and the five samples whose phases did toggle gave 6.0 to 75.2 degrees of quadrature error.

The feed buffer and its dummy take their tails from vbn_buf, as the phase buffers do, and the bias gives that mirror 34 uA instead of about 50 uA at this corner (div2_slow_cold_phase_buffers). The small swing on the slicer input is the likely cause, although it was not traced further here. A count of mid-supply crossings would have missed the fault. An earlier version of the post-processor that counted them read feed_misses as 0 in sample 1 of a 3-sample run (run sc1), where fbclk swung from 0.72 to 0.99 V. An edge is therefore counted only when the output passes from one logic level to the other.

The fault is not fixed here, because the buffers' bias belongs to the repair of the phase buffers. Row feed_misses in bench divider shows the fault at slow_cold, where fb would stop and the band search would end at 0000 with cal_fail. The row passes at fast (0 misses and both ratios 2 in all 30 samples, run div_fast_30).
