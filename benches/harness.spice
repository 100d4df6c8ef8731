* ==============================================================================
* harness.spice    co-simulated sequencer and checker around the macro
* ==============================================================================
* program selects the test: 0 patterns, 1 corners, 2 read.
* supply is the high level of the bridges and follows the deck's vdd.
* skew is the sequencer's stated output skew, by which the read program
* delays the address pins against wl_en in its last steps.

.subckt harness clk
+ a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ we speed pre_n wl_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ done vdd vss
+ program=0 supply={vdd} skew=350p

* ------------------------------------------------------------------------------
* Bridge models
* ------------------------------------------------------------------------------
* Every delay and edge is set, because the XSPICE defaults are 1 ns each
* and dac_bridge would otherwise drive 1.0 V.
.model to_digital adc_bridge(in_low={0.35*supply} in_high={0.65*supply}
+ rise_delay=10p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={supply} out_undef={0.5*supply}
+ t_rise=100p t_fall=100p)
.model driver d_cosim(simulation="$ROOT/build/cosim/sram_cosim.so" delay=100p)

* ------------------------------------------------------------------------------
* Clock and program select
* ------------------------------------------------------------------------------
Xclock_buffer clk vss vss vdd vdd clk_buffered sky130_fd_sc_hd__buf_2
Vprogram_high program_high vss {supply*floor(program/2)}
Vprogram_low  program_low  vss {supply*(program-2*floor(program/2))}
Aclock_in [clk_buffered program_high program_low]
+ [clk_digital program_high_digital program_low_digital] to_digital

* ------------------------------------------------------------------------------
* Read data from the macro
* ------------------------------------------------------------------------------
Xq_wire0  q0  vss wire_output
Xq_wire1  q1  vss wire_output
Xq_wire2  q2  vss wire_output
Xq_wire3  q3  vss wire_output
Xq_wire4  q4  vss wire_output
Xq_wire5  q5  vss wire_output
Xq_wire6  q6  vss wire_output
Xq_wire7  q7  vss wire_output
Xq_wire8  q8  vss wire_output
Xq_wire9  q9  vss wire_output
Xq_wire10 q10 vss wire_output
Xq_wire11 q11 vss wire_output
Xq_wire12 q12 vss wire_output
Xq_wire13 q13 vss wire_output
Xq_wire14 q14 vss wire_output
Xq_wire15 q15 vss wire_output

Xq_buffer0  q0  vss vss vdd vdd q_buffered0  sky130_fd_sc_hd__buf_1
Xq_buffer1  q1  vss vss vdd vdd q_buffered1  sky130_fd_sc_hd__buf_1
Xq_buffer2  q2  vss vss vdd vdd q_buffered2  sky130_fd_sc_hd__buf_1
Xq_buffer3  q3  vss vss vdd vdd q_buffered3  sky130_fd_sc_hd__buf_1
Xq_buffer4  q4  vss vss vdd vdd q_buffered4  sky130_fd_sc_hd__buf_1
Xq_buffer5  q5  vss vss vdd vdd q_buffered5  sky130_fd_sc_hd__buf_1
Xq_buffer6  q6  vss vss vdd vdd q_buffered6  sky130_fd_sc_hd__buf_1
Xq_buffer7  q7  vss vss vdd vdd q_buffered7  sky130_fd_sc_hd__buf_1
Xq_buffer8  q8  vss vss vdd vdd q_buffered8  sky130_fd_sc_hd__buf_1
Xq_buffer9  q9  vss vss vdd vdd q_buffered9  sky130_fd_sc_hd__buf_1
Xq_buffer10 q10 vss vss vdd vdd q_buffered10 sky130_fd_sc_hd__buf_1
Xq_buffer11 q11 vss vss vdd vdd q_buffered11 sky130_fd_sc_hd__buf_1
Xq_buffer12 q12 vss vss vdd vdd q_buffered12 sky130_fd_sc_hd__buf_1
Xq_buffer13 q13 vss vss vdd vdd q_buffered13 sky130_fd_sc_hd__buf_1
Xq_buffer14 q14 vss vss vdd vdd q_buffered14 sky130_fd_sc_hd__buf_1
Xq_buffer15 q15 vss vss vdd vdd q_buffered15 sky130_fd_sc_hd__buf_1

Aq_in [q_buffered15 q_buffered14 q_buffered13 q_buffered12
+      q_buffered11 q_buffered10 q_buffered9  q_buffered8
+      q_buffered7  q_buffered6  q_buffered5  q_buffered4
+      q_buffered3  q_buffered2  q_buffered1  q_buffered0]
+ [q_digital15 q_digital14 q_digital13 q_digital12
+  q_digital11 q_digital10 q_digital9  q_digital8
+  q_digital7  q_digital6  q_digital5  q_digital4
+  q_digital3  q_digital2  q_digital1  q_digital0] to_digital

* ------------------------------------------------------------------------------
* Sequencer and checker
* ------------------------------------------------------------------------------
* The first node of each list is the top bit of the model's port vector.
Adriver
+ [clk_digital program_high_digital program_low_digital
+  q_digital15 q_digital14 q_digital13 q_digital12
+  q_digital11 q_digital10 q_digital9  q_digital8
+  q_digital7  q_digital6  q_digital5  q_digital4
+  q_digital3  q_digital2  q_digital1  q_digital0]
+ [a_digital3 a_digital2 a_digital1 a_digital0
+  d_digital15 d_digital14 d_digital13 d_digital12
+  d_digital11 d_digital10 d_digital9  d_digital8
+  d_digital7  d_digital6  d_digital5  d_digital4
+  d_digital3  d_digital2  d_digital1  d_digital0
+  we_digital speed_digital pre_n_digital wl_en_digital done_digital
+  skew_digital] driver

