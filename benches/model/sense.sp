Sense delay and decision time of the extracted column
* ==============================================================================
* sense.sp    sae to dout with a 100 mV split, nominal
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @WIRES@

.param vcm   = {vdd - 0.05}
.param split = @SPLIT@

Vdd   vdd   0 {vdd}
Vwl   wloff 0 0
Vpre  pre_b 0 {vdd}
Vwr   wr_en 0 0
Vdin  din   0 0

* ------------------------------------------------------------------------------
* Bitlines through 1 kOhm, split -, +, -
* ------------------------------------------------------------------------------
* Between decisions the bitlines return to vdd, as after a precharge.
Vbl  blsrc  0 pwl(0 {vdd} 0.3n {vdd} 0.4n {vcm - split / 2}
+                 2.6n {vcm - split / 2} 2.7n {vdd} 3.0n {vdd} 3.1n {vcm + split / 2}
+                 5.8n {vcm + split / 2} 5.9n {vdd} 6.2n {vdd} 6.3n {vcm - split / 2})
Vblb blbsrc 0 pwl(0 {vdd} 0.3n {vdd} 0.4n {vcm + split / 2}
+                 2.6n {vcm + split / 2} 2.7n {vdd} 3.0n {vdd} 3.1n {vcm - split / 2}
+                 5.8n {vcm - split / 2} 5.9n {vdd} 6.2n {vdd} 6.3n {vcm + split / 2})
Rbl  blsrc  bl  1k
Rblb blbsrc blb 1k

* ------------------------------------------------------------------------------
* Sense enable through a kit buffer, every 3.2 ns
* ------------------------------------------------------------------------------
Vsae  saein 0 pulse(0 {vdd} 1.5n 100p 100p 800p 3.2n)
Xsaeb saein 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Xsaew sae 0 wire_span

* ------------------------------------------------------------------------------
* Column and output load
* ------------------------------------------------------------------------------
Xcol  wloff wloff wloff wloff wloff wloff wloff wloff
+     wloff wloff wloff wloff wloff wloff wloff wloff
+     pre_b wr_en din sae dout bl blb vdd 0 column
Xdbuf dout 0 0 vdd vdd dbuf sky130_fd_sc_hd__buf_1
Xdw   dout 0 wire_output

@STATE@

.tran 5p 11.5n 0 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata sense.data v(sae) v(dout) v(@OA@) v(@OB@)
quit 0
.endc

.end
