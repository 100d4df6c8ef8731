Bitcell read current spread with mismatch
* ==============================================================================
* cell_samples.sp    read current of many cells, mismatch on
* ==============================================================================

.include @HEADER@
.param MC_MM_SWITCH=@MISMATCH@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Read condition
* ------------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vwl  wl   0 {vdd}
Vbl  bias 0 {vdd}

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
* Each cell reads through a 0 V source on the side that stores 0, and even
* cells store 0 on bl, odd cells on blb.
@CELLS@

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
@SAVE@
quit 0
.endc

.end
