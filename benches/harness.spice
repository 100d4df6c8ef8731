* ==============================================================================
* harness.spice    co-simulated sequencer and checker around the macro
* ==============================================================================
* program selects the test: 0 patterns, 1 corners, 2 read, 3 reference,
* 4 power-up.
* supply is the high level of the bridges and follows the deck's vdd.
* skew is the sequencer's stated output skew, by which the read program
* delays address, data, we and speed against wl_en in its last steps.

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
Vprogram2 program2 vss {supply*floor(program/4)}
Vprogram1 program1 vss {supply*(floor(program/2)-2*floor(program/4))}
Vprogram0 program0 vss {supply*(program-2*floor(program/2))}
Aclock_in [clk_buffered program2 program1 program0]
+ [clk_digital program2_digital program1_digital program0_digital] to_digital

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
+ [clk_digital program2_digital program1_digital program0_digital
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
* Output skew
* ------------------------------------------------------------------------------
* A digital delay in the bench alone, selected by the driver while the
* sequencer idles, so that the registered outputs move only with a new
* command. pre_n and wl_en are never delayed.
.model skew_delay d_buffer(rise_delay={skew} fall_delay={skew})
.model skew_and d_and(rise_delay=1p fall_delay=1p)
.model skew_or d_or(rise_delay=1p fall_delay=1p)
Aa0_late    a_digital0                    a_late0    skew_delay
Aa1_late    a_digital1                    a_late1    skew_delay
Aa2_late    a_digital2                    a_late2    skew_delay
Aa3_late    a_digital3                    a_late3    skew_delay
Ad0_late    d_digital0                    d_late0    skew_delay
Ad1_late    d_digital1                    d_late1    skew_delay
Ad2_late    d_digital2                    d_late2    skew_delay
Ad3_late    d_digital3                    d_late3    skew_delay
Ad4_late    d_digital4                    d_late4    skew_delay
Ad5_late    d_digital5                    d_late5    skew_delay
Ad6_late    d_digital6                    d_late6    skew_delay
Ad7_late    d_digital7                    d_late7    skew_delay
Ad8_late    d_digital8                    d_late8    skew_delay
Ad9_late    d_digital9                    d_late9    skew_delay
Ad10_late   d_digital10                   d_late10   skew_delay
Ad11_late   d_digital11                   d_late11   skew_delay
Ad12_late   d_digital12                   d_late12   skew_delay
Ad13_late   d_digital13                   d_late13   skew_delay
Ad14_late   d_digital14                   d_late14   skew_delay
Ad15_late   d_digital15                   d_late15   skew_delay
Awe_late    we_digital                    we_late    skew_delay
Aspeed_late speed_digital                 speed_late skew_delay

Aa0_now     [a_digital0 ~skew_digital]    a_now0     skew_and
Aa1_now     [a_digital1 ~skew_digital]    a_now1     skew_and
Aa2_now     [a_digital2 ~skew_digital]    a_now2     skew_and
Aa3_now     [a_digital3 ~skew_digital]    a_now3     skew_and
Ad0_now     [d_digital0 ~skew_digital]    d_now0     skew_and
Ad1_now     [d_digital1 ~skew_digital]    d_now1     skew_and
Ad2_now     [d_digital2 ~skew_digital]    d_now2     skew_and
Ad3_now     [d_digital3 ~skew_digital]    d_now3     skew_and
Ad4_now     [d_digital4 ~skew_digital]    d_now4     skew_and
Ad5_now     [d_digital5 ~skew_digital]    d_now5     skew_and
Ad6_now     [d_digital6 ~skew_digital]    d_now6     skew_and
Ad7_now     [d_digital7 ~skew_digital]    d_now7     skew_and
Ad8_now     [d_digital8 ~skew_digital]    d_now8     skew_and
Ad9_now     [d_digital9 ~skew_digital]    d_now9     skew_and
Ad10_now    [d_digital10 ~skew_digital]   d_now10    skew_and
Ad11_now    [d_digital11 ~skew_digital]   d_now11    skew_and
Ad12_now    [d_digital12 ~skew_digital]   d_now12    skew_and
Ad13_now    [d_digital13 ~skew_digital]   d_now13    skew_and
Ad14_now    [d_digital14 ~skew_digital]   d_now14    skew_and
Ad15_now    [d_digital15 ~skew_digital]   d_now15    skew_and
Awe_now     [we_digital ~skew_digital]    we_now     skew_and
Aspeed_now  [speed_digital ~skew_digital] speed_now  skew_and

Aa0_slow    [a_late0 skew_digital]        a_slow0    skew_and
Aa1_slow    [a_late1 skew_digital]        a_slow1    skew_and
Aa2_slow    [a_late2 skew_digital]        a_slow2    skew_and
Aa3_slow    [a_late3 skew_digital]        a_slow3    skew_and
Ad0_slow    [d_late0 skew_digital]        d_slow0    skew_and
Ad1_slow    [d_late1 skew_digital]        d_slow1    skew_and
Ad2_slow    [d_late2 skew_digital]        d_slow2    skew_and
Ad3_slow    [d_late3 skew_digital]        d_slow3    skew_and
Ad4_slow    [d_late4 skew_digital]        d_slow4    skew_and
Ad5_slow    [d_late5 skew_digital]        d_slow5    skew_and
Ad6_slow    [d_late6 skew_digital]        d_slow6    skew_and
Ad7_slow    [d_late7 skew_digital]        d_slow7    skew_and
Ad8_slow    [d_late8 skew_digital]        d_slow8    skew_and
Ad9_slow    [d_late9 skew_digital]        d_slow9    skew_and
Ad10_slow   [d_late10 skew_digital]       d_slow10   skew_and
Ad11_slow   [d_late11 skew_digital]       d_slow11   skew_and
Ad12_slow   [d_late12 skew_digital]       d_slow12   skew_and
Ad13_slow   [d_late13 skew_digital]       d_slow13   skew_and
Ad14_slow   [d_late14 skew_digital]       d_slow14   skew_and
Ad15_slow   [d_late15 skew_digital]       d_slow15   skew_and
Awe_slow    [we_late skew_digital]        we_slow    skew_and
Aspeed_slow [speed_late skew_digital]     speed_slow skew_and

Aa0_pin     [a_now0 a_slow0]              a_pin0     skew_or
Aa1_pin     [a_now1 a_slow1]              a_pin1     skew_or
Aa2_pin     [a_now2 a_slow2]              a_pin2     skew_or
Aa3_pin     [a_now3 a_slow3]              a_pin3     skew_or
Ad0_pin     [d_now0 d_slow0]              d_pin0     skew_or
Ad1_pin     [d_now1 d_slow1]              d_pin1     skew_or
Ad2_pin     [d_now2 d_slow2]              d_pin2     skew_or
Ad3_pin     [d_now3 d_slow3]              d_pin3     skew_or
Ad4_pin     [d_now4 d_slow4]              d_pin4     skew_or
Ad5_pin     [d_now5 d_slow5]              d_pin5     skew_or
Ad6_pin     [d_now6 d_slow6]              d_pin6     skew_or
Ad7_pin     [d_now7 d_slow7]              d_pin7     skew_or
Ad8_pin     [d_now8 d_slow8]              d_pin8     skew_or
Ad9_pin     [d_now9 d_slow9]              d_pin9     skew_or
Ad10_pin    [d_now10 d_slow10]            d_pin10    skew_or
Ad11_pin    [d_now11 d_slow11]            d_pin11    skew_or
Ad12_pin    [d_now12 d_slow12]            d_pin12    skew_or
Ad13_pin    [d_now13 d_slow13]            d_pin13    skew_or
Ad14_pin    [d_now14 d_slow14]            d_pin14    skew_or
Ad15_pin    [d_now15 d_slow15]            d_pin15    skew_or
Awe_pin     [we_now we_slow]              we_pin     skew_or
Aspeed_pin  [speed_now speed_slow]        speed_pin  skew_or

* ------------------------------------------------------------------------------
* Macro inputs
* ------------------------------------------------------------------------------
Aout [a_pin0 a_pin1 a_pin2 a_pin3
+     d_pin0  d_pin1  d_pin2  d_pin3
+     d_pin4  d_pin5  d_pin6  d_pin7
+     d_pin8  d_pin9  d_pin10 d_pin11
+     d_pin12 d_pin13 d_pin14 d_pin15
+     we_pin speed_pin pre_n_digital wl_en_digital done_digital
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
