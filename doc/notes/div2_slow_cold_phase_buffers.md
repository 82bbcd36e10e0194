# Phase buffers do not toggle at slow_cold on the bias's 34 uA

After the divider was re-centred on its extraction (div2_extracted_rate), the group bench of the crossing runs still gave no figures at ss, -40 C and 1.71 V with res and cap high (crossing slow_cold). The post found no rising edge on clk_i. A copy of the run deck with the latch outputs written showed the tank at 4.01 GHz and both latches dividing correctly at 2.005 GHz, while clk_i stayed between 0 and 0.30 V and clk_ib stayed near the supply.

The bias gives vbn_div and vbn_buf 34 uA at this crossing against about 50 uA at the three sign-off corners (bench bias), so each phase buffer's input stage runs on about 270 uA instead of 400 uA. On the schematic its output ap then swings 0.47 V against 0.78 V with a 50 uA reference, and with the extracted wires the slicers no longer toggle at 2 GHz. From a clean clock of 0.5 V peak differential the extracted group divides at slow_cold with 34 uA on the divider and 50 uA on the buffers (0.64 degrees, duty 49.0 to 49.1%), and fails in the same way with 34 uA on both.

Not mended here. Phase buffer tails of 10 x 50 uA (netlist edit of the extraction) make the buffers toggle at slow_cold, but they lower the duty cycle by 0.6 to 0.9% at every corner, and an 8.5 um output nfet to re-centre it still leaves one fast sample at 47.78%, below the 47.98% of the group as drawn. The buffers need a bias current that does not fall at the cold corner, or an input stage with the same swing on 270 uA and a re-centred duty cycle. The group bench at slow_cold in the crossing runs shows the fault, and it stays open until that bench divides there.
