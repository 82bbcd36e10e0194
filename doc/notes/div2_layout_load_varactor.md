# Divider layout extracts a varactor at the vdd tap

The first drawing of the divider leaf put the n-tap strip under the vdd rail 0.3 um above the pfet loads. The lvs check found a cap_var_lvt between vdd and vss that the schematic does not have, and drc listed licon, varactor and tap-contact errors along the strip.

The gate contact pads of the load dummies reach 0.4 um above their diffusion, so their poly lay on the n-tap diffusion. Magic reads poly over n-tap in an n-well as a varactor, with the tap as its terminals.

The tap strip and the rail above it moved up, leaving 0.3 um between the pads and the tap. The lvs check now matches every device and the drc check passes.
