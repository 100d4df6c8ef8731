===========================
SRAM16X16 macro datasheet
===========================

1. Design
=========

SRAM16X16 stores 16 words of 16 bits in a 6T array on SKY130 and runs from
1.62 to 1.98 V over -40 to 105 C. Every bit column has its own StrongARM
sense amplifier, so a read fires all 16 amplifiers together and there is no
column multiplexer. A replica bitline of 16 dummy cells in two segments times
the sense enable (``sae``). Its wordline skips the address decoder, so the
split at ``sae`` is set by the ratio of replica to bitline capacitance and not
by the cell current. The speed pin selects the first replica tap (fast mode)
or the second (robust mode), and robust mode waits for at least twice the
fast split. Everything after the sequencer's registers is transistors,
including the replica, the mode selection and the ``sae`` driver.

The macro is placed behind the sequencer (``rtl/sram_sequencer.sv``), which
registers the request on the rising clock edge and drives the macro's
control pins. The macro's own pins are listed below
(``cells/sram16x16.spice``).

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 68

   * - Pin
     - Direction
     - Width
     - Description
   * - ``a0`` to ``a3``
     - input
     - 4
     - Word address, from the sequencer's ``addr_q``
   * - ``d0`` to ``d15``
     - input
     - 16
     - Write data, from ``din_q``
   * - ``we``
     - input
     - 1
     - Write enable, from ``we_q`` (1 writes)
   * - ``speed``
     - input
     - 1
     - Mode, from ``speed_q`` (1 fast, 0 robust)
   * - ``pre_n``
     - input
     - 1
     - Precharge release, high for the high phase of an enabled cycle
   * - ``wl_en``
     - input
     - 1
     - Wordline window, high for the high phase of an enabled cycle
   * - ``q0`` to ``q15``
     - output
     - 16
     - Read data, held until the next read
   * - ``vdd``
     - supply
     - 1
     - 1.62 to 1.98 V
   * - ``vss``
     - supply
     - 1
     - Ground

The sequencer's ports are given in the next table. Every output comes from a
flip-flop, and the window outputs are cleared by a falling-edge flip-flop,
never by gating the clock.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 68

   * - Port
     - Direction
     - Width
     - Description
   * - ``clk``
     - input
     - 1
     - Clock, rising edge starts an access
   * - ``rst_n``
     - input
     - 1
     - Asynchronous reset, active low. Clears every register, holds
       precharge on and the wordline closed, and leaves robust mode selected
   * - ``en``
     - input
     - 1
     - Access enable. A cycle with ``en`` low leaves the array precharged
   * - ``we``
     - input
     - 1
     - Write enable
   * - ``speed``
     - input
     - 1
     - Mode for this access (1 fast, 0 robust)
   * - ``addr``
     - input
     - 4
     - Word address
   * - ``din``
     - input
     - 16
     - Write data
   * - ``addr_q``, ``din_q``, ``we_q``, ``speed_q``
     - output
     - 22
     - Registered request, to ``a``, ``d``, ``we`` and ``speed``
   * - ``pre_n``, ``wl_en``
     - output
     - 2
     - Access window, to the macro pins of the same name

2. Operation
============

At the rising clock edge the sequencer raises ``pre_n`` and ``wl_en`` and
changes the registered address. Precharge turns off, and the row gate
(``wl_gate``) opens once the address has settled at the predecoders. In a
read the replica wordline ``rwl`` discharges segment A while the decoded row
discharges one bitline of each column. The tap selected by ``speed`` raises
``sae`` and closes the row, which bounds the bitline swing. The amplifiers
decide and set their output latches, which hold ``q`` through precharge,
writes and idle cycles. In a write the write drivers pull one bitline of each
column low, ``sae`` stays low and the row stays open until the falling edge.
At the falling edge ``pre_n`` and ``wl_en`` fall, ``sae`` falls with the
row window, and precharge restores the bitlines and both replica segments
once ``rwl`` and the write enable are low. The control gates ``sae`` with the
window itself (a NOR of the tap select, ``we`` and the inverted window), so
the amplifiers reset at the start of the low phase and their inputs have
followed the bitlines back to the supply before the next read opens its row.
Held until the replica had precharged, as in the first three releases,
``sae`` fell about 2 ns after the window at ss_cold, and a fast read right
after a robust read of the complement returned the previous word at a 6 ns
cycle (Design failures, section 13).

