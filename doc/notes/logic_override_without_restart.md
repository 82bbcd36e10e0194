# Band override without effect until a recalibration

The logic bench's three override cases, run at tt with a 125 MHz reference on the RTL of commit fd06b3c, failed 42 checks. With CTRL bit 0 set alone in the second count window, the search ran on and closed on band 1000 instead of BAND_OVR (1001). Set alone in lock, or cleared alone in lock, it changed nothing at all: the loop stayed closed on its old band, BAND read that band, STATUS read cal_done as left by the last search, and CTRL bit 0 read the new value.

The sequencer followed the override only through the settle wait and froze it at the wait's end. After that the override was read again only at a restart, and nothing but a recalibrate request, a rising lol with CTRL bit 2 set or a clk_logic pause in the search made one. cal_done came straight from the search and stayed high after it, whatever band was in use.

A change of the override word (bit 0, or BAND_OVR while bit 0 is set) is now a restart of its own, taken once the synchronized word has read the same on two clk_logic edges, the fourth edge after the write. The band source is chosen only at a restart, cal_done and cal_fail are gated by en so that they show only with a searched band in closed loop, and CTRL bit 1 reads 1 until the selected band is in use. Cases override_set_in_search, override_set_in_lock and override_cleared_in_lock of the logic bench (row logic_bench) compare every STATUS and BAND read with the core's band, hold and en, and the bench prints failures = 0 over all 35 cases (`signoff sim signoff/ducq4.toml logic`, run build/signoff/ducq4.sim.logic/spec).
