* ==============================================================================
* precharge.spice    bitline precharge and equalize
* ==============================================================================

.subckt precharge pre_b bl blb vdd

* precharge
* 1.0/0.15: restores 40 fF from a full write swing well inside 5 ns at ss_cold
XMpbl  bl  pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMpblb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* equalize
* 0.5/0.15: closes the read split, light on pre_b
XMeq   bl  pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends precharge
