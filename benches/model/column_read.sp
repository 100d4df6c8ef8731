One extracted slice read on the rows, pre_b and sae of the timing deck
* ==============================================================================
* column_read.sp    split of one slice on the modelled edges
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @WIRES@

Vdd  vdd      0 {vdd}
Voff rows_off 0 0
Vwr  wr_en    0 0
Vdin din      0 0

* ------------------------------------------------------------------------------
* Selected rows, pre_b and sae as the timing deck drove them
* ------------------------------------------------------------------------------
@SOURCES@

* ------------------------------------------------------------------------------
* Column and output load
* ------------------------------------------------------------------------------
Xcol  @ROWS@
+     pre_b wr_en din sae dout bl blb vdd 0 column
Xdbuf dout 0 0 vdd vdd dbuf sky130_fd_sc_hd__buf_1
Xdw   dout 0 wire_output

@STATE@

* trtol as in the macro benches, whose XSPICE sets it
.options trtol=1
.tran 10p @TEND@ 0 50p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata column_read.data v(sae) v(bl) v(blb)
quit 0
.endc

.end
