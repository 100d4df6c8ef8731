* ==============================================================================
* write_driver.spice    bitline write driver
* ==============================================================================

.subckt write_driver wr_en din bl blb vss vdd

* data inverse
* minimum inverter, drives only the bl-side data gate
XMinvn din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMinvp din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bl pull-down, din = 0
* enable device on the bitline side, so an idle driver adds one drain only
* 2.0/0.15 each: the stack overpowers the cell pull-up at fs_hot within 2 ns
XMblen  bl   wr_en nbl  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbldat nbl  din_b vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* blb pull-down, din = 1
XMbben  blb  wr_en nblb vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbbdat nblb din   vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends write_driver
