# Lock returning between slips of a railed loop

Bench logic, case railed_short, holds the loop in band 1100 at tt with a 124 MHz reference, 10 MHz beyond the band's top, so it slips about 0.65 count a window. After the first lol, lock rose again 4 times in 30 us, for up to 4.13 us each time, before lol returned (run build/logic/final, behavioural loop).

After lol the running total restarts at the next window boundary, and lock needs only two windows within one count. From a restart the total is floor(n s) or ceil(n s) counts out after n windows at a slip of s counts a window, so at 0.65 count it still lies within one count after two windows in most clock phases. The rule therefore lets lock come back for every slip slower than one count a window.

The fix keeps two windows for the first lock after the loop closes, so the lock time from reset does not move, and asks for four good windows when lock requalifies after a lol or a clk_logic pause. Four windows at half a count a window already add up to two counts, so any steady slip of 7.8 MHz or more at the oscillator keeps lol high. With the change in rtl/ducq4_lockdet.sv and RELOCK set to 4 in the bench, case railed_short shows no lock after the first lol, the reference stop relocks 10.24 us after the restart instead of 6.14 us, and every other case still passes (run build/logic/relock). Slower slips can still let lock return between lols. Below a quarter count a window (3.9 MHz) four windows always requalify, and any fixed number of windows leaves some slip that it cannot tell from lock.