The waveform below shows a read followed by a write.

.. code-block:: text

                 read (speed = 1)                 write
    clk      ___/~~~~~~~~~~~~~~~~~~~~\__________/~~~~~~~~~~~~~~~~~~~~\_________
    pre_n    ___/~~~~~~~~~~~~~~~~~~~~\__________/~~~~~~~~~~~~~~~~~~~~\_________
    wl_en    ___/~~~~~~~~~~~~~~~~~~~~\__________/~~~~~~~~~~~~~~~~~~~~\_________
    a, we    ===X== A, read ======================X== B, write ================
    pre_b    ____/~~~~~~~~~~~~~~~~~~~~\__________/~~~~~~~~~~~~~~~~~~~~\________
    wl[A]    __________/~~~~~\______________________________________________
    wl[B]    _____________________________________________/~~~~~~~~~~~~\____
    sae      _______________/~~~~~~~~~\_____________________________________
    wr_en    _____________________________________________/~~~~~~~~~~~~\____
    q        ===================X== word A ===================================

The plot below is a fast and a robust read at ss_cold from the ``read``
bench, with sixteen extracted slices in the macro (run R of section 7). The
time axis starts where ``wl_en`` rises, and the row opens about 2 ns later at
this corner.

.. image:: read_ss_cold.png

At power-up the sequencer must be held in reset, with the clock low, until the
supply has settled. The ``power_up`` bench ramps the supply from 0 to vdd in
1 us at ss_cold and ff_hot, and the first write and read after it are right
at both. During the ramp the control lines float with the supply
(section 11), so no access may start before it has settled.

3. Modes
========

The ``speed`` pin is sampled with the request, so the mode can change from
one access to the next. Fast mode serves line-rate lookups. Robust mode waits
for the second replica tap and is meant for boot, low supply and cold.
Reset selects robust mode. The ``corners`` bench changes ``speed`` at every
step of its inverse pattern and reads each word in the cycle right after its
write, in both modes, with no bit wrong at any corner (run S).

Read access runs from the 50% crossing of the first registered address bit at
the macro pins to the 50% crossing of the last ``q`` bit to change, in a read
that changes every address and data bit. The split is the bitline
differential at the 50% point of ``sae``, the least over the 16 columns and
both data values, reads right after a write included. Energy is the charge
drawn from the macro's own supply over one cycle, times the supply, averaged
over the fast reads. In the benches each ``q`` drives a kit buffer and
10 fF of wire. The figures at each corner are listed below, all with sixteen
extracted slices in the macro and the stated minimum clock, 3.2 ns high in a
6 ns cycle (run S). The last column is the least split of the fast reads
that follow a robust read of the complement, which is in the least fast split
too.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Temp. (C)
     - Split fast (mV)
     - Split robust (mV)
     - Access fast (ns)
     - Access robust (ns)
     - Energy fast (pJ)
     - Fast after robust (mV)
   * - tt
     - 1.80
     - 25
     - 222
     - 705
     - 2.15
     - 2.26
     - 6.93
     - 227
   * - ss_cold
     - 1.62
     - -40
     - 174
     - 802
     - 3.09
     - 3.27
     - 5.22
     - 195
   * - sf_hot
     - 1.62
     - 105
     - 184
     - 623
     - 2.71
     - 2.83
     - 5.62
     - 190
   * - fs_hot
     - 1.62
     - 105
     - 181
     - 486
     - 2.76
     - 2.88
     - 5.90
     - 186
   * - ff_hot
     - 1.98
     - 105
     - 245
     - 700
     - 1.73
     - 1.81
     - 9.51
     - 258

