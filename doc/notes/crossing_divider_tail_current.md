# Divider stops dividing on the bias's 80 uA at ss, 125 C and low res

The group bench of the crossing runs gave no figures at ss, 125 C and 1.71 V with res and cap low (crossing slow_passives_low). The tank ran at 4.00 GHz and clk_i at 1.19 GHz, in a wrong mode. The bias block gave 80 uA on vbn_div there, against 51 uA at the slow corner.

The constant-gm reference goes as 1/(mu R^2), so low res raises the divider tails by 60% over the slow corner, to about 1.9 mA a latch. With the bias's vbn_div replaced by a fixed reference in a copy of the bench deck, the extracted group at this crossing divided with 34 and 50 uA (quadrature error of 0.51 and 0.66 degrees, duty cycles 49.5 to 49.7%) and fell into the same wrong mode with 80 uA. At ss and 1.71 V the latches therefore accept only a window of tail current, and the reference leaves it at this crossing.

It was not mended in the crossing runs, because the divider and the bias's operating point are outside the start-up path. The divider's reference must stay inside the window that the latches accept over the resistor corners, or the latches must accept 34 to 80 uA. The group bench at slow_passives_low in the crossing runs shows the fault (ducq4 crossings, section 2), and it stays open until that bench divides there.

Mended by re-centring the divider on its extraction (div2_extracted_rate). At slow_passives_low, on the bias's 80 uA, the group now divides with 0.64 degrees and duty cycles of 49.45 to 49.48% (run div/cross_spl).
