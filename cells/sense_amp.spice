* ==============================================================================
* sense_amp.spice    StrongARM sense amplifier with output latch
* ==============================================================================

.subckt sense_amp bl blb sae dout vdd vss

* ------------------------------------------------------------------------------
* Isolation
* ------------------------------------------------------------------------------
* The isolation opens once the latch has decided (sa or sb high), not on the
* sae edge. Floating input gates follow their sources through Cgs as the tail
* falls, which slowed the decision past 1 ns and let the isolation Vth set
* 0.15 mV of offset per mV.
* 1.0/0.5: its Ron lets the input gates sag with the kick as the tail falls,
* which lowers the input overdrive and the referred offset of the cross
* nfets, and its gates switch in every read, so it is no wider
XMisa  inp  iso bl   vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMisb  inn  iso blb  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* tail
* 2.0/0.15 in two 1.0 fingers about the input pair's tail: the input pair sets
* the current, a wider tail only loads sae
XMtl0  tail sae vss  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtl1  tail sae vss  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* two 2.0/1.0 fingers a side: 2.8 mV pair sigma and a low current density.
* With the cross nfets' own offset largely cancelled (reset below), a third
* less gate area than 3.0/1.0 saves its channel charge in every read.
XMia0  xa   inp tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMia1  xa   inp tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib0  xb   inn tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib1  xb   inn tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled nfets
* Low Vt, so that xa and xb rest high enough for the input pair to stay off
* with the bitlines at or above vdd. With regular nfets the input pair joined
* xa and xb through the tail before sae, which undid the cancellation below
* and let this pair's mismatch reach the bitlines at up to 0.9 mV per mV.
* two 2.0/0.25 fingers a side: 7.7 mV pair sigma at under 0.2 mV per mV
XMna0  oa   ob  xa   vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMna1  oa   ob  xa   vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnb0  ob   oa  xb   vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnb1  ob   oa  xb   vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pfets
* two 0.5/0.3 fingers a side: 15 mV pair sigma, acts only late in
* regeneration
XMpa0  oa   ob  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpa1  oa   ob  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpb0  ob   oa  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpb1  ob   oa  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset, latch nodes only
* xa and xb are left to recharge through the cross nfets to a threshold
* below vdd, so each cross nfet starts the next decision at its own
* threshold and its Vth mismatch largely cancels. Reset to vdd, they cost
* about 48 fJ a decision and a third more offset.
* 0.5/0.15: restores oa and ob, and through them xa and xb, within the
* precharge phase at ss_cold
XMroa  oa   sae vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
XMrob  ob   sae vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* buffers
* Equal inverter loads on oa and ob whatever the latch holds. A NAND latch
* driven straight from oa and ob loaded them by the stored bit and gave
* +-2.4 mV of hysteresis at tt.
* 0.5/0.15 and 1.0/0.15: small load on the latch nodes
XMban  sa   oa  vss  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbap  sa   oa  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMbbn  sb   ob  vss  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbbp  sb   ob  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* SR latch, sa high sets q
* NOR pair at minimum width, nothing fights a set or reset
XMsp0  q    sb  sq   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsp1  sq   qb  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsn0  q    sb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn1  q    qb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrp0  qb   sa  sqb  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMrp1  sqb  q   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMrn0  qb   sa  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrn1  qb   q   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* isolation control, off once either side is set, on again with sae low
* The isolation reopens as sae falls rather than after sa and sb reset. The
* reset lifts the floating input gates above vdd, and through the long
* isolation they settled too late for the next decision (2.1 mV of
* hysteresis at ss_cold).
* minimum OAI21 and inverter, delay does not matter here
XMip0  iso_m sa    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMip1  iso_n sb    iso_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMip2  iso_n sae   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMin0  iso_n sa    iso_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMin1  iso_n sb    iso_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMin2  iso_s sae   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMiop  iso   iso_n vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMion  iso   iso_n vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output stage
* 1.5/0.15 and 0.75/0.15: a kit buffer and 10 fF of wire, within
* the decision time at ss_cold
XMop   dout qb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMon   dout qb  vss  vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08

.ends sense_amp
