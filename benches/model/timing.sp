Control, replica and decoder timing in three cycles
* ==============================================================================
* timing.sp    fast read, robust read and write edges
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @WIRES@

Vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Inputs through kit buffers, as the sequencer's bridges drive the pins
* ------------------------------------------------------------------------------
@SOURCES@

Xa0_buffer    a0_ramp    0 0 vdd vdd a0    sky130_fd_sc_hd__buf_4
Xa1_buffer    a1_ramp    0 0 vdd vdd a1    sky130_fd_sc_hd__buf_4
Xa2_buffer    a2_ramp    0 0 vdd vdd a2    sky130_fd_sc_hd__buf_4
Xa3_buffer    a3_ramp    0 0 vdd vdd a3    sky130_fd_sc_hd__buf_4
Xwe_buffer    we_ramp    0 0 vdd vdd we    sky130_fd_sc_hd__buf_4
Xspeed_buffer speed_ramp 0 0 vdd vdd speed sky130_fd_sc_hd__buf_4
Xpre_n_buffer pre_n_ramp 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
Xwl_en_buffer wl_en_ramp 0 0 vdd vdd wl_en sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Control, replica and decoder as in the macro top
* ------------------------------------------------------------------------------
Xcontrol pre_n wl_en we speed tap_a tap_b pre_b wl_gate rwl wr_en sae vdd 0 control
Xreplica rwl pre_b tap_a tap_b rbl_a rbl_b rwl_b vdd 0 replica
Xdecoder a0 a1 a2 a3 wl_gate
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 decoder

Xwrwl  rwl     0 wire_row
Xwrwlb rwl_b   0 wire_replica_row
Xwrbla rbl_a   0 wire_segment
Xwrblb rbl_b   0 wire_segment
Xwgate wl_gate 0 wire_span

* ------------------------------------------------------------------------------
* Sixteen slices, from the charge that one extracted slice takes
* ------------------------------------------------------------------------------
@LOADS@

* The row of a fast read turns round before it reaches vdd, and its peak
* moved by 80 mV with the default truncation tolerance, so trtol is 1, as
* XSPICE sets it in the macro benches.
.options trtol=1
.tran 10p @TEND@ 0 50p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata timing.data v(wl_en) v(a0) v(a1) v(a2) v(a3) v(xcontrol.win) v(rwl) v(tap_a) v(tap_b) v(sae) v(pre_b) v(wr_en) @WORDLINES@
quit 0
.endc

.end
