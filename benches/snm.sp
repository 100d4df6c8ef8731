Read static noise margin of the bitcell
* ==============================================================================
* snm.sp    read static noise margin butterfly
* ==============================================================================

* ------------------------------------------------------------------------------
* Cell in read condition
* ------------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vwl  wl  0 {vdd}
Vbl  bl  0 {vdd}
Vblb blb 0 {vdd}
Xdut wl bl blb vdd 0 bitcell

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------
* One storage node at a time is forced through 1 ohm while the other source
* stands off behind 1 Tohm, so a single instance gives both half-cell curves
* with one mismatch draw.
Vsweep sweep 0 0
Eq     forceq  0 sweep 0 {vdd}
Eqb    forceqb 0 sweep 0 {vdd}
Rq     forceq  xdut.q  1
Rqb    forceqb xdut.qb 1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* q forced, qb follows
dc Vsweep 0 1 0.001
wrdata butterfly_q.data v(xdut.q) v(xdut.qb)

* qb forced, q follows
alter Rq  = 1e12
alter Rqb = 1
dc Vsweep 0 1 0.001
wrdata butterfly_qb.data v(xdut.qb) v(xdut.q)
.endc

.end