Every read in the ``read`` bench was right at every corner: 192 bits and 32
bits of the skewed reads each. The robust split is 2.7 to 4.6 times the fast
split, and robust access is 0.08 to 0.18 ns longer than fast access.
Robust-mode energy is not measured. At every corner the least fast split is
a read right after a write of another row with the opposite word
(``split_fast_after_write_mv``).

4. Clock
========

The stated minimum clock, measured at ss_cold, is a 3.2 ns high phase, a
2.8 ns low phase and a 6.0 ns period, their sum. Every figure of this
datasheet that comes from a macro bench holds at that clock at every corner:
the ``read``, ``patterns`` and ``corners`` benches run at it (run S), the
``read`` program including a fast read right after a robust read of the
complement and reads right after a write of another row.

Shorter phases were tried at ss_cold with the ``read`` bench (run L,
``make clock-limits``), each with the other phase at its minimum.

.. list-table::
   :header-rows: 1

   * - High (ns)
     - Low (ns)
     - Bits wrong
     - Split fast (mV)
     - Split robust (mV)
     - Access fast (ns)
   * - 2.7
     - 2.8
     - 0 of 224
     - 173
     - 801
     - 3.09
   * - 2.4
     - 2.8
     - 0 of 224
     - 170
     - 796
     - 3.09
   * - 3.2
     - 2.2
     - 0 of 224
     - 123
     - 764
     - 3.09
   * - 3.2
     - 1.8
     - 108 of 224
     - -9.6
     - 560
     - no value

A 2.4 ns high phase still read every bit right with nearly the same splits,
so the stated high phase keeps at least 0.8 ns of margin at ss_cold. A shorter
low phase leaves the bitlines and the amplifiers' inputs short of the supply
when the next row opens. At 2.2 ns the least fast split fell from 174 to
123 mV (a read right after a write), and at 1.8 ns fast reads returned wrong
words. The 2.8 ns low phase keeps 0.6 ns of margin over the last clean run.

The benches use the clock periods below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Period (ns)
     - High phase (ns)
     - Use
   * - ``read``
     - 6
     - 3.2
     - Split, access and energy
   * - ``patterns``, ``corners``
     - 6
     - 3.2
     - Function, bits read wrong
   * - ``model`` (reference reads and timing deck)
     - 6
     - 3.2
     - Model against the transistors
   * - ``hold``
     - 40 us
     - 20 us
     - ``sae`` pulses in a long high phase
   * - ``power_up``
     - 10
     - 5.0
     - First access after the supply ramp

5. Energy by block
==================

The energy of each block in a fast read at tt is given below (run E, the
``energy`` bench). The bench runs the ``read`` bench's own deck, with sixteen
extracted slices in the macro, the same cycle and the same fast reads, and
gives each block its own supply: inside each slice the amplifier, precharge,
write driver and bitcells have their own supply pins in the extracted
netlist, so the drawn wiring of each block is in its figure. The blocks add
up to 6.931 pJ, the ``read`` bench's figure at tt (6.9305 pJ, run S), within
0.01 %. The specification's row is 6 pJ, and it is missed (section 11).

.. list-table::
   :header-rows: 1

   * - Block
     - Energy (pJ)
   * - Sense amplifiers, 16, with their drawn wiring
     - 3.979
   * - Control, including the ``sae`` driver
     - 1.901
   * - Decoder and wordlines
     - 0.436
   * - Bitline precharge
     - 0.302
   * - Replica
     - 0.224
   * - Write drivers
     - 0.088
   * - Bitcells
     - 0.000
   * - Total
     - 6.931

