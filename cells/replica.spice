* ==============================================================================
* replica.spice    two-segment replica bitline with detector taps
* ==============================================================================
* The dummy cells repeat the bitcell's devices and sizes, which they must
* track, with the storage nodes tied so that no state has to be set.

* ------------------------------------------------------------------------------
* Dummy cell that holds 0 and pulls the segment down
* ------------------------------------------------------------------------------
.subckt replica_pull wl rbl vdd vss
XMax0 rbl wl  q   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpd0 q   vdd vss vss sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMpu0 q   vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30 ad=0.122 as=0.122 pd=1.42 ps=1.42
* far half, a wordline load only
XMax1 vdd wl  vdd vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends replica_pull

* ------------------------------------------------------------------------------
* Dummy cell that holds 1 with its wordline off, a bitline load
* ------------------------------------------------------------------------------
.subckt replica_load rbl vdd vss
XMax0 rbl vss q   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpd0 q   vss vss vss sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMpu0 q   vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends replica_load

* ------------------------------------------------------------------------------
* Access gate, the wordline load of a cell not in the segment
* ------------------------------------------------------------------------------
.subckt replica_gate wl vss
XMax0 vss wl  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends replica_gate

* ------------------------------------------------------------------------------
* Segment A, 8 cells, 3 of them pulling, with precharge and detector
* ------------------------------------------------------------------------------
.subckt replica_segment wl pre_b rbl tap vdd vss

* pulling cells, kA = 3
Xc0 wl rbl vdd vss replica_pull
Xc1 wl rbl vdd vss replica_pull
Xc2 wl rbl vdd vss replica_pull

* load cells
Xc3 rbl vdd vss replica_load
Xc4 rbl vdd vss replica_load
Xc5 rbl vdd vss replica_load
Xc6 rbl vdd vss replica_load
Xc7 rbl vdd vss replica_load

* rest of a row's 32 access gates
Xg0  wl vss replica_gate
Xg1  wl vss replica_gate
Xg2  wl vss replica_gate
Xg3  wl vss replica_gate
Xg4  wl vss replica_gate
Xg5  wl vss replica_gate
Xg6  wl vss replica_gate
Xg7  wl vss replica_gate
Xg8  wl vss replica_gate
Xg9  wl vss replica_gate
Xg10 wl vss replica_gate
Xg11 wl vss replica_gate
Xg12 wl vss replica_gate
Xg13 wl vss replica_gate
Xg14 wl vss replica_gate
Xg15 wl vss replica_gate
Xg16 wl vss replica_gate
Xg17 wl vss replica_gate
Xg18 wl vss replica_gate
Xg19 wl vss replica_gate
Xg20 wl vss replica_gate
Xg21 wl vss replica_gate
Xg22 wl vss replica_gate
Xg23 wl vss replica_gate
Xg24 wl vss replica_gate
Xg25 wl vss replica_gate

* precharge, one side of the column's set
XMpc rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* detector, trips near mid-rail
XMdn tap rbl   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdp tap rbl   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends replica_segment

* ------------------------------------------------------------------------------
* Segment B, 8 pulling cells, with precharge and detector
* ------------------------------------------------------------------------------
* Every cell pulls and the wordline carries no dummy gates. Segment B fires
* in fast reads too, and the two inverters from tap_a already add the delay
* of a segment, so a copy of segment A gave 2.6 times the fast split.
.subckt replica_segment_b wl pre_b rbl tap vdd vss

* pulling cells, kB = 8
Xc0 wl rbl vdd vss replica_pull
Xc1 wl rbl vdd vss replica_pull
Xc2 wl rbl vdd vss replica_pull
Xc3 wl rbl vdd vss replica_pull
Xc4 wl rbl vdd vss replica_pull
Xc5 wl rbl vdd vss replica_pull
Xc6 wl rbl vdd vss replica_pull
Xc7 wl rbl vdd vss replica_pull

* precharge, one side of the column's set
XMpc rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* detector, trips near mid-rail
XMdn tap rbl   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdp tap rbl   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends replica_segment_b

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------
.subckt replica rwl pre_b tap_a tap_b rbl_a rbl_b rwl_b vdd vss

* segment A on rwl
Xa rwl   pre_b rbl_a tap_a vdd vss replica_segment

* wordline driver of segment B from tap_a, 16 access gates
XMbn0 tap_an tap_a  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp0 tap_an tap_a  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMbn1 rwl_b  tap_an vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMbp1 rwl_b  tap_an vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* segment B on rwl_b
Xb rwl_b pre_b rbl_b tap_b vdd vss replica_segment_b
.ends replica
