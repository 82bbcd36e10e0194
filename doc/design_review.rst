============================
ducq4 design review
============================

The plan was reviewed before design work by reading it against the specification and working concrete
cases by hand. A second reading of the plan added three cases. The table below keeps each fault with
its failing case, its severity, the fix taken into the plan and the test or run that covers it. Where
the part that carries the fix is not built yet, the entry says so and the case stands in
signoff/pending.

Findings of the first review
============================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A pfet_01v8 varactor with its gate on the tank and its well on vctrl passes from depletion into
       inversion inside 0.4 to 1.3 V, so the gain changes sign near vmid and the loop runs to a rail.
     - serious
     - Varactor gates coupled from the tank through cap_mim_m3_1 and biased at vvar through
       res_high_po, wells on vctrl. The sign of the gain sets the pump's polarity.
     - osc bench, row band_monotonic at every corner
   * - 2
     - A constant-gm pump current makes Icp R1 go as 1/(mu R), so the loop gain moves by about 2.3
       between slow and fast and both loop rows fail.
     - serious
     - Icp = vmid / Rref, with Rref the same res_high_po as R1, so Icp R1 follows vdd alone.
     - pump current and R1 of the same res_high_po (bench bias, bench cp); model bench at three
       reference frequencies (not built yet)
   * - 3
     - The oscillator hangs a capacitance on vctrl as large as C2, so a third pole sized against C3
       alone falls to about 10 MHz and the phase margin to about 46 degrees.
     - serious
     - The oscillator's load on vctrl is measured and counted in the third pole and in C1/C2.
     - filter sized from the measured gain and load; bench loop locks at tt and fast; model bench
       measures the filter from cpout (not built yet)
   * - 4
     - With one count of 31.25 MHz against a 60 MHz band step, rounding picks a band 45 to 63 MHz
       off in up to 28% of power-ups, and cal_fail fires on good searches.
     - serious
     - Both edges of clk_fbh counted, trial counts reused, cal_fail only past half a step plus a
       count, and a reach of 70 MHz each way at every corner.
     - osc bench, row band_reach; logic bench cases (not built yet)
   * - 5
     - A lock detector that judges single windows with a dead band keeps lock high on a loop railed
       10 MHz short that slips a cycle every 3 us.
     - serious
     - Lock and lol judged on the running total of count errors since closing.
     - logic bench case of a railed loop (not built yet)
   * - 6
     - The lock budget counted five windows where the sequence needs six, so the flag rose at 20.4
       to 24.6 us.
     - moderate
     - Four windows with reused counts and two 128-cycle lock windows, about 16 us.
     - model bench, row lock_time (not built yet)
   * - 7
     - A model detector on the unwrapped divided phase keeps the cycles slipped during the open
       search and unwinds them for 6 to 13 us.
     - serious
     - The model detector's phase error is its own state, held while en is low and clamped to one
       cycle either way.
     - model lock runs from offsets of 0 and 0.9 cycle either way (not built yet)
   * - 8
     - When the reference stops, clk_logic stops with it and lock stays high.
     - moderate
     - A watchdog in the clk_fbh domain raises lol and forces lock low.
     - logic bench case that stops the reference (not built yet)
   * - 9
     - A self-clearing recalibrate bit written at 100 MHz is missed by clk_logic in about 36% of
       writes.
     - moderate
     - The write toggles a flag that crosses through two flops and an edge detector.
     - logic bench writes at both reference ends (not built yet)
   * - 10
     - The CI run and the loop bench's transistor settling run exceed the run limit.
     - serious
     - The loop bench fits only what it needs, its CPU time is measured first, and a corner whose
       full run passes 20 minutes uses the split run.
     - loop bench prints its CPU time; README records each bench's time and CI's wall time

Cases of the second reading
===========================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - When every trial bit is rejected, the search ends on band 0000 without ever counting it, so the
       choice and cal_fail use a stale count. At slow with a 128.125 MHz reference and a 4.10 GHz
       target, band 0001 then wins 80 MHz from target where 0000 was 20 MHz away.
     - serious
     - When all four bits are rejected, 0000 is counted in a fifth window before the choice and
       cal_fail. The lock flag then rises at about 18.2 us.
     - logic bench case ending at 0000 (not built yet); the loop bench's own choice of band follows
       the rule, tested in tests/test_loop.py
   * - 12
     - After a reference pause or slipped cycles, the running total kept since closing stays far from
       zero, so lock never returns and lol never clears once the loop has relocked.
     - serious
     - After lol rises the total restarts at each window boundary until a window is within one count,
       lock is requalified over abutting windows, and lol clears when lock rises.
     - logic bench case that pauses the reference for 1 us (not built yet)
   * - 13
     - A band chosen at one temperature and supply drifts when they change. The residual of 46 MHz,
       about 20 MHz for temperature and about 14 MHz for the supply through vvar need about 80 MHz
       of reach, more than the 70 MHz held, and no bench measures the drift.
     - serious
     - The oscillator bench measures each band's shift over -40 to 125 C and 1.71 to 1.89 V at fixed
       process, and reach must exceed 46 MHz plus that shift.
     - bench drift measures up to 84.8 MHz at tt (schematic) against about 64 to 84 MHz of margin
       over 46 MHz; still open, listed as band_drift in signoff/pending