The extracted capacitance of each clocked net of the amplifier and of the
slice's ``sae`` line is listed below, from the slice's extraction
(``signoff extract signoff/column.toml column`` and
``python3 -m measure.capacitance``), as the sum of the wiring capacitors on
the net. Device capacitance is not in these figures. The first drawing had
21.6 fF on ``sae``, about 10 fF on each latch node and 7 to 8 fF on each input
pair drain and input.

.. list-table::
   :header-rows: 1

   * - Net
     - Role
     - Wiring (fF)
   * - ``sae``
     - sense enable, one slice's share of the line
     - 3.82
   * - ``tail``
     - tail of the input pair
     - 1.00
   * - ``xa``, ``xb``
     - input pair drains
     - 2.57, 2.60
   * - ``oa``, ``ob``
     - latch nodes
     - 3.69, 3.72
   * - ``inp``, ``inn``
     - inputs behind the isolation
     - 2.20, 2.22
   * - ``iso``, ``iso_n``
     - isolation control
     - 4.22, 0.94
   * - ``sa``, ``sb``
     - latch node buffers
     - 1.22, 1.67

The ``sae`` driver in the control is two inverters, the first of a 2 um nfet
and a 4 um pfet and the second of an 8 um nfet and a 16 um pfet, for the
sixteen slices' gates and their 61 fF of drawn line.

6. Area
=======

The column slice is drawn (``layout/column.py``) and holds sixteen bitcells,
precharge, write driver and sense amplifier.

.. image:: column_layout.png

The drawn figures and the estimates for the undrawn blocks are listed below.
The slices abut at a 4.16 um pitch, and shapes on the shared edges reach
0.185 um past it on each side. The estimates scale the slice's own density
(324.2 um2 of pitch area for 145 devices and 107.67 um of device width) by
each block's device count and by its total width, and take the larger. The
sequencer's figure is the fixed die of its flow, which is sized for its 49
pins and not for its 26 flip-flops. The redraw of the sense amplifier in
2 x 2 quads shortened the slice from 113.62 to 77.94 um.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Device width (um)
     - Size (um)
     - Area (um2)
     - Basis
   * - Column slice
     - 145
     - 107.67
     - 4.53 x 77.94
     - 353.1
     - drawn
   * - Array, 16 slices
     - 2,320
     - 1,722.7
     - 66.93 x 77.94
     - 5,216
     - drawn slice, abutted
   * - Decoder
     - 208
     - 337.5
     -
     - 1,016
     - estimate, by width
   * - Control
     - 72
     - 150.1
     -
     - 452
     - estimate, by width
   * - Replica
     - 95
     - 56.5
     -
     - 212
     - estimate, by count
   * - Sequencer
     - 26 flip-flops
     -
     - 70 x 70
     - 4,900
     - flow die
   * - Total
     -
     -
     -
     - 11,796
     - estimate, no routing between blocks

7. Figures and their sources
============================

Every figure below names its run. The runs are listed first. The circuits of
``a6f71c4`` are those of run S; the next commit changed the offset bench
alone, and run S repeats the ``read`` bench's figures of run R at ss_cold to
the last digit.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Run
     - Command
     - Scope
   * - S
     - ``.ci/run`` of commit ``ff16655`` in a fresh clone with an empty HOME (``signoff run`` of ``signoff/column.toml`` and ``signoff/sram16x16.toml``)
     - Every row at every corner of its configuration
   * - M
     - ``make offset-mismatch``
     - ``offset`` bench, 300 samples with seed 7 and 300 with seed 2027, extracted slice at the five corners, pooled, on commit ``ff16655``
   * - C
     - ``make cell-mismatch``
     - ``snm`` and ``write_margin`` benches, 300 samples with seed 7 and 300
       with seed 2027 at the five corners, schematic bitcell
   * - L
     - ``make clock-limits``
     - ``read`` bench at ss_cold with a 2.4 or 2.7 ns high phase or a 1.8 or 2.2 ns low phase, on commit ``ff16655``
   * - T
     - ``make read-tight``
     - ``read`` bench at ss_cold against a run with ``reltol=1e-4`` and a 20 ps step limit, on the circuits of ``a6f71c4``
   * - E
     - ``signoff sim benches/energy.toml energy --corner tt`` (the ``make energy`` run)
     - Energy of each block, tt, on commit ``ff16655``
   * - X
     - ``make crossings``
     - Bitcell benches at the four crossings from the third release (the bitcell has not changed), and the ``offset`` and ``read`` benches at the crossings on commit ``ff16655``
   * - R
     - ``signoff sim signoff/sram16x16.toml read --corner ss_cold``
     - The ``read`` bench at ss_cold whose waveforms section 2 plots, on commit ``a6f71c4``

