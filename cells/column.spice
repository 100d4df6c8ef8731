* ==============================================================================
* column.spice    bit column: cells, precharge, write driver, sense
* ==============================================================================

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wr_en din sae dout
+ bl blb vdd vss

* cells
x0     wl0  bl blb vdd vss bitcell
x1     wl1  bl blb vdd vss bitcell
x2     wl2  bl blb vdd vss bitcell
x3     wl3  bl blb vdd vss bitcell
x4     wl4  bl blb vdd vss bitcell
x5     wl5  bl blb vdd vss bitcell
x6     wl6  bl blb vdd vss bitcell
x7     wl7  bl blb vdd vss bitcell
x8     wl8  bl blb vdd vss bitcell
x9     wl9  bl blb vdd vss bitcell
x10    wl10 bl blb vdd vss bitcell
x11    wl11 bl blb vdd vss bitcell
x12    wl12 bl blb vdd vss bitcell
x13    wl13 bl blb vdd vss bitcell
x14    wl14 bl blb vdd vss bitcell
x15    wl15 bl blb vdd vss bitcell

* periphery
Xpre   pre_b bl blb vdd precharge
Xwrite wr_en din bl blb vss vdd write_driver
Xsense bl blb sae dout vdd vss sense_amp

.ends column
