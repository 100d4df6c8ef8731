Sense amplifier input offset of the column
* ==============================================================================
* offset.sp    sense amplifier offset search on the column
* ==============================================================================

.include $ROOT/cells/wires.spice

* ------------------------------------------------------------------------------
* Sense enable phases
* ------------------------------------------------------------------------------
* sae stays high as long as in a fast read at ss_cold with the macro's
* minimum clock phases, its shortest, and a decision takes 6 ns as a cycle
* does.
.param high = 1.4n
.param low  = 3.5n

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Two decisions with the macro's timing: the bitlines move to the split lead
* ahead of sae, sae stays high for the high phase, and the bitlines return to
* vdd as sae falls and stay there through the low phase. The first decision,
* on a 100 mV split, sets the output latch to prev. The second takes the test
* split, the level of node vdiff, about the read common mode vcm, and dout is
* read at the end of its low phase, from the output latch. The search sets
* vdiff by alter, so that a new split needs no reload of the circuit.
.param prev   = 0
.param vcm    = {vdd - 0.05}
.param vset   = {(2 * prev - 1) * 0.1}
.param lead   = 1.1n
.param edge   = 100p
.param start  = 0.3n
.param period = {lead + high + low}
.param split0 = {start}
.param rise0  = {split0 + lead}
.param fall0  = {rise0 + high}
.param split1 = {split0 + period}
.param rise1  = {split1 + lead}
.param fall1  = {rise1 + high}
.param finish = {split1 + period}

* ------------------------------------------------------------------------------
* Supplies and static inputs
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vwl   wloff 0 0
Vpre  pre_b 0 {vdd}
Vwr   wr_en 0 0
Vdin  din   0 0

* ------------------------------------------------------------------------------
* Bitlines through 1 kOhm
* ------------------------------------------------------------------------------
* The bitline wiring is the drawn slice's own. Each bitline source is its
* common-mode path plus half the test split inside the second decision's
* window.
Vvdiff vdiff 0 0
Vcmbl  blcm  0 pwl(0 {vdd} {split0} {vdd} {split0 + edge} {vcm + vset / 2}
+                  {fall0} {vcm + vset / 2} {fall0 + edge} {vdd}
+                  {split1} {vdd} {split1 + edge} {vcm} {fall1} {vcm} {fall1 + edge} {vdd})
Vcmblb blbcm 0 pwl(0 {vdd} {split0} {vdd} {split0 + edge} {vcm - vset / 2}
+                  {fall0} {vcm - vset / 2} {fall0 + edge} {vdd}
+                  {split1} {vdd} {split1 + edge} {vcm} {fall1} {vcm} {fall1 + edge} {vdd})
Vwin   win   0 pwl(0 0 {split1} 0 {split1 + edge} 1 {fall1} 1 {fall1 + edge} 0)
Bbl    blsrc  0 v = v(blcm) + 0.5 * v(vdiff) * v(win)
Bblb   blbsrc 0 v = v(blbcm) - 0.5 * v(vdiff) * v(win)
Rbl   blsrc  bl  1k
Rblb  blbsrc blb 1k

* ------------------------------------------------------------------------------
* Sense enable through a kit buffer
* ------------------------------------------------------------------------------
Vsae  saein 0 pwl(0 0 {rise0} 0 {rise0 + edge} {vdd} {fall0} {vdd} {fall0 + edge} 0
+                 {rise1} 0 {rise1 + edge} {vdd} {fall1} {vdd} {fall1 + edge} 0)
Xsaeb saein 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Xsaew sae 0 wire_span

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
Xcol  wloff wloff wloff wloff wloff wloff wloff wloff
+     wloff wloff wloff wloff wloff wloff wloff wloff
+     pre_b wr_en din sae dout bl blb vdd 0 column

* output load
Xdbuf dout 0 0 vdd vdd dbuf sky130_fd_sc_hd__buf_1
Xdw   dout 0 wire_output

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------
* checkerboard in the cells, latch at prev ahead of its first decision
* The names are those of the extracted slice, which every run simulates.
.ic v(xcol.x0_q)=0       v(xcol.x1_q)={vdd}   v(xcol.x2_q)=0       v(xcol.x3_q)={vdd}
.ic v(xcol.x4_q)=0       v(xcol.x5_q)={vdd}   v(xcol.x6_q)=0       v(xcol.x7_q)={vdd}
.ic v(xcol.x8_q)=0       v(xcol.x9_q)={vdd}   v(xcol.x10_q)=0      v(xcol.x11_q)={vdd}
.ic v(xcol.x12_q)=0      v(xcol.x13_q)={vdd}  v(xcol.x14_q)=0      v(xcol.x15_q)={vdd}
.ic v(xcol.x0_qb)={vdd}  v(xcol.x1_qb)=0      v(xcol.x2_qb)={vdd}  v(xcol.x3_qb)=0
.ic v(xcol.x4_qb)={vdd}  v(xcol.x5_qb)=0      v(xcol.x6_qb)={vdd}  v(xcol.x7_qb)=0
.ic v(xcol.x8_qb)={vdd}  v(xcol.x9_qb)=0      v(xcol.x10_qb)={vdd} v(xcol.x11_qb)=0
.ic v(xcol.x12_qb)={vdd} v(xcol.x13_qb)=0     v(xcol.x14_qb)={vdd} v(xcol.x15_qb)=0
.ic v(xcol.xsense_q)={prev * vdd} v(xcol.xsense_qb)={vdd - prev * vdd}

* The step limit gives the quiet phases room: at 20 ps one sample took
* about 45 CPU-seconds, and the thresholds moved by one search step.
.tran 5p {finish} 0 100p

* ------------------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------------------
.include $ROOT/benches/offset_search.spice

.end
