Sense amplifier input offset of the column
* ==============================================================================
* offset.sp    sense amplifier offset search on the column
* ==============================================================================

.include $ROOT/cells/wires.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* A first decision on a 100 mV split sets the output latch to prev, then the
* bitlines move to the test split vdiff about the read common mode vcm.
.param vdiff = 0
.param prev  = 0
.param vcm   = {vdd - 0.05}
.param vset  = {(2 * prev - 1) * 0.1}

* ------------------------------------------------------------------------------
* Supplies and static inputs
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vwl   wloff 0 0
Vpre  pre_b 0 {vdd}
Vwr   wr_en 0 0
Vdin  din   0 0

* ------------------------------------------------------------------------------
* Bitlines through 1 kOhm
* ------------------------------------------------------------------------------
* The bitline wiring is the drawn slice's own.
Vbl   blsrc  0 pwl(0 {vdd} 0.3n {vdd} 0.4n {vcm + vset / 2}
+                 2.6n {vcm + vset / 2} 2.7n {vdd} 3.0n {vdd} 3.1n {vcm + vdiff / 2})
Vblb  blbsrc 0 pwl(0 {vdd} 0.3n {vdd} 0.4n {vcm - vset / 2}
+                 2.6n {vcm - vset / 2} 2.7n {vdd} 3.0n {vdd} 3.1n {vcm - vdiff / 2})
Rbl   blsrc  bl  1k
Rblb  blbsrc blb 1k

* ------------------------------------------------------------------------------
* Sense enable through a kit buffer
* ------------------------------------------------------------------------------
Vsae  saein 0 pwl(0 0 1.4n 0 1.5n {vdd} 2.4n {vdd} 2.5n 0 4.6n 0 4.7n {vdd})
Xsaeb saein 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Xsaew sae 0 wire_span

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
Xcol  wloff wloff wloff wloff wloff wloff wloff wloff
+     wloff wloff wloff wloff wloff wloff wloff wloff
+     pre_b wr_en din sae dout bl blb vdd 0 column

* output load
Xdbuf dout 0 0 vdd vdd dbuf sky130_fd_sc_hd__buf_1
Xdw   dout 0 wire_output

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------
* checkerboard in the cells, latch at prev ahead of its first decision
.ic v(xcol.x0.q)=0      v(xcol.x1.q)={vdd}  v(xcol.x2.q)=0      v(xcol.x3.q)={vdd}
.ic v(xcol.x4.q)=0      v(xcol.x5.q)={vdd}  v(xcol.x6.q)=0      v(xcol.x7.q)={vdd}
.ic v(xcol.x8.q)=0      v(xcol.x9.q)={vdd}  v(xcol.x10.q)=0     v(xcol.x11.q)={vdd}
.ic v(xcol.x12.q)=0     v(xcol.x13.q)={vdd} v(xcol.x14.q)=0     v(xcol.x15.q)={vdd}
.ic v(xcol.x0.qb)={vdd} v(xcol.x1.qb)=0     v(xcol.x2.qb)={vdd} v(xcol.x3.qb)=0
.ic v(xcol.x4.qb)={vdd} v(xcol.x5.qb)=0     v(xcol.x6.qb)={vdd} v(xcol.x7.qb)=0
.ic v(xcol.x8.qb)={vdd} v(xcol.x9.qb)=0     v(xcol.x10.qb)={vdd} v(xcol.x11.qb)=0
.ic v(xcol.x12.qb)={vdd} v(xcol.x13.qb)=0   v(xcol.x14.qb)={vdd} v(xcol.x15.qb)=0
.ic v(xcol.xsense.q)={prev * vdd} v(xcol.xsense.qb)={vdd - prev * vdd}

* dout is read at the end, 3.3 ns after sense enable
.tran 5p 8n 0 20p

* ------------------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------------------
.include $ROOT/benches/offset_search.spice

.end
