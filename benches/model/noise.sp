Input-referred noise of the sense amplifier
* ==============================================================================
* noise.sp    .noise of the extracted column's sense amplifier
* ==============================================================================

.include @HEADER@
* KLU, which the header selects, breaks .noise, so this deck takes Sparse.
.options sparse
.include @NETLIST@

.param vcm = {vdd - 0.05}

Vdd   vdd   0 {vdd}
Vwl   wloff 0 0
Vpre  pre_b 0 {vdd}
Vwr   wr_en 0 0
Vdin  din   0 0
Vsae  sae   0 @SAE_BIAS@

* ------------------------------------------------------------------------------
* Balanced differential input about the read common mode
* ------------------------------------------------------------------------------
* The bitlines are driven without source resistance so that the bench adds
* no noise of its own.
Vcm   cm    0 {vcm}
Vd    d     0 dc 0 ac 1
Ebl   bl    cm d 0 0.5
Eblb  blb   cm d 0 -0.5

Xcol  wloff wloff wloff wloff wloff wloff wloff wloff
+     wloff wloff wloff wloff wloff wloff wloff wloff
+     pre_b wr_en din sae dout bl blb vdd 0 column
Cout  dout  0 10f

@STATE@

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let oa_v = v(@OA@)
let ob_v = v(@OB@)
let inp_v = v(@INP@)
wrdata noise_op.data oa_v ob_v inp_v
noise v(@OA@, @OB@) vd dec 10 @F_START@ @F_STOP@
setplot noise1
wrdata noise.data inoise_spectrum onoise_spectrum
quit 0
.endc

.end
