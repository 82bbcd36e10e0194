# Oscillator script rewrites the subcells' devices off size

After the oscillator was built, its extraction no longer matched the schematic. The pex check of signoff/ducq4_vco.toml reported the bias section's bypass gates at w=0.99, l=0.14 (nfet_01v8_lvt) and l=0.34 (pfet_01v8_lvt), ngspice found no model for the 0.34 um pfet, and Magic's full DRC gave 83 errors in the bias cell and 88 in the bank, although each cell built alone in its own folder was clean.

The core script ended with `writeall force`, which wrote every cell in memory, the subcells' generated devices included. Read from disk into this session and written again, those device cells lost their half-lambda geometry. Their files came out without `magscale 1 2`, with every coordinate halved and rounded, so 0.075 um gate edges moved to 0.07 um.

The script now writes only ducq4_vco and the device cells that it generates itself, as ducq4_quad.tcl saves only its own cell. After `make layout` the bias and bank cells keep their sizes, and the lvs and pex checks of signoff/ducq4_vco.toml pass.
