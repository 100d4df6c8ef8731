Sense amplifier input offset of the column, bitlines floating
* ==============================================================================
* offset.sp    sense amplifier offset search on the column
* ==============================================================================

.include $ROOT/cells/wires.spice
.include $ROOT/benches/offset_fixture.spice

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------
* checkerboard in the cells, latch at prev ahead of its first decision
* The names are those of the extracted slice, which every run simulates.
.ic v(xcol.x0_q)=0       v(xcol.x1_q)={vdd}   v(xcol.x2_q)=0       v(xcol.x3_q)={vdd}
.ic v(xcol.x4_q)=0       v(xcol.x5_q)={vdd}   v(xcol.x6_q)=0       v(xcol.x7_q)={vdd}
.ic v(xcol.x8_q)=0       v(xcol.x9_q)={vdd}   v(xcol.x10_q)=0      v(xcol.x11_q)={vdd}
.ic v(xcol.x12_q)=0      v(xcol.x13_q)={vdd}  v(xcol.x14_q)=0      v(xcol.x15_q)={vdd}
.ic v(xcol.x0_qb)={vdd}  v(xcol.x1_qb)=0      v(xcol.x2_qb)={vdd}  v(xcol.x3_qb)=0
.ic v(xcol.x4_qb)={vdd}  v(xcol.x5_qb)=0      v(xcol.x6_qb)={vdd}  v(xcol.x7_qb)=0
.ic v(xcol.x8_qb)={vdd}  v(xcol.x9_qb)=0      v(xcol.x10_qb)={vdd} v(xcol.x11_qb)=0
.ic v(xcol.x12_qb)={vdd} v(xcol.x13_qb)=0     v(xcol.x14_qb)={vdd} v(xcol.x15_qb)=0
.ic v(xcol.xsense_q)={prev * vdd} v(xcol.xsense_qb)={vdd - prev * vdd}

* ------------------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------------------
.include $ROOT/benches/offset_search.spice

.end
