Bitcell read current against wordline and bitline voltage
* ==============================================================================
* cell_current.sp    bitcell read current table, nominal
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Cell in read, q storing 0 on the bl side
* ------------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vwl  wl  0 0
Vbl  bl  0 {vdd}
Vblb blb 0 {vdd}
Xdut wl bl blb vdd 0 bitcell

* The sweep starts with the wordline low, where the stored state is the
* only solution near the nodeset, and every later point starts from the last.
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vbl @BL_START@ @BL_STOP@ @BL_STEP@ vwl @WL_START@ @WL_STOP@ @WL_STEP@
let wl_v = v(wl)
let bl_v = v(bl)
let current = -i(vbl)
let q = v(xdut.q)
let qb = v(xdut.qb)
wrdata cell_current.data wl_v bl_v current q qb
quit 0
.endc

.end
