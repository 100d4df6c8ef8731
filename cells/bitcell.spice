* ==============================================================================
* bitcell.spice    6T SRAM bitcell
* ==============================================================================

.subckt bitcell wl bl blb vdd vss

* storage inverters
* pull-down 1.0/0.15: twice the minimum area for mismatch, cell ratio 5.6 for read margin
XMpd0 q   qb vss vss sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMpd1 qb  q  vss vss sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* pull-up hvt 0.42/0.30: twice the minimum area, weak so that the access device writes
XMpu0 q   qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpu1 qb  q  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30 ad=0.122 as=0.122 pd=1.42 ps=1.42

* access
* 0.42/0.35: over twice the minimum area, long to slow the bitline and raise read margin
XMax0 bl  wl q   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMax1 blb wl qb  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bitcell
