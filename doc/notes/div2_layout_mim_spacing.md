# Divider layout fails MIM spacing between its caps

The first drawing of the divider leaf placed the 6 um clock coupling caps 0.48 um from the 10 um common-mode decap and put the decap's top-plate via stack 0.65 um below its bottom plate. Magic reported capm.11 (a MIM cap within 1.34 um of unrelated metal3) along the decap's west edge, and the kit's KLayout deck reported capm.2b_a (bottom-plate metal3 within 1.2 um of other metal3) at the via stack.

The spacing from a cap's capm to any metal3 that does not enclose it is 1.34 um, measured from the capm edge and not from the cap's own metal3, which stands 0.2 um outside it. The clock caps' bottom-plate tabs, which carry ckp and ckn down to metal2, count as unrelated metal3 too.

The clock caps and their tabs moved 0.75 um outward, which leaves 1.36 um from the decap's capm, and the decap's via stack moved into the vss rail area, 1.4 um below the bottom plate, reaching the vcm node through metal2. The drc check of the leaf now passes.
