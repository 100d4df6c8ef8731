Two reads of the preset macro, transistor reference of the model
* ==============================================================================
* reference.sp    preset words read once in each mode
* ==============================================================================

.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/macro_ic.spice

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
* the macro's stated minimum clock, as in the read bench
.param period = 6n
.param high   = 3.2n
Vmacro vmacro 0 {vdd}
Vbench vbench 0 {vdd}
Vclock clock_source 0 PULSE(0 {vdd} 5n 100p 100p {high - 100p} {period})
Rclock clock_source clock 100

* ------------------------------------------------------------------------------
* Sequencer, checker and macro
* ------------------------------------------------------------------------------
Xharness clock a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ we speed pre_n wl_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ done vbench 0 harness program=3

Xmacro a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ we speed pre_n wl_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vmacro 0 sram16x16

* Two steps, with one edge to start and two to latch and check the last. The
* run ends 1 ns after the edge that checks the second read.
.tran 20p {5n + 4*period + 1n} 0 50p

.control
save v(a0) v(a1) v(a2) v(a3) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(wl_en) v(we) v(speed) v(xmacro.sae) v(xmacro.bl0) v(xmacro.bl1) v(xmacro.bl2) v(xmacro.bl3) v(xmacro.bl4) v(xmacro.bl5) v(xmacro.bl6) v(xmacro.bl7) v(xmacro.bl8) v(xmacro.bl9) v(xmacro.bl10) v(xmacro.bl11) v(xmacro.bl12) v(xmacro.bl13) v(xmacro.bl14) v(xmacro.bl15) v(xmacro.blb0) v(xmacro.blb1) v(xmacro.blb2) v(xmacro.blb3) v(xmacro.blb4) v(xmacro.blb5) v(xmacro.blb6) v(xmacro.blb7) v(xmacro.blb8) v(xmacro.blb9) v(xmacro.blb10) v(xmacro.blb11) v(xmacro.blb12) v(xmacro.blb13) v(xmacro.blb14) v(xmacro.blb15) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15) v(xharness.skew_ramp) i(vmacro)
run
set wr_vecnames
set wr_singlescale
wrdata reference.data v(a0) v(a1) v(a2) v(a3) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(wl_en) v(we) v(speed) v(xmacro.sae) v(xmacro.bl0) v(xmacro.bl1) v(xmacro.bl2) v(xmacro.bl3) v(xmacro.bl4) v(xmacro.bl5) v(xmacro.bl6) v(xmacro.bl7) v(xmacro.bl8) v(xmacro.bl9) v(xmacro.bl10) v(xmacro.bl11) v(xmacro.bl12) v(xmacro.bl13) v(xmacro.bl14) v(xmacro.bl15) v(xmacro.blb0) v(xmacro.blb1) v(xmacro.blb2) v(xmacro.blb3) v(xmacro.blb4) v(xmacro.blb5) v(xmacro.blb6) v(xmacro.blb7) v(xmacro.blb8) v(xmacro.blb9) v(xmacro.blb10) v(xmacro.blb11) v(xmacro.blb12) v(xmacro.blb13) v(xmacro.blb14) v(xmacro.blb15) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15) v(xharness.skew_ramp) i(vmacro)
.endc
.end
