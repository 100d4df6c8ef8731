Behavioural comparator around the offset search
* ==============================================================================
* offset_comparator.sp    known-offset comparator for the search test
* ==============================================================================

.param vdd   = 1.8
.param prev  = 0
.param off0  = 3m
.param off1  = 3m
.param vcm   = {vdd - 0.05}

Vdd  vdd 0 {vdd}

* bitlines through 1 kOhm, the test split set by the search on node vdiff
Vvdiff vdiff  0 0
Vstep  step   0 pwl(0 0 0.3n 0 0.4n 1)
Bbl    blsrc  0 v = {vdd} + (v(step) * ({vcm - vdd} + 0.5 * v(vdiff)))
Bblb   blbsrc 0 v = {vdd} + (v(step) * ({vcm - vdd} - 0.5 * v(vdiff)))
Rbl  blsrc  bl  1k
Rblb blbsrc blb 1k
Cbl  bl  0 40f
Cblb blb 0 40f

* threshold off0 after a 0, off1 after a 1
Bcmp dout 0 v = {vdd} * u(v(bl) - v(blb) - ({off0 + prev * (off1 - off0)}))

.tran 10p 2n 0 50p
.include offset_search.spice
.end
