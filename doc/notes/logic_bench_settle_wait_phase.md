# Logic bench failing after the 220-cycle settle wait

With the settle wait raised from 160 to 220 clk_logic cycles (commit b694e19), bench logic at tt failed four checks. cal_fail_below_1111 locked at 25.58 us against its 25 us deadline, and reset_in_search still found band 1000 in its first trial 5 us after reset. With those two waits moved, recalibrate_locked chose 1011 after a first choice of 1010, and override_set_in_lock never locked on the override band 1010 within four windows of closing (behavioural loop, run build/signoff/ducq4.sim.logic).

The lock failures come from the bench's loop model, which pulls the frequency with a 300 ns time constant and keeps no phase. Band 1111 at 110.9375 MHz and override band 1010 at 125 MHz close 118 and 106 MHz from the target, which costs 1.30 and 1.15 counts in the first window. That window then reads one or two counts low by where the clk_fbh edges fall, and at two, lol rises and lock waits four more windows. At fast and 125 MHz, bands 1010 and 1011 read 257.9 and 255.1 counts, both within half a step plus one count of 256, so either can win. The clocks ran on from case to case, and the longer wait moved the phase of every later case. The fixed waits of reset_in_search, the 4 us bounds on the first count window and the stop of reference_stopped_search were tied to the old wait, and that stop had been falling in the settle wait instead of the first count window.

The RTL is unchanged. The bench counts those waits in the device's own cycles, takes the first lock from the band table (two windows, or one and four more after a lol where the first window loses a count or more), checks the search's rule on both recalibration choices, and restarts every clock at a fixed phase in each case. Bench logic passes with failures 0 and unknown_outputs 0 (commit e9f4db2, run build/signoff/ducq4.sim.logic). tests/test_logic.py runs it again with fb 3.3 ns behind the reference, where 1010 wins the first recalibration search and cal_fail_below_1111 and override_set_in_lock lock after a lol, at 25.57 us from reset and 13.74 us after the band change.
