* ==============================================================================
* wires.spice    estimated wire loads of the macro
* ==============================================================================
* Ideal capacitors stand for wires until the slice is drawn and extracted.
* Metal 1 and 2 at about 0.2 fF/um with the neighbours of a dense array.

* bitline pair, 16 cells of 2.6 um and the column periphery, about 60 um
.subckt wire_bitline bl blb vss
Cbl  bl  vss 12f
Cblb blb vss 12f
.ends wire_bitline

* wordline across 16 columns of 1.9 um, about 32 um of poly strap and metal
.subckt wire_wordline wl vss
Cwl wl vss 7f
.ends wire_wordline

* replica bitline segment, 8 cells of 2.6 um
.subckt wire_segment bl vss
Cbl bl vss 5f
.ends wire_segment

* control net spanning the 16 columns, about 35 um
.subckt wire_span net vss
Cnet net vss 7f
.ends wire_span

* sense output to its pin and buffer, about 50 um
.subckt wire_output net vss
Cnet net vss 10f
.ends wire_output
