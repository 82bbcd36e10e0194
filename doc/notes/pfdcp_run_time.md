# Bench pfdcp over its CPU budget

Bench pfdcp took 269, 263 and 333 CPU s at tt, slow and fast in the whole run on commit cf665bf, against a budget of 4 CPU minutes a corner, and 394 to 548 s a corner under the planted circuit fault. On commit c40f0fd it took 245, 227 and 300 CPU s (runs ducq4.sim.pfdcp at tt and slow and base_pfdcp_fast, schematic with the extracted divider group, about six of the eight cores busy).

Three runs of the detector and pump took three quarters of it: two runs of four integrated cycles for the secant and a spur run of twelve. Every run waited 13.5 ns before the reference started, which covers the divide-by-16's first edge at its latest, and settled two cycles before a short run's four. The oscillator runs carried both divide-by-16s behind the feed buffers, whose 2 GHz edges cost half of each run. Under the fault the first secant step of 20 ps left the search far from the lock point 0.45 ns out, and each further step took a run of 70 ns.

The first run now holds the detector in reset and stops at 18.5 ns, and every later run starts its reference half a period before fb's second edge at the earliest. Short runs settle one cycle and integrate two, which moves their zero by under 0.1 ps against the spur run's. The first step takes a slope of 400 uA, at least 5 ps, and the spur run still follows a secant of two short runs, because the ripple at the reference moves by about 10 uV a picosecond of offset. The oscillator runs take 5.7 fF for each divide-by-16, as bench noise does (doc/notes/noise_run_time.md). Bench pfdcp now takes 182, 149 and 204 CPU s at tt, slow and fast (runs v3_pfdcp_tt, v4_pfdcp_slow and v4_pfdcp_fast) with spur_dbc of -71.72, -69.76 and -71.87 dBc against -71.74, -69.77 and -72.86 before. At fast the search now places the spur run within 0.05 ps of the zero, where it was 0.54 ps off before, which gives a static offset of -3.15 ps against -2.88 ps and a ripple 12% higher.

With the planted circuit fault applied to a copy, bench pfdcp at tt takes 281 CPU s (run fault_pfdcp_tt): three short runs reach the lock point 0.47 ns out, and two spur runs confirm it. It prints a spur of -29.17 dBc, so row spur still fails.