The specification's rows are listed below. Run S labels every row of the
models configuration "schematic" in its own table, although its offset and
macro benches simulate the extracted column, as the pending list records.
The source column below therefore says where the column was extracted.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 16 22 6 8

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
     - Run
     - Status
   * - Sense amplifier offset sigma
     - at most 6 mV
     - 4.02 mV
     - tt, 30 samples
     - extracted slice
     - S
     - met
   * - Bitline split at ``sae``, fast
     - at least 50 mV
     - 174 mV
     - ss_cold
     - extracted slice in the macro
     - S
     - met
   * - Bitline split at ``sae``, robust
     - at least 100 mV
     - 486 mV
     - fs_hot
     - extracted slice in the macro
     - S
     - met
   * - Read access, fast
     - at most 4 ns
     - 3.09 ns
     - ss_cold
     - extracted slice in the macro
     - S
     - met
   * - Read access, robust
     - at most 7 ns
     - 3.27 ns
     - ss_cold
     - extracted slice in the macro
     - S
     - met
   * - Read SNM
     - at least 100 mV
     - 326 mV
     - sf_hot, sample 18 of 30
     - schematic cell
     - S
     - met
   * - Read energy, fast
     - at most 6 pJ
     - 6.93 pJ
     - tt
     - extracted slice in the macro
     - S
     - missed
   * - Hold leakage (stretch)
     - at most 2 uA
     - 0.037 uA
     - ff_hot
     - schematic cells
     - S
     - met
   * - Model split error
     - at most 10 %
     - 3.6 %
     - ss_cold, robust
     - model against extracted slice in the macro
     - S
     - met
   * - Model read failure, fast (stretch)
     - at most 1e-9
     - 1e-29
     - ss_cold
     - model
     - S
     - met
   * - Patterns, both modes, bits wrong
     - 0 of at least 1536
     - 0 of 1552
     - tt
     - extracted slice in the macro
     - S
     - met
   * - Checkerboard and inverse, both modes, bits wrong
     - 0 of at least 1024
     - 0 of 1040
     - every corner
     - extracted slice in the macro
     - S
     - met
   * - Sequencer bench
     - 0 failures, at least 200 checks
     - 0 of 60602
     - RTL
     - logic
     - S
     - met
   * - Sequencer reset test
     - 0 unknown outputs
     - 0
     - RTL, Icarus
     - logic
     - S
     - met
   * - Sequencer slack, slow and fast, 5% derate
     - at least 0 ns
     - 0.206 ns (hold, fast)
     - routed
     - logic
     - S
     - met
   * - Sequencer routing violations
     - 0
     - 0
     - routed
     - logic
     - S
     - met
   * - Slice DRC (KLayout and Magic) and LVS
     - 0 errors, match
     - 0, match
     - 
     - drawn slice
     - S
     - met

