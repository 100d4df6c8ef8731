Sense isolation current against its two terminal voltages
* ==============================================================================
* isolation.sp    bl-side isolation device as drawn, nominal
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Device copied from the column, gate low as before a decision
* ------------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vin  in  0 {vdd}
Vbl  bl  0 {vdd}
@DEVICE@

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vbl @START@ @STOP@ @STEP@ vin @START@ @STOP@ @STEP@
let in_v = v(in)
let bl_v = v(bl)
let current = -i(vin)
wrdata isolation.data in_v bl_v current
quit 0
.endc

.end
