# Unequal input edges leave the loop about 10 ps early

After the pump's up and down switches were matched, bench loop at tt still settled with the divided clock 10.09 ps ahead of the reference (run loop_tt in build/pfdcp, schematic). Bench pfdcp with ref and fb from 200 Ohm pulse sources of equal edges had given an offset of only -1.32 ps at tt (run fin_tt).

In the core, ref comes from the reference buffer with 10 to 90% edges of about 48 ps and fb from the output buffer of the divide-by-16 with about 93 ps (run x3_new_10p_7224). The detector's input inverters switch later on the slower edge, so with ref and fb crossing mid-rail together, fbn fell 8.9 ps after refn, and the loop moves fb early by that much. The pump adds about 1 ps.

No change was made here, because the cause lies in the divide-by-16. A copy of ducq4_div16 with its output buffer doubled (p 3.36, n 1.68) gave fb edges of 63 ps and an estimated offset of -4.5 ps against -12.5 ps in the same run (runs x3_new_10p_7224x and x3_new_10p_7224). Bench pfdcp now feeds ref and fb through the two buffers as in the core, so its static_offset_ps includes this offset.
