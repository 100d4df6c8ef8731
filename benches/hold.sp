Long high phase after a read, control and replica
* ==============================================================================
* hold.sp    sense enable held through a 20 us high phase
* ==============================================================================

.include $ROOT/cells/wires.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Sequencer outputs through kit buffers
* ------------------------------------------------------------------------------
* A fast read and a robust read, each with the clock high for 20 us, so that
* leakage has time to lift a floating replica segment.
Vwindow window_source 0 pwl(0 0 10n 0 10.1n {vdd} 20010n {vdd} 20010.1n 0
+                           20030n 0 20030.1n {vdd} 40030n {vdd} 40030.1n 0)
Vspeed  speed_source  0 pwl(0 {vdd} 20020n {vdd} 20020.1n 0)
Rwindow window_source window_in 100
Rspeed  speed_source  speed_in  100
Xpre_n  window_in 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_4
Xwl_en  window_in 0 0 vbench vbench wl_en sky130_fd_sc_hd__buf_4
Xspeed  speed_in  0 0 vbench vbench speed sky130_fd_sc_hd__buf_4
Vwe     we 0 0

* ------------------------------------------------------------------------------
* Control and replica with their wire loads
* ------------------------------------------------------------------------------
Xcontrol pre_n wl_en we speed tap_a tap_b pre_b wl_gate rwl wr_en sae vdd 0 control
Xreplica rwl pre_b tap_a tap_b rbl_a rbl_b rwl_b vdd 0 replica
Xwrwl  rwl     0 wire_row
Xwrwlb rwl_b   0 wire_replica_row
Xwrbla rbl_a   0 wire_segment
Xwrblb rbl_b   0 wire_segment
Xwsae  sae     0 wire_slices_sae
Xwpre  pre_b   0 wire_slices_control
Xwwr   wr_en   0 wire_slices_control
Xwgate wl_gate 0 wire_span

* ------------------------------------------------------------------------------
* The 16 sense amplifiers as the sae load
* ------------------------------------------------------------------------------
Vheld blb_held 0 {vdd - 0.2}
Xsense0 vdd blb_held sae dout0 vdd 0 sense_amp
Xsense1 vdd blb_held sae dout1 vdd 0 sense_amp
Xsense2 vdd blb_held sae dout2 vdd 0 sense_amp
Xsense3 vdd blb_held sae dout3 vdd 0 sense_amp
Xsense4 vdd blb_held sae dout4 vdd 0 sense_amp
Xsense5 vdd blb_held sae dout5 vdd 0 sense_amp
Xsense6 vdd blb_held sae dout6 vdd 0 sense_amp
Xsense7 vdd blb_held sae dout7 vdd 0 sense_amp
Xsense8 vdd blb_held sae dout8 vdd 0 sense_amp
Xsense9 vdd blb_held sae dout9 vdd 0 sense_amp
Xsense10 vdd blb_held sae dout10 vdd 0 sense_amp
Xsense11 vdd blb_held sae dout11 vdd 0 sense_amp
Xsense12 vdd blb_held sae dout12 vdd 0 sense_amp
Xsense13 vdd blb_held sae dout13 vdd 0 sense_amp
Xsense14 vdd blb_held sae dout14 vdd 0 sense_amp
Xsense15 vdd blb_held sae dout15 vdd 0 sense_amp

.tran 10p 40040n 0 20n

.control
save v(wl_en) v(sae)
run
set wr_vecnames
set wr_singlescale
wrdata hold.data v(wl_en) v(sae)
.endc
.end
