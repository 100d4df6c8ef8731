Sense amplifier bias against sense enable level
* ==============================================================================
* noise_bias.sp    latch node level against a static sae, nominal
* ==============================================================================

.include @HEADER@
.include @NETLIST@

.param vcm = {vdd - 0.05}

Vdd   vdd   0 {vdd}
Vwl   wloff 0 0
Vpre  pre_b 0 {vdd}
Vwr   wr_en 0 0
Vdin  din   0 0
Vsae  sae   0 0
Vbl   bl    0 {vcm}
Vblb  blb   0 {vcm}

Xcol  wloff wloff wloff wloff wloff wloff wloff wloff
+     wloff wloff wloff wloff wloff wloff wloff wloff
+     pre_b wr_en din sae dout bl blb vdd 0 column
Cout  dout  0 10f

@STATE@

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vsae 0 @VDD@ 0.01
let sae_v = v(sae)
wrdata noise_bias.data sae_v v(@OA@) v(@OB@) v(@INP@) v(@INN@)
quit 0
.endc

.end