* ------------------------------------------------------------------------------
* Address skew
* ------------------------------------------------------------------------------
* A digital delay in the bench alone, selected by the driver while the
* sequencer idles, so that the pins move only with the latched address.
.model skew_delay d_buffer(rise_delay={skew} fall_delay={skew})
.model skew_and d_and(rise_delay=1p fall_delay=1p)
.model skew_or d_or(rise_delay=1p fall_delay=1p)
Alate0 a_digital0 a_late0 skew_delay
Alate1 a_digital1 a_late1 skew_delay
Alate2 a_digital2 a_late2 skew_delay
Alate3 a_digital3 a_late3 skew_delay
Anow0  [a_digital0 ~skew_digital] a_now0  skew_and
Anow1  [a_digital1 ~skew_digital] a_now1  skew_and
Anow2  [a_digital2 ~skew_digital] a_now2  skew_and
Anow3  [a_digital3 ~skew_digital] a_now3  skew_and
Aslow0 [a_late0 skew_digital]     a_slow0 skew_and
Aslow1 [a_late1 skew_digital]     a_slow1 skew_and
Aslow2 [a_late2 skew_digital]     a_slow2 skew_and
Aslow3 [a_late3 skew_digital]     a_slow3 skew_and
Apin0  [a_now0 a_slow0]           a_pin0  skew_or
Apin1  [a_now1 a_slow1]           a_pin1  skew_or
Apin2  [a_now2 a_slow2]           a_pin2  skew_or
Apin3  [a_now3 a_slow3]           a_pin3  skew_or

* ------------------------------------------------------------------------------
* Macro inputs
* ------------------------------------------------------------------------------
Aout [a_pin0 a_pin1 a_pin2 a_pin3
+     d_digital0  d_digital1  d_digital2  d_digital3
+     d_digital4  d_digital5  d_digital6  d_digital7
+     d_digital8  d_digital9  d_digital10 d_digital11
+     d_digital12 d_digital13 d_digital14 d_digital15
+     we_digital speed_digital pre_n_digital wl_en_digital done_digital
+     skew_digital]
+ [a_ramp0 a_ramp1 a_ramp2 a_ramp3
+  d_ramp0  d_ramp1  d_ramp2  d_ramp3
+  d_ramp4  d_ramp5  d_ramp6  d_ramp7
+  d_ramp8  d_ramp9  d_ramp10 d_ramp11
+  d_ramp12 d_ramp13 d_ramp14 d_ramp15
+  we_ramp speed_ramp pre_n_ramp wl_en_ramp done skew_ramp] to_analog

Xa_buffer0     a_ramp0     vss vss vdd vdd a0     sky130_fd_sc_hd__buf_4
Xa_buffer1     a_ramp1     vss vss vdd vdd a1     sky130_fd_sc_hd__buf_4
Xa_buffer2     a_ramp2     vss vss vdd vdd a2     sky130_fd_sc_hd__buf_4
Xa_buffer3     a_ramp3     vss vss vdd vdd a3     sky130_fd_sc_hd__buf_4
Xd_buffer0     d_ramp0     vss vss vdd vdd d0     sky130_fd_sc_hd__buf_4
Xd_buffer1     d_ramp1     vss vss vdd vdd d1     sky130_fd_sc_hd__buf_4
Xd_buffer2     d_ramp2     vss vss vdd vdd d2     sky130_fd_sc_hd__buf_4
Xd_buffer3     d_ramp3     vss vss vdd vdd d3     sky130_fd_sc_hd__buf_4
Xd_buffer4     d_ramp4     vss vss vdd vdd d4     sky130_fd_sc_hd__buf_4
Xd_buffer5     d_ramp5     vss vss vdd vdd d5     sky130_fd_sc_hd__buf_4
Xd_buffer6     d_ramp6     vss vss vdd vdd d6     sky130_fd_sc_hd__buf_4
Xd_buffer7     d_ramp7     vss vss vdd vdd d7     sky130_fd_sc_hd__buf_4
Xd_buffer8     d_ramp8     vss vss vdd vdd d8     sky130_fd_sc_hd__buf_4
Xd_buffer9     d_ramp9     vss vss vdd vdd d9     sky130_fd_sc_hd__buf_4
Xd_buffer10    d_ramp10    vss vss vdd vdd d10    sky130_fd_sc_hd__buf_4
Xd_buffer11    d_ramp11    vss vss vdd vdd d11    sky130_fd_sc_hd__buf_4
Xd_buffer12    d_ramp12    vss vss vdd vdd d12    sky130_fd_sc_hd__buf_4
Xd_buffer13    d_ramp13    vss vss vdd vdd d13    sky130_fd_sc_hd__buf_4
Xd_buffer14    d_ramp14    vss vss vdd vdd d14    sky130_fd_sc_hd__buf_4
Xd_buffer15    d_ramp15    vss vss vdd vdd d15    sky130_fd_sc_hd__buf_4
Xwe_buffer     we_ramp     vss vss vdd vdd we     sky130_fd_sc_hd__buf_4
Xspeed_buffer  speed_ramp  vss vss vdd vdd speed  sky130_fd_sc_hd__buf_4
Xpre_n_buffer  pre_n_ramp  vss vss vdd vdd pre_n  sky130_fd_sc_hd__buf_4
Xwl_en_buffer  wl_en_ramp  vss vss vdd vdd wl_en  sky130_fd_sc_hd__buf_4

.ends harness
