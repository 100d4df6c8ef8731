* ==============================================================================
* precharge.spice    bitline precharge and equalize
* ==============================================================================

.subckt precharge pre_b bl blb vdd

* precharge
* 0.6/0.15: restores 40 fF from a full write swing in about 1.5 ns at ss_cold,
* inside the 5 ns low phase, and keeps the pre_b load of 16 columns down
XMpbl  bl  pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpblb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* equalize
* 0.42/0.15: closes the read split, light on pre_b
XMeq   bl  pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends precharge
