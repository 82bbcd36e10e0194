# Bias pump reference slews for 450 ns after power-up when cold

Bench bias at ss, -40 C and 1.71 V with res and cap high (crossing slow_cold) settled 587.5 ns after the start of its 100 ns supply ramp, against the 500 ns taken as its bound. Every output but icp was within 1% of its final value by 302 ns. The pump reference current stayed near zero until about 450 ns and reached 25.3 uA at 600 ns.

The compensation cap of the reference amplifier runs from amp_out to vdd, so amp_out follows the supply up and the two pfets that it drives (xmref, xmicp) start off. The amplifier then slews amp_out down with its whole tail current, 2.7 uA at this crossing against 5.2 uA at tt, from 1.69 V to the 0.33 V that these pfets need at ss and -40 C. That took about 450 ns at 2.9 mV/ns. The start-up of the beta multiplier had no part in it, because the other references were within 1% 2 ns after the ramp.

A second start-up branch now pulls amp_out down while ref_top is low. Its kick node is pulled up by a long pfet and pulled down by an nfet on ref_top, and it drives a w=0.42, l=4 nfet from amp_out to vss. A w=1, l=0.5 pull-down doubled icp for 30 ns, and the trap integration then rang on icp by 1.1% from step to step, which bench bias read as unsettled until 447 ns. The long device keeps the overshoot to 15% at every corner. Once ref_top rises the kick node sits at 10 to 15 mV, and the references at tt, slow and fast moved by 0.04% at most. Bench bias now gives 302 ns at slow_cold, where vvar's own RC sets the figure and icp settles in 212 ns. The case is a row of the crossing runs (ducq4 crossings, section 2).
