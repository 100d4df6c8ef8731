Bitcell write time with its bitline held low
* ==============================================================================
* write.sp    wordline rise to cell flip, nominal
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* bl is held at 0 by its source, the strongest write driver possible, so the
* figure is the cell's own flip time.
Vdd  vdd 0 {vdd}
Vwl  wl  0 pwl(0 0 0.5n 0 0.6n {vdd})
Vbl  bl  0 0
Vblb blb 0 {vdd}
Xdut wl bl blb vdd 0 bitcell

.ic v(xdut.q)={vdd} v(xdut.qb)=0

.tran 2p 2n 0 10p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata write.data v(wl) v(xdut.q) v(xdut.qb)
quit 0
.endc

.end
