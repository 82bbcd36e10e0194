# Divider layout loses 1.7 degrees of quadrature to output coupling

The first drawing of the divider leaf passed drc and lvs, but its extraction in the div2 bench gave a quadrature error of 1.72 degrees at tt against 0.14 on the schematic, with Q arriving 1.07 degrees early (phases 88.93, 180.65 and 269.38 degrees). The slow and fast corners gave 1.54 and 1.73 degrees.

The four output buses ran the full width in one order (ip, qp, in, qn from the bottom), so each output coupled to its two neighbours only. The coupling that one latch's switching outputs put on the other latch's outputs, C(ip,qp) + C(in,qn) - C(ip,qn) - C(in,qp), came to 1.95 fF. The divider loop holds one inversion, so this term pushes the slave forward and holds the master back by the same charge. Both clock gate bars also ran unbroken across the two latches, which put ckp next to the data gate bars of both latches (qp and in, 0.7 fF each) and ckn next to neither. Setting the cross coupling to its mean in the extracted netlist removed 1.0 degree of the error, and removing the clock coupling to the outputs removed most of the rest.

The bus order now turns by one track at the centre (qp, in, qn, ip on the east half), so the slave half is the image of the master half with every net renamed along the loop, and the cross coupling falls to -0.21 fF. The clock bars cross at the centre, so ckp runs above the master's clock row and below the slave's, and each clock couples to one data bar of one latch. The extracted leaf now gives 0.21 degrees at tt, 0.22 at slow and 0.21 at fast, against 0.14, 0.22 and 0.09 on the schematic.
