# Settling run locked early on slow behavioural fb edges

Bench loop's settling run at tt settled with the divided clock 18.9 ps ahead of the reference, with C1 of 28 plates in a scratch copy of the filter, and 21.1 ps ahead with the filter as built (runs settle_20p and settle under build/scratch). The whole transistor loop had settled 1.6 ps early at tt (whole run on commit fc4b13e).

The behavioural oscillator made its divided clock as tanh(20 sin) of the phase, which gives edges of about 190 ps. The detector's input inverters switch later on a slow edge, so the loop settles early by the difference, as div16's output buffer was sized to avoid.

The behavioural divided clock now takes tanh(80 sin), about 50 ps, near the edges of div16's output buffer. The same settling run then settles 5.5 ps early with 28 plates and 5.2 ps early with the filter as built (settle_static_offset_ps of bench loop at tt).