The project's own rows cover cases from the design reviews. Their figures are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 16 20 6

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
     - Run
   * - Write trip point, every sample
     - at least 0 mV
     - 452 mV
     - fs_hot, 30 samples
     - schematic cell
     - S
   * - Write margin sigma over mean
     - at most 0.2
     - 0.036
     - fs_hot, 30 samples
     - schematic cell
     - S
   * - Read bench, bits wrong
     - 0
     - 0 of 192
     - every corner
     - extracted slice in the macro
     - S
   * - Address, ``we`` and ``din`` 0.35 ns behind ``wl_en``, bits wrong
     - 0
     - 0 of 32
     - every corner
     - extracted slice in the macro
     - S
   * - Routed address behind ``wl_en``
     - at most 0.35 ns
     - -0.037 ns
     - routed
     - logic
     - S
   * - Extra ``sae`` pulses in a 20 us high phase
     - 0
     - 0
     - ff_hot
     - schematic control and replica, slice wiring as loads
     - S
   * - Sense amplifier offset sigma at ss_cold and ff_hot
     - at most 6 mV
     - 4.53 mV
     - ff_hot, 30 samples
     - extracted slice
     - S
   * - Sense threshold with no mismatch, previous output 0
     - within 2 mV
     - -0.82 mV
     - ff_hot
     - extracted slice
     - S
   * - Sense threshold with no mismatch, previous output 1
     - within 2 mV
     - -0.26 mV
     - ff_hot
     - extracted slice
     - S
   * - Highest wordline, ``wr_en`` or ``sae`` during a 1 us supply ramp
     - at most 10 % of vdd
     - 42.5 % (``rwl_b``)
     - ss_cold
     - extracted slice in the macro
     - S
   * - First write and read after the ramp, bits wrong
     - 0 of at least 16
     - 0 of 16
     - ss_cold, ff_hot
     - extracted slice in the macro
     - S

The characterisation figures outside CI are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Source and run
   * - Offset sigma, two 300-sample draws pooled
     - 3.07 mV tt, 2.84 mV ss_cold, 3.05 mV sf_hot, 3.13 mV fs_hot, 3.46 mV ff_hot
     - extracted slice, M
   * - Bitcell rows, two 300-sample draws at every corner
     - read SNM at least 323 mV (sf_hot), write trip point at least 413 mV
       and sigma over mean at most 0.041 (fs_hot); every sample of 3,000
       writes
     - schematic cell, C
   * - Read at shorter clock phases
     - section 4
     - extracted slice in the macro, L
   * - Read against tight step control
     - fast split 2.7 %, robust split 0.7 %, access 0.3 % from the tight run
     - extracted slice in the macro, T
   * - Energy by block
     - section 5
     - extracted slice in the macro, E
   * - Crossings
     - section 9
     - schematic cell, extracted slice, X

The offsets of the seed-7 draws are plotted below.

.. image:: offset_histogram.png

The butterfly of the nominal cell at sf_hot, the worst corner for read SNM,
is plotted below with the largest square of each lobe (third release; the
bitcell has not changed).

.. image:: read_butterfly.png

8. Eight-sigma margin
=====================

The offset is measured by the ``offset`` bench on one extracted slice whose
bitlines float as a read leaves them. The slice's own precharge is released
on the macro's timing of a fast read at ss_cold, a step through 1 fF puts the
test split on the floating bitlines 0.1 ns later, and ``sae`` rises 4.65 ns
after its previous fall and stays high to the end of the 6 ns cycle. The
decision before it is taken on a 200 mV split toward the state that the
output latch holds. The threshold is the split bl - blb at the start of
``sae`` at which the output flips, found by bisection to 0.2 mV, and the
offset is the mean of the thresholds after a 0 and after a 1.

The specification asks that the sense amplifier decide every read with at
least eight sigma of its own offset. The margin below is the least fast split
of the ``read`` bench (run S), less the larger systematic offset of the
slice with no mismatch (``offset`` bench, run S), in sigmas of the pooled
offset of two 300-sample draws, seeds 7 and 2027, of the extracted slice at
the corner (run M).

.. list-table::
   :header-rows: 1

   * - Corner
     - Split fast (mV)
     - Systematic offset (mV)
     - Pooled sigma (mV)
     - Margin (sigma)
   * - tt
     - 222
     - 0.53
     - 3.07
     - 72
   * - ss_cold
     - 174
     - 0.43
     - 2.84
     - 61
   * - sf_hot
     - 184
     - 0.75
     - 3.05
     - 60
   * - fs_hot
     - 181
     - 0.51
     - 3.13
     - 58
   * - ff_hot
     - 245
     - 0.82
     - 3.46
     - 71

