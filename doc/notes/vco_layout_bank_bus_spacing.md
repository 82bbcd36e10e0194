# Oscillator tank buses too close to the bank's own buses

The first placement of the bank under the core gave six met4.2 errors (metal4 spacing under 0.3 um) in Magic's full DRC, at the bank's north edge under the lp and ln buses.

The core's metal4 buses ran down to the bank's outline, 0.1 um from the ends of the bank's own metal4 tank buses, which stop 0.1 um inside it. The two buses carry the same net but are drawn in different cells and do not touch, so the spacing rule applies.

The core's buses now end 1.0 um above the bank. A metal3 stub from each bank pin climbs to a via3 column 0.9 um over the bank's edge, and a metal4 jog from there joins the bus. The DRC of the core outside its subcells is clean.
