# Hold settling at slow_cold over the wait's margin with R1 at 5.9 kOhm

Bench hold at slow_cold (ss, 1.71 V, -40 C, passives high) brought cpout within 4 mV of vmid 2677 ns after hold was asserted with cpout at vdd, in the crossings run on commit ba3aa8e (`make crossings`). The sequencer waits 220 clk_logic cycles, 3434 ns at the fastest reference, which is 1.28 times that settling against the 1.3 that the plan asks. The previous crossings run, with R1 at 5.4 kOhm (the working tree after commit 975c9ad), gave 2607 ns.

R1 rose to 6.5 and then 5.9 kOhm (commits 791b03d and 924e5f6) for the drawn oscillator's lower gain, which slows cpout's settling through the filter, and the wait was not recomputed, as the plan asks whenever the filter changes.

Not yet fixed. A wait of 223 cycles restores the 30% margin, and lock_time and the logic bench would be rerun with it. signoff/pending lists the case.
