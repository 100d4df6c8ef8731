Read energy of each block of the macro
* ==============================================================================
* energy.sp    read energy by block, fast mode
* ==============================================================================

.include $ROOT/cells/sram16x16_supplies.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/macro_ic_schematic.spice

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
* The read program of the read bench, with each block of the macro on its
* own supply, so that the figures add up to the read bench's energy.
.param period = 10n
.param high   = 5n
Vcontrol   vdd_control   0 {vdd}
Vreplica   vdd_replica   0 {vdd}
Vdecoder   vdd_decoder   0 {vdd}
Varray     vdd_array     0 {vdd}
Vprecharge vdd_precharge 0 {vdd}
Vwrite     vdd_write     0 {vdd}
Vsense     vdd_sense     0 {vdd}
Vbench     vbench        0 {vdd}
Vclock clock_source 0 PULSE(0 {vdd} 5n 100p 100p {high - 100p} {period})
Rclock clock_source clock 100

* ------------------------------------------------------------------------------
* Sequencer, checker and macro
* ------------------------------------------------------------------------------
Xharness clock a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ we speed pre_n wl_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ done vbench 0 harness program=2

Xmacro a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ we speed pre_n wl_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd_control vdd_replica vdd_decoder vdd_array vdd_precharge vdd_write vdd_sense 0
+ sram16x16_supplies

* the fast reads end well before the read program does
.tran 20p {5n + 9*period} 0 50p

* ------------------------------------------------------------------------------
* Energy of each block over the fast reads
* ------------------------------------------------------------------------------
* A cycle starts where wl_en rises and lasts one clock period. Fast reads are
* the cycles with speed high and we low in the middle of the window, without
* the skewed address. Each block's charge over such a cycle, times vdd, is
* averaged over the fast reads.
.control
save v(wl_en) v(we) v(speed) v(xharness.skew_ramp) v(vbench)
+ i(vcontrol) i(vreplica) i(vdecoder) i(varray) i(vprecharge) i(vwrite) i(vsense)
run

* Every measure is sent to /dev/null, so that only the figures are printed.
let supply = v(vbench)[length(time) - 1]
let half   = supply / 2
let stop   = time[length(time) - 1]
let blocks = vector(7) * 0
let reads  = 0

* clock period from the first two windows
let first  = -1
let second = -1
meas tran first when v(wl_en)=$&half rise=1 > /dev/null
meas tran second when v(wl_en)=$&half rise=2 > /dev/null
if first < 0 or second <= first
  echo energy: fewer than two wordline windows in the run
  quit 1
end
let period = second - first
let cycles = floor((stop - first) / period)

let edge = 1
while edge <= cycles
  let start = -1
  let close = -1
  meas tran start when v(wl_en)=$&half rise=$&edge > /dev/null
  meas tran close when v(wl_en)=$&half fall=1 td=$&start > /dev/null
  if start < 0 or close <= start
    echo energy: window $&edge not found
    quit 1
  end
  let middle = (start + close) / 2
  meas tran write find v(we) at=$&middle > /dev/null
  meas tran fast find v(speed) at=$&middle > /dev/null
  meas tran skewed find v(xharness.skew_ramp) at=$&middle > /dev/null
  if fast > half and write < half and skewed < half
    let end = start + period
    meas tran charge0 integ i(vcontrol) from=$&start to=$&end > /dev/null
    meas tran charge1 integ i(vreplica) from=$&start to=$&end > /dev/null
    meas tran charge2 integ i(vdecoder) from=$&start to=$&end > /dev/null
    meas tran charge3 integ i(varray) from=$&start to=$&end > /dev/null
    meas tran charge4 integ i(vprecharge) from=$&start to=$&end > /dev/null
    meas tran charge5 integ i(vwrite) from=$&start to=$&end > /dev/null
    meas tran charge6 integ i(vsense) from=$&start to=$&end > /dev/null
    let blocks[0] = blocks[0] + charge0
    let blocks[1] = blocks[1] + charge1
    let blocks[2] = blocks[2] + charge2
    let blocks[3] = blocks[3] + charge3
    let blocks[4] = blocks[4] + charge4
    let blocks[5] = blocks[5] + charge5
    let blocks[6] = blocks[6] + charge6
    let reads = reads + 1
  end
  let edge = edge + 1
end

if reads < 2
  echo energy: fewer than two fast reads in the run
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let energy = -1e12 * supply * blocks / reads
let energy_control_pj   = energy[0]
let energy_replica_pj   = energy[1]
let energy_decoder_pj   = energy[2]
let energy_array_pj     = energy[3]
let energy_precharge_pj = energy[4]
let energy_write_pj     = energy[5]
let energy_sense_pj     = energy[6]
let energy_total_pj     = energy[0] + energy[1] + energy[2] + energy[3] + energy[4] + energy[5] + energy[6]
echo energy_reads = $&reads
echo energy_control_pj = $&energy_control_pj
echo energy_replica_pj = $&energy_replica_pj
echo energy_decoder_pj = $&energy_decoder_pj
echo energy_array_pj = $&energy_array_pj
echo energy_precharge_pj = $&energy_precharge_pj
echo energy_write_pj = $&energy_write_pj
echo energy_sense_pj = $&energy_sense_pj
echo energy_total_pj = $&energy_total_pj
quit 0
.endc

.end
