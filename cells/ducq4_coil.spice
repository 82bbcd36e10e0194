* ==============================================================================
* ducq4_coil.spice        off-kit tank coil, pi model
* ==============================================================================

* The coil is off-kit, so this is the one cell built of ideal L, R and C.
* 1.5 nH differential with a series loss for a Q of 10 at 4 GHz. The halves
* are uncoupled, which models the differential mode only.

.subckt ducq4_coil lp ln ct

* series branch
lhalfp  lp    midp  0.75n
rhalfp  midp  ct    1.885
lhalfn  ln    midn  0.75n
rhalfn  midn  ct    1.885

* winding to substrate
cshuntp lp    ct    25f
cshuntn ln    ct    25f

.ends