Every corner holds at least 57 sigma, seven times the specification's
eight, and the least is at fs_hot, where the fast split is smallest for its
sigma. The model's own figure, ``margin_fast_sigma``, is in section 10.


9. Corner crossings
===================

The sign-off corners pair slow transistors with low supply and cold, and fast
transistors with high supply and heat. Each block's shortest bench was also
run at the crossings that the specification's ranges allow (run X), and the
results are given below. The full record is in Corner crossings, section 2.
The bitcell rows use 30 samples of the schematic cell, the offset is the
extracted slice's threshold with no mismatch, and the read figures come from
the macro with sixteen extracted slices.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_rc_low
     - ff_hot_low_supply
     - ff_cold
     - ss_hot_high_supply
   * - Transistors, supply, temperature
     - ss, 1.62 V, -40 C
     - ff, 1.62 V, 105 C
     - ff, 1.98 V, -40 C
     - ss, 1.98 V, 105 C
   * - Read SNM, worst sample (mV)
     - 395
     - 363
     - 460
     - 448
   * - Write trip point, worst sample (mV)
     - 547
     - 555
     - 754
     - 659
   * - Sense threshold, previous 0 / 1 (mV)
     - -0.43 / 0.00
     - -0.69 / -0.09
     - -0.43 / -0.26
     - -0.68 / -0.03
   * - Split fast / robust (mV)
     - 174 / 802
     - 174 / 564
     - 248 / 894
     - 251 / 644
   * - Access fast / robust (ns)
     - 3.09 / 3.27
     - 2.33 / 2.44
     - 1.48 / 1.57
     - 2.27 / 2.38
   * - Read and skew bits wrong
     - 0
     - 0
     - 0
     - 0
   * - Read energy (pJ)
     - 5.22
     - 5.91
     - 8.23
     - 8.95

Every figure meets its row at every crossing except the read energy, which
binds at tt only.


10. Model
=========

The Python model (``model/``, numpy and scipy) stands in for the transistors.
Its signal-flow view (after Efficient Verification and Virtual Prototyping of
Analog and Mixed-Signal IP and SOCs Using Behavioral Models, section 2.3)
integrates the cell read current into the bitline and the sense input behind
its isolation device over the selected row's waveform, up to ``sae``, and adds
the decoder, replica, ``sae`` and sense path delays for the access time. It
also gives the write and precharge windows, and ``signal_flow.Macro`` steps
through a sequence of reads and writes. Its statistical view (after Variability
Aware SVM Macromodel based Design Centering of Analog Circuits, section 3,
with a fitted model in place of repeated circuit runs) fits normal
distributions to 256 sampled cell currents and 30 sampled offsets of the
extracted slice, adds the sense noise and the replica's own spread, and
integrates the read-failure probability of one bit read in log space, far
below what sampling can reach. A test holds the fits against the sampled cells
and offsets. The noise is an estimate: ``.noise`` on the extracted sense
amplifier, biased part-way into its evaluation, integrated over the decision
bandwidth, because ngspice has no periodic noise analysis.

Every parameter comes from block decks that the ``model`` bench runs at the
corner through the sign-off's header and netlist: the bitcell schematic for the
read current, the extracted slice for the bitline, sense input, wordline and
``sae`` loads, the offset samples and the noise, and the control, replica and
decoder schematics for the timing. The timing deck drives its selected rows'
schematic cells and sixteen extracted slices without their bitcells on
``sae``, ``pre_b`` and ``wr_en``, at the stated minimum clock. The DC cell
current integrated into the bitline reads 9 to 11 % more split than the
drawn slice, because in a fast read ``sae`` rises before the row peaks and the
access device's channel charge, which no DC table holds, takes part of the
discharge. The model therefore takes as its nominal split that of one
extracted slice read on the timing deck's own rows, ``pre_b`` and ``sae``, and
scales it with the cell current by its integration for the statistics
(Design failures, section 16). The bench then simulates one fast and one
robust read of the macro with sixteen extracted slices as its reference. The
figures at each corner are listed below (run S).

