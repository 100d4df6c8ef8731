Write margin of the bitcell
* ==============================================================================
* write_margin.sp    bitline write trip point of the bitcell
* ==============================================================================

.param ramp = 1600n

* ------------------------------------------------------------------------------
* Cell with the wordline open
* ------------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vwl  wl  0 {vdd}
Xdut wl bl blb vdd 0 bitcell
.ic v(xdut.q)={vdd} v(xdut.qb)=0

* ------------------------------------------------------------------------------
* Bitline ramps
* ------------------------------------------------------------------------------
* Each bitline falls slowly enough for the cell to follow its DC trip point,
* first bl (writes q low), then blb (writes q high again), so one mismatch
* draw is written from both sides. The margin is the lower of the two
* bitline voltages at which q and qb cross. A 200 ns ramp read 8 mV low at
* fs_hot against 1600 ns, and 800 ns read 2 mV low.
Vbl  bl_drive  0 pwl(0 {vdd} 10n {vdd} {10n+ramp} 0 {20n+ramp} 0 {30n+ramp} {vdd})
Vblb blb_drive 0 pwl(0 {vdd} {40n+ramp} {vdd} {40n+2*ramp} 0 {50n+2*ramp} 0 {60n+2*ramp} {vdd})
Rbl  bl_drive  bl  100
Rblb blb_drive blb 100

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.1n 3280n 0 0.4n
wrdata margin.data v(bl) v(blb) v(xdut.q) v(xdut.qb)
.endc

.end
