Known capacitor discharged by a known current
* ==============================================================================
* model_rc.sp    40 fF from vdd with 50 uA, for the block measures
* ==============================================================================

.param vdd = 1.8

Vdd  vdd 0 {vdd}
Cbl  bl  0 40f
Ibl  bl  0 pwl(0 0 1n 0 1.01n 50u)

.ic v(bl)={vdd}

.tran 5p 1.6n 0 5p uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata model_rc.data v(bl)
quit 0
.endc

.end
