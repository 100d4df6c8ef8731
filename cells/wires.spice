* ==============================================================================
* wires.spice    estimated wire loads of the macro
* ==============================================================================
* Ideal capacitors stand for the wires of blocks that are not drawn. The
* column slice is drawn (4.16 um pitch, cells 2.075 um high), and its
* extracted wiring sets the figures below.

* ------------------------------------------------------------------------------
* Nets outside the drawn slice
* ------------------------------------------------------------------------------
* a row across 16 slices, 1.24 fF of poly and strap in each
.subckt wire_row wl vss
Cwl wl vss 20f
.ends wire_row

* segment B's wordline, across the replica column alone
.subckt wire_replica_row wl vss
Cwl wl vss 1.2f
.ends wire_replica_row

* replica bitline segment, 8 cells of 2.075 um at 0.09 fF/um
.subckt wire_segment bl vss
Cbl bl vss 1.5f
.ends wire_segment

* wl_gate along the decoder's 16 rows, about 35 um
.subckt wire_span net vss
Cnet net vss 7f
.ends wire_span

* sense output to its pin and buffer, about 50 um
.subckt wire_output net vss
Cnet net vss 10f
.ends wire_output

* ------------------------------------------------------------------------------
* Wiring of the drawn slice
* ------------------------------------------------------------------------------
* Only for decks that simulate the column schematic in place of the slice.
.subckt wire_bitline bl blb vss
Cbl  bl  vss 10.4f
Cblb blb vss 10.4f
.ends wire_bitline

* sae in 16 slices, 21.6 fF each
.subckt wire_slices_sae net vss
Cnet net vss 345f
.ends wire_slices_sae

* pre_b or wr_en across 16 slices, 1.4 fF each
.subckt wire_slices_control net vss
Cnet net vss 22f
.ends wire_slices_control
