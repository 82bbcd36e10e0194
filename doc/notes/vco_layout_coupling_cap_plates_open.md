# Oscillator layout leaves the coupling caps' top plates open

The first drawing of the oscillator core failed LVS. In Magic's extraction each of the six varactor coupling caps (xccpl to xccnh) had its top plate on a net of its own, so the three varactor groups of each side hung off nothing, while the fixed cap and the bank caps sat on lp and ln as drawn.

The metal4 strap that joins each cap's top plate to its tank bus stopped at 18.9 um from the axis. The generator draws the top plate's metal4 only over the MIM contact, which begins 0.4 um inside the plate's edge, so the strap ended about 1 um short of it. The metal3 bottom plate lies under that gap and hid it in the layout view.

The strap now runs to 20.5 um from the axis, 0.6 um over the top plate's metal4, on both sides. Every coupling cap's top plate is then on lp or ln in the extraction (build/layout/ducq4_vco_sim.spice), and the six caps match xccpl to xccnh in the lvs check of signoff/ducq4_vco.toml.
