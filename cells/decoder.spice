* ==============================================================================
* decoder.spice    static CMOS 4-to-16 row decoder
* ==============================================================================

* ------------------------------------------------------------------------------
* Address buffer, true and complement
* ------------------------------------------------------------------------------
.subckt decoder_buffer a at ab vdd vss
* first stage light, so the pin load stays one small gate
XMn0 ab a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp0 ab a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* second stage drives two NAND3 inputs and the complement's inverter
XMn1 at ab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMp1 at ab vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends decoder_buffer

* ------------------------------------------------------------------------------
* Predecoder gate, NAND3 with wl_gate and an output inverter
* ------------------------------------------------------------------------------
.subckt decoder_predecode x y gate p vdd vss
* three in series, so 3x the unit nfet
XMn0 pb   gate n1  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
XMn1 n1   y    n2  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
XMn2 n2   x    vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1
XMp0 pb   gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMp1 pb   y    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMp2 pb   x    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* drives four row NAND2 inputs along the array edge
XMn3 p    pb   vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMp3 p    pb   vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends decoder_predecode

* ------------------------------------------------------------------------------
* Row gate and wordline driver
* ------------------------------------------------------------------------------
* wl_gate reaches every row gate as well as the predecoders. The row opens
* when its predecoded lines arrive, and closes two stages after wl_gate falls,
* which cuts the bitline swing after sae.
.subckt decoder_row p q gate wl vdd vss
* three in series; wl_gate nearest the output, since it closes the row
XMn0 wb gate n1  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMn1 n1 p    n2  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMn2 n2 q    vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 2.0 um on wl_gate: it lifts wb as the read closes the row
XMp0 wb gate vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMp1 wb p    vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMp2 wb q    vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* 32 access gates and 7 fF of wire, about 60 fF, in one stage of fanout 6
* The nfet is 3.0 um because the falling wordline ends the bitline swing.
XMn3 wl wb   vss vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XMp3 wl wb   vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
.ends decoder_row

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------
.subckt decoder a0 a1 a2 a3 wl_gate wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* address buffers
Xb0 a0 a0t a0b vdd vss decoder_buffer
Xb1 a1 a1t a1b vdd vss decoder_buffer
Xb2 a2 a2t a2b vdd vss decoder_buffer
Xb3 a3 a3t a3b vdd vss decoder_buffer

* low predecoder, a1 a0
Xl0 a0b a1b wl_gate l0 vdd vss decoder_predecode
Xl1 a0t a1b wl_gate l1 vdd vss decoder_predecode
Xl2 a0b a1t wl_gate l2 vdd vss decoder_predecode
Xl3 a0t a1t wl_gate l3 vdd vss decoder_predecode

* high predecoder, a3 a2
Xh0 a2b a3b wl_gate h0 vdd vss decoder_predecode
Xh1 a2t a3b wl_gate h1 vdd vss decoder_predecode
Xh2 a2b a3t wl_gate h2 vdd vss decoder_predecode
Xh3 a2t a3t wl_gate h3 vdd vss decoder_predecode

* rows
Xr0  l0 h0 wl_gate wl0  vdd vss decoder_row
Xr1  l1 h0 wl_gate wl1  vdd vss decoder_row
Xr2  l2 h0 wl_gate wl2  vdd vss decoder_row
Xr3  l3 h0 wl_gate wl3  vdd vss decoder_row
Xr4  l0 h1 wl_gate wl4  vdd vss decoder_row
Xr5  l1 h1 wl_gate wl5  vdd vss decoder_row
Xr6  l2 h1 wl_gate wl6  vdd vss decoder_row
Xr7  l3 h1 wl_gate wl7  vdd vss decoder_row
Xr8  l0 h2 wl_gate wl8  vdd vss decoder_row
Xr9  l1 h2 wl_gate wl9  vdd vss decoder_row
Xr10 l2 h2 wl_gate wl10 vdd vss decoder_row
Xr11 l3 h2 wl_gate wl11 vdd vss decoder_row
Xr12 l0 h3 wl_gate wl12 vdd vss decoder_row
Xr13 l1 h3 wl_gate wl13 vdd vss decoder_row
Xr14 l2 h3 wl_gate wl14 vdd vss decoder_row
Xr15 l3 h3 wl_gate wl15 vdd vss decoder_row

.ends decoder
