# Steering pairs left the pump source nodes floating

Bench cp at the typical corner put 7.5 fC a cycle into the filter with no phase error between ref and fb (q_zero_fc), which is a static phase offset of about 34 ps at 220 uA. The detector then drove every output with a balanced inverter, and the nfet switches were 10 um wide.

The source node of the pfet current source sits about 1.1 V above ground, so a pfet switch conducts only while its gate is well below mid-rail, and the nfet sink node at about 0.8 V needs a gate well above mid-rail. Balanced drivers cross both pairs at mid-rail, where both switches of a pair are off for a few tens of picoseconds. The source node charges while it floats and empties into cpout when the switch opens, which adds charge on the up side. The lighter gate load of the 10 um nfet switches also made dn switch about 15 ps ahead of upb.

The up drivers now pull down hard and pull up weakly, and the down drivers the reverse, so upb and up cross low and dn and dnb cross high. The nfet switches were widened to 20 um to match the gate loads. Bench cp now gives q_zero_fc of 2.3 fC at typical, 3.9 fC at slow and 0.08 fC at fast, with pfd_reset_ps of 193, 222 and 161.
