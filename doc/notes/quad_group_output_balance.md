# Drawn group skews the divider outputs through clock and bias coupling

The drawn group failed row quadrature_drawn at tt with 1.08 degrees (0.78 at slow and fast). Probed inside the group at tt, the divider's own outputs already sat at 88.79, 178.72 and 270.03 degrees (Q, Ib and Qb from I), against 89.93, 179.98 and 270.06 on the schematic, and the phase buffers widened this to 91.07, 180.56 and 269.57 degrees.

Averaging the extracted capacitances over the divider's loop rotation (ip to qp to in to qn, with the clocks and latch sources swapped) brought every phase within 0.2 degree, so the cause was coupling that is unequal between the two outputs of one latch. Four terms were found. The top clock bar of each latch faced one data gate bar only (ckp beside qp in the master, ckn beside in in the slave, 0.7 fF each), which alone cost 0.9 degree of Q and 1.8 degrees of Ib. The bias line vbn_buf ran beside the positive output line in each channel (2.2 fF against 0.65 fF on the negative one). The data pairs put in next to their source strap sm, and the hold pair source link hm ran between two in risers, so in coupled 0.5 to 0.6 fF more than ip to both sources. The clock coupling cap plates at the divider's west and east edges coupled 0.2 fF to the nearer output line of each channel (in and qn).

In the divider leaf, a vss line in metal1 now runs between the clock and data rows (the upper rows are lifted by 0.3 um for it), the data rows put ip next to the source strap, and the in and qn risers of the data rows moved away from the hm link. In the group, vbn_buf runs between the two output lines of each channel, and a vss strip in metal3 screens the channel from the cap plates. Row quadrature_drawn now reads 0.10, 0.10 and 0.15 degrees at tt, slow and fast. Inside the group the divider outputs read 89.86, 179.57 and 269.85 degrees at tt (duty 49.88 %), 89.99, 179.73 and 269.86 at slow, and 89.94, 179.66 and 269.86 at fast.
