Replica segment A capacitance and detector threshold
* ==============================================================================
* replica.sp    segment A by a known current, detector by a sweep
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @WIRES@

.param tail = 10u

Vdd vdd 0 {vdd}
Vlo lo  0 0

* ------------------------------------------------------------------------------
* Segment A discharged by a known current
* ------------------------------------------------------------------------------
* Precharge sets rbl_a and then releases it, with rwl low.
Vpre  cpre 0 pwl(0 0 0.5n 0 0.6n {vdd})
Irbl  crbl 0 pwl(0 0 1n 0 1.01n {tail})
Xcap  lo cpre ctap_a ctap_b crbl crbl_b crwl_b vdd 0 replica
Xcrbl  crbl   0 wire_segment
Xcrblb crbl_b 0 wire_segment
Xcrwlb crwl_b 0 wire_replica_row

* ------------------------------------------------------------------------------
* Detector swept through segment A's bitline
* ------------------------------------------------------------------------------
Vtpre tpre 0 {vdd}
Vtrbl trbl 0 {vdd}
Xtrip lo tpre ttap_a ttap_b trbl trbl_b trwl_b vdd 0 replica

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5p 3n 0 20p
wrdata replica_tran.data v(crbl)
dc vtrbl 0 @VDD@ 0.005
let rbl_v = v(trbl)
let tap_v = v(ttap_a)
wrdata replica_dc.data rbl_v tap_v
quit 0
.endc

.end
