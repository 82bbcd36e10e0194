# Merged group netlist moves junction area between mirror nets

After the divider leaf was redrawn, quadrature_drawn in the quad bench rose from 0.19 to 0.39 degree at tt, 0.56 at slow and 0.69 at slow_cold, against about 0.05 on the schematic. The merged netlist gave mirror partners unequal junctions. The master tail node tm held 41.76 um2 and ts 34.80, sm held 11.60 and ss 13.92, and in held 5.34 against 5.97 on qn. The unmerged flat extraction gives every pair the same sums (37.12 um2 on tm and ts, 12.18 on sm and ss, 11.02 on hm and hs, 5.97 on in and qn, 5.34 on ip and qp), so the layout and Magic's split of shared diffusion are symmetric.

The area is moved by `ext2spice merge conservative`. When fingers are merged, Magic keeps the areas and perimeters of one finger and scales them by m, and the other fingers' values are discarded. An end finger owns its whole outer diffusion while an inner finger owns half of each shared strip, so a net's junction depends on which finger is kept, which is set by the order of extraction and not by the drawing. Dropping dummies removes area from vss and vdd only.

The extraction script now also writes the unmerged netlist (ducq4_quad_fingers.spice) from the same extraction. It sums the fingers' areas and perimeters on each net of every parallel group, and gives the merged device those sums divided by m. It stops if a merged device's m differs from its finger count. Every net of the group now keeps the junction that Magic extracts for it, and all 56 nets agree with the unmerged netlist. quadrature_drawn is now 0.11 degree at tt, 0.39 at slow, 0.44 at slow_cold and 0.31 at fast, where it was 0.20 before. The old value at fast came from errors that happened to cancel. The remaining error does not come from junction areas.
