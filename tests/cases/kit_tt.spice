* ==============================================================================
* kit_tt.spice        kit models at the typical corner
* ==============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
