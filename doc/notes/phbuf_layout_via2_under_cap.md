# Phase buffer layout puts a via2 under its MIM cap

The first drawing of the phase buffer leaf reached each slicer input node (xa, xb) through a via1 and via2 stack on the end of its feedback resistor, which lies under the coupling cap. Magic reported 12 capm.8 errors (MIM cap spacing to via2 under 0.1 um) at the two stacks. The kit's KLayout deck did not flag them.

A via2 may not sit under the capm of a MIM cap nor within 0.1 um of its edge, even when it lands on the cap's own bottom plate. The generated cap leaves only 0.2 um of bottom-plate metal3 outside the capm, which is too little room for a via2 with its enclosure.

The via2 now sits 0.28 um outside the capm edge, just beyond the bottom plate, on a short metal3 tab joined to the plate, and a metal2 strap carries the node back to the resistor end. The drc check of the leaf now passes.

With the 7 um coupling caps the bottom plate reaches past the first inverter's gate column, so the via2 now lands on the plate's own outer margin, 0.79 um outside the capm and beside the plate's via3 column, and the tab is no longer drawn.
