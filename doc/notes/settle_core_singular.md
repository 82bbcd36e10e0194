# Settling core's operating point singular

Bench ladder at tt, step detector, started with vctrl at 0 V instead of the preset 0.85 V, and the loop then slipped cycles, so the offsets could not be paired. The log showed dynamic and true gmin stepping failing on a singular matrix at clk_i.

In the settling core the phase outputs had no driver and only the bench's 100 fF loads, so the operating point had floating nodes. Source stepping then found a solution that dropped the preset.

The settling core ties each undriven output to vss through 1 MOhm. Every ladder step now starts at the preset and locks or settles as reported by bench ladder.
