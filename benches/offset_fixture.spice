* ==============================================================================
* offset_fixture.spice    column with floating bitlines, two decisions
* ==============================================================================
* The including deck supplies the column, the wire loads, the parameter vdd,
* the .ic of the cells and output latch, and the search.

* ------------------------------------------------------------------------------
* Cycle
* ------------------------------------------------------------------------------
* The macro's fast read after a fast read at ss_cold and a 6 ns cycle with a
* 3.2 ns high phase, counted from the fall of sae: precharge on and off, and
* sae, which stays high to the end of the cycle. The sources switch at these
* times, and the drivers add about 0.2 ns to both lines alike at ss_cold. The
* split comes 0.1 ns after precharge has ended at the slice.
.param period  = 6n
.param pre_on  = 0.44n
.param pre_off = 2.66n
.param settle  = 0.35n
.param sae_on  = 4.65n
.param edge    = 100p
.param step    = 20p
.param first   = 0.5n
.param read    = 2n

* Decision 0 sets the output latch and decision 1 takes the test split. The
* run starts in precharge, first ahead of decision 0's release.
.param fall0   = {first - pre_off}
.param fall1   = {fall0 + period}
.param fall2   = {fall1 + period}
.param split0  = {fall0 + pre_off + settle}
.param split1  = {fall1 + pre_off + settle}
.param clear0  = {fall1 + pre_on + 0.5n}
.param finish  = {fall2 + read}

* ------------------------------------------------------------------------------
* Supplies and static inputs
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vwl   wloff 0 0
Vwr   wr_en 0 0
Vdin  din   0 0

* ------------------------------------------------------------------------------
* Precharge and sense enable
* ------------------------------------------------------------------------------
* Kit buffers give the edges of the macro's drivers at ss_cold: sae rises in
* about 170 ps and falls in about 90 ps (10 to 90 %).
Vpre  prein 0 pwl(0 0 {fall0 + pre_off} 0 {fall0 + pre_off + edge} {vdd}
+                 {fall1 + pre_on} {vdd} {fall1 + pre_on + edge} 0
+                 {fall1 + pre_off} 0 {fall1 + pre_off + edge} {vdd}
+                 {fall2 + pre_on} {vdd} {fall2 + pre_on + edge} 0)
Xpreb prein 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2

Vsae  saein 0 pwl(0 0 {fall0 + sae_on} 0 {fall0 + sae_on + edge} {vdd}
+                 {fall1} {vdd} {fall1 + edge} 0
+                 {fall1 + sae_on} 0 {fall1 + sae_on + edge} {vdd}
+                 {fall2} {vdd} {fall2 + edge} 0)
Xsaeb saein 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Xsaew sae 0 wire_span

* ------------------------------------------------------------------------------
* Split on the floating bitlines
* ------------------------------------------------------------------------------
* A step through 1 fF on bl, 0.1 ns after precharge ends, moves bl alone. The
* gain brings the source's level near the split it makes on about 45 fF, and
* the search reads the split itself off the bitlines. Decision 0 takes a
* fast read's split of the sign that leaves prev in the output latch, and its
* step is cleared while precharge is on.
.param prev   = 0
.param vread  = 0.2
.param gain   = 45
Vvdiff vdiff 0 0
Vwin0  win0  0 pwl(0 0 {split0} 0 {split0 + step} 1 {clear0} 1 {clear0 + step} 0)
Vwin1  win1  0 pwl(0 0 {split1} 0 {split1 + step} 1)
Bstep  inject 0 v = {gain} * ({(2 * prev - 1) * vread} * v(win0) + v(vdiff) * v(win1))
Cstep  inject bl 1f

* ------------------------------------------------------------------------------
* Column and output load
* ------------------------------------------------------------------------------
Xcol  wloff wloff wloff wloff wloff wloff wloff wloff
+     wloff wloff wloff wloff wloff wloff wloff wloff
+     pre_b wr_en din sae dout bl blb vdd 0 column
Xdbuf dout 0 0 vdd vdd dbuf sky130_fd_sc_hd__buf_1
Xdw   dout 0 wire_output

* The step limit gives the quiet phases room.
.tran 5p {finish} 0 100p
