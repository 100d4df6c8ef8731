Behavioural comparator around the offset search
* ==============================================================================
* offset_comparator.sp    known-offset comparator for the search test
* ==============================================================================

.param vdd      = 1.8
.param prev     = 0
.param off0     = 3m
.param off1     = 3m
.param vcm      = {vdd - 0.05}
.param gain     = 2
.param residual = 1m
.param jump     = 0
.param at       = 0

Vdd  vdd 0 {vdd}

* bitlines through 1 kOhm
* The split is gain times the search's level plus a residual, so the search
* must read it off the bitlines. A jump in the split at the level at moves
* the two bracketing splits apart.
Vvdiff vdiff  0 0
Vstep  step   0 pwl(0 0 0.3n 0 0.4n 1)
Bsplit split  0 v = {gain} * v(vdiff) + {residual} + {jump} * u(v(vdiff) - {at})
Bbl    blsrc  0 v = {vdd} + (v(step) * ({vcm - vdd} + 0.5 * v(split)))
Bblb   blbsrc 0 v = {vdd} + (v(step) * ({vcm - vdd} - 0.5 * v(split)))
Rbl  blsrc  bl  1k
Rblb blbsrc blb 1k
Cbl  bl  0 40f
Cblb blb 0 40f

* sae rises ahead of the split and again once it has settled
Vsae sae 0 pwl(0 0 0.1n 0 0.15n {vdd} 0.25n {vdd} 0.3n 0 1.0n 0 1.05n {vdd})

* threshold off0 after a 0, off1 after a 1
Bcmp dout 0 v = {vdd} * u(v(bl) - v(blb) - ({off0 + prev * (off1 - off0)}))

.tran 10p 2n 0 50p
.include offset_search.spice
.end
