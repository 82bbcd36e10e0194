# Layout target picks up the block benches' list

The first `make layout` with the oscillator added ran Magic on layout/refbuf.tcl, which does not exist, and stopped with "no refbuf.mag".

The new list of drawn blocks was named BLOCKS, which the Makefile already uses further down for the block benches (refbuf, div16, div2 and so on). Make expands every variable when it is used, so the later assignment replaced the drawn blocks in the layout recipe.

The list is now named DRAWN. `make layout` builds the leaves, the bank and bias subcells, ducq4_quad and ducq4_vco, and writes both simulation netlists under build/layout.
