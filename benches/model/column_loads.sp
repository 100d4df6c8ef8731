Bitline and input loads of the extracted column
* ==============================================================================
* column_loads.sp    bitline capacitance and input charges, nominal
* ==============================================================================

.include @HEADER@
.include @NETLIST@

.param tail = 50u

Vdd vdd 0 {vdd}
Vlo lo  0 0

* ------------------------------------------------------------------------------
* Bitline discharged by a known current
* ------------------------------------------------------------------------------
* Precharge sets bl and blb, then releases them. blb stays at vdd through its
* own source, as the unread side does in a read. The sense input and the
* isolation current split the charge between the bitline and the input pair.
Vbpre bpre 0 pwl(0 0 0.5n 0 0.6n {vdd})
Vbblb bblb 0 {vdd}
Ibit  bbl  0 pwl(0 0 1n 0 1.01n {tail})
Xbit  lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+     bpre lo lo lo bdout bbl bblb vdd 0 column

* ------------------------------------------------------------------------------
* Inputs charged one at a time through 0 V sense sources
* ------------------------------------------------------------------------------
* Bitlines are held at vdd, so each input sees its read-time neighbours.
Vwl0   wl0_ramp   0 pwl(0 0 0.5n 0 0.6n {vdd})
Vpre   pre_ramp   0 pwl(0 0 3.0n 0 3.1n {vdd})
Vwren  wren_ramp  0 pwl(0 0 5.5n 0 5.6n {vdd})
Vsae   sae_ramp   0 pwl(0 0 8.0n 0 8.1n {vdd})
Vswl0  wl0_ramp   lwl0  0
Vspre  pre_ramp   lpre  0
Vswren wren_ramp  lwren 0
Vssae  sae_ramp   lsae  0
Vlbl   lbl        0 {vdd}
Vlblb  lblb       0 {vdd}
Xload  lwl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+      lpre lwren lo lsae ldout lbl lblb vdd 0 column

* checkerboard in both columns
@STATE@

.tran 5p 10.5n 0 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save all @ISOLATION@
run
wrdata column_loads.data v(bbl) i(vswl0) i(vspre) i(vswren) i(vssae) v(@INPUT@) @ISOLATION@
quit 0
.endc

.end
