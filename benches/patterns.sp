Pattern test of the macro with the co-simulated sequencer
* ==============================================================================
* patterns.sp    checkerboard, inverse and walking one, both modes
* ==============================================================================

.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/macro_ic.spice

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
* The macro has its own supply, so that its charge excludes the bench. The
* clock is near the macro's minimum cycle at ss_cold, so that a late sense
* enable or a slow reset of it fails the bench.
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
+ done vbench 0 harness program=0

Xmacro a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ we speed pre_n wl_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vmacro 0 sram16x16

* Bypass slows the operating point about threefold and saves about a
* quarter of every cycle, which pays in a run this long.
.options bypass=1

* 145 steps, with one edge to start and two to latch and check the last
.tran 20p {5n + 148*period} 0 100p

.control
* XSPICE lowers the truncation tolerance from 7 to 1 whenever event-driven
* devices are present. This bench judges bits, not edges, so it takes the
* standard SPICE value back, for about two thirds of the time a cycle.
set xtrtol=7
save v(done)
run
.endc
.end
