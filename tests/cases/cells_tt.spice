* ==============================================================================
* cells_tt.spice        every cell of the core, schematic
* ==============================================================================

.include "../../cells/ducq4_bias.spice"
.include "../../cells/ducq4_coil.spice"
.include "../../cells/ducq4_cp.spice"
.include "../../cells/ducq4_div16.spice"
.include "../../cells/ducq4_div2.spice"
.include "../../cells/ducq4_fbbuf.spice"
.include "../../cells/ducq4_hold.spice"
.include "../../cells/ducq4_lf.spice"
.include "../../cells/ducq4_pfd.spice"
.include "../../cells/ducq4_phbuf.spice"
.include "../../cells/ducq4_refbuf.spice"
.include "../../cells/ducq4_tspc2.spice"
.include "../../cells/ducq4_vco.spice"
