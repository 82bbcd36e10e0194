# Timer crashed in the flow's own timing

The first timing script of the flow stopped with signal 11 three ways in openroad 26Q2 on the routed database (build/flow): in sta::max_fanout_violation_count, in report_check_types -max_fanout while no fanout limit was set, and in report_checks after the SPEF had been read a second time to pick up the SDC's port loads.

The first two crash in sta::CheckFanouts::check. The kit's Liberty sets no fanout limit, and with a limit from the SDC report_check_types runs while sta::max_fanout_violation_count still crashes. The crash after the second read_spef was not traced.

The SDC now sets a fanout limit of 20, which the flow repairs to, and fanout violations are counted from report_check_types alone. The SPEF is read once, ahead of the SDC. The path to reg_rdata[1] was then timed with the SDC before and after the SPEF, and both gave 0.0108 pF at the output buffer and 3.2083 ns of slack, so the 10 fF port load is counted.
