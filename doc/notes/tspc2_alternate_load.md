# Logic dividers made the locked offset alternate cycle to cycle

Bench loop on the schematic settled at tt with the offset of each divided edge alternating by 2.87 ps between even and odd reference cycles over the last 40 cycles (previous whole run, schematic), which set most of its 1.6 ps of phase error. The alternation is a spur at half the reference, and no row saw it.

The two tspc2 cells are clocked straight from ref and fb, and each changes state on every edge, so the charge that its clocked devices draw from the clock node and kick back into it differs on alternate cycles. ref and fb are driven by the reference buffer and by the output buffer of the divide-by-16, which are weak enough for this to move their edges. A run of the detector and pump fed as in the core (ref through ducq4_refbuf from an off-chip source, fb from ducq4_div16 on a 2 GHz clock) with the previous tspc2 gave fb periods alternating by 3.95 ps and ref periods by 1.52 ps (run x3_old_10p_7224 in build/pfdcp, schematic). With 200 Ohm pulse sources in place of the two buffers the alternation fell below 0.001 ps, so a bench with stiff sources cannot see it.

Each tspc2 now takes its clock through an inverter pair of its own, whose first stage is a minimum inverter that toggles identically every cycle. The same run then gives no alternation to within 0.0001 ps (run x3_new_10p_7224), and bench loop at tt gives 0.005 ps between even and odd cycles with 0.13 ps of phase error (run loop_tt in build/pfdcp). Bench pfdcp now feeds ref and fb as in the core and prints the half-reference spur as half_spur_dbc, which was -69.0 dBc at tt with the previous tspc2 and is -145.0 dBc with the input pair (runs before3_tspc2_tt and fin3_tt).
