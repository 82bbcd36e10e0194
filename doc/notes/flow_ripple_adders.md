# Logic flow missed setup at slow through ripple adders

The first run of flow/flow.py left clk_logic with 0.18 ns of setup slack at the slow corner (ss_100C_1v60, 5% derate, extracted layout, run in build/flow), and the flow's own repair reported that it could not remove every setup violation, both after floorplan (starting from -3.1 ns) and after global routing. The worst path ran from u_seq.mark through the window count (edges - mark) and the band search's comparisons to u_search.band.

Yosys mapped each adder to the kit's fa and ha cells through the platform's adder map, which gives a ripple carry of about 0.76 ns a bit at slow. ABC was given a flat 10 ns target against the typical library, so it did not restructure the path. Left unset, that target would have been the SDC's first period in ns read as picoseconds.

config.mk now leaves the adder map empty, so ABC builds the adders from gates, and gives ABC a 6 ns target. After floorplan no path needs repair. The final run (`signoff sim` of bench flow, build/flow/signoff, extracted layout) gives 2.58 ns on clk_logic and 0.97 ns at worst over every group at slow, for 13,041 um² of cells against 13,034 um² before.
