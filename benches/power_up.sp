Supply ramp and first write and read of the macro
* ==============================================================================
* power_up.sp    supply ramp, then the first write and read
* ==============================================================================

.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/harness.spice

* The array state is not set by .ic here. At time zero the supply is 0 V, so
* a cell node set to vdd would sit far above its own supply and discharge
* into it as the run starts. The cells start at 0 V and take their state as
* the supply rises, and the write sets the only word that is read.

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
* Both supplies ramp linearly from 0 V to vdd in 1 us. The clock stays low
* until 0.1 us after the ramp, so that the driver holds the sequencer in
* reset until its first rising edge.
.param ramp   = 1u
.param start  = 1.1u
.param period = 10n
.param high   = 5n
Vmacro vmacro 0 PWL(0 0 {ramp} {vdd})
Vbench vbench 0 PWL(0 0 {ramp} {vdd})
Vclock clock_source 0 PULSE(0 {vdd} {start} 100p 100p {high - 100p} {period})
Rclock clock_source clock 100

* ------------------------------------------------------------------------------
* Sequencer, checker and macro
* ------------------------------------------------------------------------------
Xharness clock a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ we speed pre_n wl_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ done vbench 0 harness program=4

Xmacro a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ we speed pre_n wl_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vmacro 0 sram16x16

* Two steps, with one edge to start and two to latch and check the last. A
* 0.5 ns step limit resolves the 6 ns pulse on rwl_b as the logic wakes at
* ss_cold, which a 2 ns limit read 4 points of vdd low.
.tran 20p {start + 4*period + 1n} 0 0.5n

.control
save v(clock) v(vmacro) v(xharness.clk_buffered) v(xmacro.rwl) v(xmacro.rwl_b) v(xmacro.wr_en) v(xmacro.sae) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
run
set wr_vecnames
set wr_singlescale
wrdata power_up.data v(clock) v(vmacro) v(xharness.clk_buffered) v(xmacro.rwl) v(xmacro.rwl_b) v(xmacro.wr_en) v(xmacro.sae) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
.endc
.end
