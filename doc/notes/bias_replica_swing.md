# Replica bias holds the CML swing but not the cold-corner current

vbn_div and vbn_buf now come from two replica servos in ducq4_bias instead of plain mirrors of the constant-gm core. Each replica is one PMOS triode load (gate at vss, l=0.15) over one tail nfet (l=0.5) on the reference it drives. A small amplifier sets the tail gate so that the load's drop equals a tap of a res_high_po string across the supply. The divider replica has a 0.42 um load over a 6.9 um tail (width ratio 0.061, as the div2 latch), and its output sits near 0.2 V with the tail in triode, as in the latch, so its amplifier has a pfet input pair. The buffer replica has a 1 um load over a 10 um tail (ratio 0.1, as the phbuf and fbbuf input stages) and an nfet pair. The taps were placed so that at tt the references give the 50 uA of the former mirrors, and the other outputs of the bias are not changed. Each reference carries a mim cap to vss as the dominant pole of its loop.

## 1 Results

The table gives bench bias on the schematic of ducq4_bias (runs rep2_bias_CORNER, worktree wt_bias on top of commit 75d0127). The currents are into the bench's w=4, l=0.5 stand-in, and the swings are the replicas' load drops, read from the same deck with the replica nodes printed.

| Corner | i_div_ua | i_buf_ua | Divider swing (V) | Buffer swing (V) | settle_ns | power_mw |
|---|---|---|---|---|---|---|
| tt | 49.39 | 49.40 | 1.574 | 0.719 | 271 | 1.259 |
| slow | 39.09 | 41.93 | 1.495 | 0.684 | 311 | 1.008 |
| fast | 65.85 | 54.40 | 1.652 | 0.756 | 226 | 1.580 |
| slow_cold | 29.96 | 33.78 | 1.496 | 0.682 | 447 | 0.923 |
| fast_hot_low | 67.07 | 53.02 | 1.494 | 0.682 | 232 | 1.362 |
| fast_passives_high | 65.85 | 54.44 | 1.652 | 0.757 | 325 | 1.281 |
| slow_passives_low | 39.12 | 41.82 | 1.496 | 0.681 | 250 | 1.294 |

Before the change bench bias gave 49.38 uA at tt, 50.86 uA at slow, 49.19 uA at fast and 33.91 uA at slow_cold on both references, with 1.016 mW at tt (runs bias_base_CORNER). The swings stay within 5.5% of tt, because the taps follow vdd. The servos add 0.243 mW at tt. vbp_vco, vvar, vmid and icp are unchanged at tt to the digits printed.

A 5 uA current step pulled from each replica output moves vbn_div by 6 to 9 mV with under 1% overshoot at tt, slow_cold and fast. vbn_buf moves by 4 to 5 mV with no overshoot at tt, 6% at slow_cold and 8% at fast, which puts the phase margin of that loop near 65 degrees. A mim cap of 32 by 32 um on vbn_buf gave 10 to 14% overshoot, and 45 by 45 um pushed the slow_cold settling to 590 ns.

## 2 Group at the cold crossing

The group bench of the crossing runs still does not divide at slow_cold (run rep_group_slow_cold_final): quad_err_deg reads 360, duty 0 to 100% and feed_misses 10. On nominal devices the same deck divides at tt (0.24 degrees, duty 49.73 to 49.74%) and at slow (0.43 degrees, duty 51.09 to 51.13%), both run outside signoff with its corner header.

The cause is that the load pfets are weakest at ss, -40 C and 1.71 V. A DC sweep of the reference current showed that the phbuf input stage, fully switched, drops 0.68 V at slow_cold on 34 uA, which is already the 0.70 V it drops at tt on 50 uA. A servo that holds the load drop therefore keeps the cold current where the constant-gm core put it, and the divider replica even lowers it to 30 uA. A replica run at a quarter of the stage's current density, where the load is nearer linear, gave 39 uA. The buffers fail at 2 GHz because the output settles too slowly through the weaker load, and a held DC swing does not restore that. The fault stays open. It needs a bias whose current does not fall at the cold corner (the earlier note found 50 uA on the buffers enough), or a stage with a stronger load there.

## 3 Repair

The replica servos were not adopted. The buffers' tails now mirror the pump reference (vmid / Rref, 2.38 times icp) and their input-stage loads are res_high_po like Rref, so the swing follows vmid alone and the loads keep their time constant at the cold corner (doc/notes/quad_mismatch_budget.md). vbn_div stays on the constant-gm core.
