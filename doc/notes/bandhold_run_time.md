# Bench bandhold over its CPU budget

Bench bandhold on commit cae8fcf (schematic with the extracted divider group) took 2,194 CPU s at tt, 1,488 at slow
and 2,009 at fast, against 8 minutes a corner, for band_hold_mhz of 65.336, 62.999 and 19.154. It swept every band
that any condition could choose at five points at all nine conditions, about 330 oscillator transients a corner.

Half of each transient's CPU time went to its operating point. The tank is held apart by its .ic, so Newton from
nothing failed and ngspice fell back to gmin stepping, and at -40 C to source stepping. Most of the sweep was also
spent on bands and conditions whose margin lies tens of MHz above the least one.

Each sweep deck now carries its condition's operating point as .nodeset, with the bank's switch nodes set for the one
band that the deck sweeps, and each operating point starts from the nearest one already solved, scaled to its supply.
The 1.80 V conditions are taken from 1.71 and 1.89 V with the bend of one band swept at all three, only the ends of
each corner condition's band range are swept at vmid, and a band is swept at a condition only when its margin,
predicted from the bands swept there, comes within 10 MHz of the least swept margin (5 MHz between two swept bands).
Bench bandhold on commit f516f45 (`signoff sim`, same cells) gives 65.208, 62.999 and 19.155 MHz at tt, slow and fast
from 99, 101 and 111 transients, in 502, 562 and 572 CPU s with every core busy, and 473 and 529 CPU s at tt and slow
with about half of them busy. That is a quarter of the time before, but still up to a fifth over the budget.
