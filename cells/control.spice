* ==============================================================================
* control.spice    precharge, wordline, write and sense-enable timing
* ==============================================================================

.subckt control pre_n wl_en we speed tap_a tap_b pre_b wl_gate rwl wr_en sae
+ vdd vss

* input inverters
XMspdn     speed_b speed    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMspdp     speed_b speed    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* precharge release, held while any of rwl, wr_en or the row copy is high
* four pfets in series, so 2 um each; the rising pre_b comes through the nfets
XMpren0    pre_bn  pre_n    vss     vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpren1    pre_bn  rwl      vss     vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpren2    pre_bn  wr_en    vss     vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpren3    pre_bn  wl_track vss     vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMprep0    pre_s1  pre_n    vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMprep1    pre_s2  rwl      pre_s1  vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMprep2    pre_s3  wr_en    pre_s2  vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMprep3    pre_bn  wl_track pre_s3  vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* pre_b driver: 16 precharge sets of three PMOS gates and the replica, about 130 fF
XMprbn     pre_b   pre_bn   vss     vss  sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XMprbp     pre_b   pre_bn   vdd     vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58

* row window, wl_en after precharge is off
XMwinn0    win_n   wl_en    win_s   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwinn1    win_s   pre_b    vss     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwinp0    win_n   wl_en    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwinp1    win_n   pre_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* address settle delay, rising edge only
* Four long-channel inverters hold the window back until the latched address
* has passed the predecoders, with the 0.35 ns output skew of the sequencer,
* also at ff_hot where the gate delays alone are too short. The window still
* closes one stage after win_n.
XMdl0n     dly1    win_n    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdl0p     dly1    win_n    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdl1n     dly2    dly1     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdl1p     dly2    dly1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdl2n     dly3    dly2     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdl2p     dly3    dly2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdl3n     win_dn  dly3     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdl3p     win_dn  dly3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26

* window, true polarity, NOR of the window and its delayed copy
XMwtn0     win     win_n    vss     vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMwtn1     win     win_dn   vss     vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMwtp0     win     win_n    wt_s    vdd  sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XMwtp1     wt_s    win_dn   vdd     vdd  sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58

* rwl driver, a copy of the row driver
* Two stages from win, like wl_gate, so that rwl leads the row by the four
* stages of the decoder.
XMrw0n     rwl_n   win      vss     vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMrw0p     rwl_n   win      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMrwln     rwl     rwl_n    vss     vss  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMrwlp     rwl     rwl_n    vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58

* wl_gate, closed by the selected tap in a read
* OAI21: low while the window is open and either no tap is selected yet
* (sel_n high) or the cycle writes
XMwgn0     wgb     sel_n    wg_m    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwgn1     wgb     we       wg_m    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwgn2     wg_m    win      vss     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwgp0     wgb     win      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* 4.0 um pair: the rising wgb closes the row, so it is sized with the sae path
XMwgp1     wgb     sel_n    wg_s    vdd  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XMwgp2     wg_s    we       vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
* eight predecoder and 16 row gate inputs with the span wire, about 110 fF
* The falling edge closes every row in a read, and each 10 ps it saves
* spares about 30 mV of bitline swing, so the nfet is the wider side.
XMwgdn     wl_gate wgb      vss     vss  sky130_fd_pr__nfet_01v8 w=5.0  l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
XMwgdp     wl_gate wgb      vdd     vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58

* row copy for the falling edge, four stages against the two that close a row
XMtrk0n    trk1    wl_gate  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtrk0p    trk1    wl_gate  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtrk1n    trk2    trk1     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtrk1p    trk2    trk1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtrk2n    trk3    trk2     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtrk2p    trk3    trk2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtrk3n    wl_track trk3     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtrk3p    wl_track trk3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap select, speed 1 takes tap_a
XMseln0    sel_n   speed    sels1   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMseln1    sels1   tap_a    vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMseln2    sel_n   speed_b  sels2   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMseln3    sels2   tap_b    vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMselp0    selt    speed    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMselp1    selt    tap_a    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMselp2    sel_n   speed_b  selt    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMselp3    sel_n   tap_b    selt    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* read gate, no sense enable in a write or once the window closes
* sae falls with the window and not with the replica's precharge, so the
* amplifier resets and its inputs rejoin the bitlines early in the low
* phase. Held until the replica had precharged, sae fell about 2 ns after
* the window at ss_cold, and the inputs carried the last decision into the
* next read.
* sel_n pfet 3.0 next to fire, the static we and win_n pfets 6.0: the pull-up
* of two 3.0 pfets in series, with no more load on sel_n
XMfirn0    fire    sel_n    vss     vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMfirn1    fire    we       vss     vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMfirn2    fire    win_n    vss     vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMfirp0    fire    sel_n    fir_s   vdd  sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XMfirp1    fir_s   we       fir_t   vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
XMfirp2    fir_t   win_n    vdd     vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58

* sae driver, two stages into 16 drawn slices
* The slices' own sae wiring (4.3 fF each) and gates come to about 250 fF,
* so a 16 um last stage rises in about 0.3 ns at ss_cold.
XMsae0n    sae_n   fire     vss     vss  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMsae0p    sae_n   fire     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XMsae1n    sae     sae_n    vss     vss  sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
XMsae1p    sae     sae_n    vdd     vdd  sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58

* write enable, the delayed window in a write
* The write drivers take the window after the address settle delay, like the
* rows, because we and din may trail wl_en by the sequencer's output skew and
* an early wr_en pulls a bitline of the row that is still selected.
* NAND 1.5/0.15 both ways: one stage into the wr_en driver
XMwren0    wre_n   win      wre_s   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwren1    wre_s   we       vss     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwrep0    wre_n   win      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwrep1    wre_n   we       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wr_en driver, 16 write drivers of two 2.0 um gates
XMwr1n     wr_en   wre_n    vss     vss  sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XMwr1p     wr_en   wre_n    vdd     vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58

.ends control