.. list-table::
   :header-rows: 1

   * - Corner
     - Split fast, model / transistors (mV)
     - Split robust, model / transistors (mV)
     - Split error (%)
     - Access fast, model (ns)
     - Fast read failure, model
     - Noise estimate (mV)
   * - tt
     - 214 / 215
     - 716 / 696
     - 3.0
     - 2.13
     - 7e-78
     - 3.85
   * - ss_cold
     - 176 / 171
     - 827 / 798
     - 3.6
     - 3.03
     - 1e-29
     - 4.20
   * - sf_hot
     - 183 / 180
     - 623 / 628
     - 1.7
     - 2.65
     - 4e-56
     - 4.93
   * - fs_hot
     - 177 / 174
     - 490 / 477
     - 2.6
     - 2.71
     - 1e-60
     - 4.51
   * - ff_hot
     - 252 / 254
     - 707 / 696
     - 1.5
     - 1.72
     - 2e-151
     - 2.20

The split error is the worse mode's and meets the 10 % row at every corner,
at most 3.6 % (ss_cold, robust). The fast read-failure probability is at most
1e-29 per bit read, at ss_cold, against the stretch row's 1e-9. It rests on
the normal fits far beyond the sampled range. The noise estimate was 1.3 to
3.5 mV in the third release and 4.8 to 6.7 mV with the redrawn amplifier's
smaller input pair, and it is 2.2 to 4.9 mV with the low-Vt cross-coupled
nfets. It is an estimate. The planted short
access device parts the model's fast split from the macro's by 26 to 51 %
over the corners (run S's fault runs), so the fault is caught.

.. image:: model_corners.png


11. Not met and not built
=========================

The items below stand in ``signoff/pending``, so the sign-off ends SIGNOFF
OPEN.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Read energy
     - 6.93 pJ at tt against 6 pJ with sixteen extracted slices (run S).
       The redraw of the sense amplifier took it from 11.69 to 8.27 pJ, and
       three recorded attempts at the amplifier's own energy to 6.88 pJ
       (Design failures, section 15). The low-Vt cross-coupled nfets, which
       hold the offset on floating bitlines, add 0.05 pJ (section 18). The
       amplifiers take 249 fJ a decision, and their parts other than the
       input pair take at least 191 fJ of the 188 fJ that 6 pJ leaves them
       beside the other blocks at their floors.
   * - Power-up
     - The first write and read after a 1 us supply ramp are right at
       ss_cold and ff_hot, but ``rwl_b`` reaches 42.5 % of the supply at
       ss_cold and ``sae`` 27.7 % at ff_hot against 10 %. The lines float at
       a share of the supply set by their capacitance until about 0.6 V
       (Design failures, section 11).
   * - Planted replica fault
     - The fault that lets the replica tap close ``rwl`` gives 2 extra
       ``sae`` pulses in the ``hold`` bench at ff_hot (run S) but none with
       ``reltol=1e-4``, so the catch rests on the step control (Design
       failures, section 18.5).
   * - March self-test, multiplexed bank
     - Placed in a later release by the specification, not built.
   * - CI run time
     - ``.ci/run`` took 264.4 CPU-minutes against the budget of 180 (run S),
       and 79 minutes on 8 cores. The rows' five corners on sixteen
       extracted slices set most of it (Design failures, section 17).
   * - Sign-off labels
     - The sign-off's table labels the models configuration's rows
       "schematic" although the column is extracted. A macro run on the
       column schematic stops, because the initial state names extracted
       nodes, and that stands in as the check.
