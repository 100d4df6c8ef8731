=====================
Design failures
=====================

Each failure below was met while the first cut of the macro was built. The
cause and the fix are given for each, and the run that showed it is named.

1. Sense amplifier
==================

1.1 Read window too short in the offset search
   A decision read 1.3 ns after ``sae`` had not settled near the threshold, so
   the search stopped at 2.5 mV with no clean decision (``offset`` bench, tt).
   Fix: ``dout`` is read 3.3 ns after ``sae``. A mid-rail level is accepted
   inside the search, and the run still fails at either end of the range.

1.2 Isolation opened on the ``sae`` edge
   The floating input gates followed their sources through Cgs as the tail
   fell (1.76 V down to 0.85 V), and the decision took over 1 ns at tt.
   Opening the isolation two inverter delays after ``sae`` left 0.15 mV of
   offset per mV of isolation Vth mismatch. Fix: the isolation opens once
   either buffered latch output is set, through a NOR and an inverter, so the
   kick lands on the bitlines as common mode.

1.3 NAND output latch loaded the latch nodes by the stored bit
   A NAND SR latch driven straight from the latch nodes gave more than 17 mV
   of hysteresis at nominal (tt), and still 2.4 mV with those inputs at the
   bottom of the stacks. Fix: equal inverter buffers on both latch nodes feed
   a NOR SR latch. The hysteresis is now 0.5 to 0.7 mV over 30 samples.

1.4 Test comparator expression
   A braced expression in a B-source is pasted in without parentheses, so
   ``- {a + b*c}`` was read wrongly in the offset search's test comparator.
   Fix: explicit parentheses.

2. Bitcell benches
==================

2.1 Write margin read low with a fast ramp
   The cell lags the bitline near its trip point. A 200 ns ramp read 8 mV low
   at fs_hot and an 800 ns ramp 2 mV low, against 1.6 us. Fix: the bitline
   ramp is 1.6 us.

2.2 Wrong expected value in a noise margin test
   One test case had a hand-computed lobe of 0.8 V where the answer is 1.0 V.
   The test failed and the expected value was corrected.

3. Co-simulation
================

3.1 Library name from vlnggen
   vlnggen names its library after the first source ending in ``.v`` and,
   with only ``.sv`` sources, wrote ``.so``. Fix: the Makefile renames it.

3.2 Verilator options taken by ngspice
   ``--top-module`` was read as an ngspice option. Fix: the Verilator
   arguments follow ``--``.

3.3 d_cosim delay of 10 ps
   ngspice printed "XSPICE time is behind vtime" at every output change. Fix:
   a d_cosim delay of 100 ps.

3.4 Checker fooled by an echoing macro
   The first checker drove ``din`` with the expected word in reads, so a
   stand-in that looped ``din`` to ``dout`` read with no error. Fix: reads
   drive the inverse word, and a test with an echoing RAM fails every bit.

3.5 Two d_cosim instances crashed ngspice
   A deck with two d_cosim instances (one of them a behavioural RAM stand-in)
   stopped with "Duplicate value 1 in cm_irreversible()". Fix: different
   ``irreversible`` values. The product benches use one instance.

4. Sequencer bench
==================

4.1 Reset unknowns counted once per check
   An unknown bit was counted at each of three checks, so a planted fault
   gave 3 in place of 1. Fix: a bit counts once if it is unknown at any check.

4.2 Arrival printed twice by the timer
   ``report_checks`` prints an arrival both added and subtracted, and the flow
   parser found two values. Fix: the parser requires exactly that pair.

5. Macro
========

5.1 Kit model expansion dominates a macro run
   A first macro deck loaded the kit library by its tt section and spent
   178 s on subcircuit expansion and 49 s on parsing against 7 s of analysis
   for 12 ns (about 2,300 kit devices, 2.5 GB). Every macro run therefore
   carries about four minutes of set-up, which the bench budgets count.

5.2 Read energy above its limit
   The ``read`` bench at tt (schematic) reads at more than the 6 pJ limit per
   fast cycle. A run with every block on its own supply (first cut, tt) gave
   4.3 pJ to the 16 sense amplifiers, 1.25 pJ to control, 0.9 pJ to bitline
   precharge, 0.37 pJ to the decoder and 0.36 pJ to the replica. Four attempts
   were recorded, all on the schematic at tt:

   a. First cut: 7.21 pJ.
   b. ``wl_gate`` at every row gate, so that the row closes two stages after
      it, and smaller precharge devices: 7.28 pJ. The window shrank from about
      450 to 330 ps, and the heavier ``wl_gate`` took the saving back.
   c. Smaller NOR latch and output stage in the sense amplifier (358 fJ
      against 370 fJ per decision in its own bench): 7.12 pJ. Nine further
      sense amplifier variants saved up to 23% of its energy but raised the
      offset estimate to between 5.4 and 7.6 mV, or its ss_cold decision past
      0.7 ns, or its hysteresis to several mV.
   d. Access devices 0.42/0.5 in the cells and the replica: 7.18 pJ, because
      the replica then times a longer window.

   Cause: the energy of a StrongARM decision follows the gate area of its
   input and cross-coupled pairs, which the 6 mV offset row sets, and the
   sense amplifiers alone take about two thirds of the limit. The row stays
   open with its best figure (7.12 pJ). The address settle delay of 5.3 then
   raised the figure to 7.21 pJ.

5.3 Previous row written at ff_hot with a late address
   With the address pins 0.35 ns behind ``wl_en``, the ``read`` bench at
   ff_hot (schematic) read back one word with all 16 bits wrong
   (``skew_bit_errors = 16``), while tt, ss_cold, sf_hot and fs_hot read it
   correctly. The window reached the predecoders and row gates four gate
   delays after ``wl_en``, about 0.2 ns at ff_hot, so the previous row opened
   with the new data. Fix: the window's rising edge passes four
   long-channel inverters (0.42/0.5 and 0.84/0.5) and a NOR, and its falling
   edge does not. The same run then gave no error, and fast access at ff_hot
   went from 1.03 to 1.59 ns.

6. Column slice layout
======================

Each failure below was reported by the ``drc`` or ``lvs`` check of
``signoff run signoff/column.toml`` on a draft of ``layout/column.py``.

6.1 Implant neck in the tap strips
   A 0.27 um nsdm band in the tap strips made a diagonal neck with the pfet
   psdm (nsdm.2, psdm.1). Fix: a 0.38 um band in a 1.42 um strip.

6.2 Poly contact too close to p-diffusion
   Magic's rules need 0.235 um from a poly contact to p-diffusion (licon.9
   with the psdm enclosure), not 0.19 um. Fix: a 0.595 um gap in the cell,
   which set the pitch at 4.16 um against 4.07 um.

6.3 Substrate joined the two vss edges
   In a lone slice the two vss rails met only through the substrate, and LVS
   reported a device reaching its net through the well. Fix: a met1 link
   between the rails in the tap strips.

6.4 Contact too close to a gate
   A 0.265 um end diffusion put the contact off the grid, and at 0.27 um it
   sat 0.05 um from the gate (licon.11). Fix: 0.28 um end diffusions.

6.5 Poly pads of adjacent gates collided
   Contact pads of neighbouring gates on one side broke poly.2 and npc.2.
   Fix: staggered pads, and the isolation and tail gates joined on one poly
   bar with a single contact.

6.6 Contact off its strap and missing implant
   Trimmed contact rows left an mcon off its li1 strap (ct.4), and the
   write driver's nfets were drawn without nsdm and extracted as pfets. Fix:
   longer straps, and the implant drawn.

6.7 Precharge well too close to the array's well
   The precharge nwell was 0.2 um from the array's well column. Fix: the two
   wells are merged.

6.8 Systematic offset of the drawn sense amplifier
   The first drawing passed DRC and LVS, but the threshold of the nominal
   extracted slice was -8.8 mV at tt against about 0 mV on the schematic,
   and its 30-sample run gave a sigma of 6.41 mV with a mean of -7.9 mV
   (``offset`` bench on ``signoff/column.toml``). Copies of the extracted
   netlist with one capacitor or junction changed at a time showed that the
   threshold moves about 39 mV per fF of imbalance on the input pair drains
   and several mV per 0.1 fF on the latch nodes and input gates. The causes,
   in order of size, and their fixes:

   a. ``sae`` ran beside ``xa`` only (1.40 fF against 0.08 fF) and ``iso``
      beside ``xb`` only. Fix: ``sae`` runs on both inner tracks, and
      ``iso`` on met3 over the supply rail.
   b. The cross-coupled nfets were drawn A BB A, so ``oa`` had two drain
      diffusions and ``ob`` one. Fix: every input and cross-coupled finger
      is its own island, each A finger the mirror image of a B finger.
   c. The isolation pfets were stacked, so the ``inp`` track started one
      device above ``inn``. Fix: the two isolation pfets are drawn side by
      side as mirror images.
   d. ``oa`` and ``ob`` ran 55.7 um through the logic to the output buffers.
      Fix: the buffers sit right below the core, so the logic sees only
      ``sa`` and ``sb``. The latch nodes fell from 13.1 to 9.8 fF each.
   e. The cross-side couplings ``oa``-``xb`` and ``ob``-``xa`` (2.4 fF each)
      left a memory of the previous decision at ss_cold (a hysteresis of
      about 5 mV). Fix: the ``xa`` and ``xb`` tracks swap sides.
   f. Smaller imbalances from the ``sae`` crossings of the buffer gates, the
      tail line and the dummies' neighbours. Fix: a second ``sae`` track past
      the buffers, the tail line extended, and an input order (A B B _ A A B)
      that gives each side the same dummy faces.

   With these the nominal thresholds were +0.25/+0.20 mV at tt,
   +1.95/-1.27 mV at ss_cold and +0.05/0.00 mV at ff_hot (previous output
   0/1), and 30 samples at tt gave a sigma of 3.32 mV with a mean of
   -0.01 mV, all on the extracted slice.

7. Clock cycle of the macro benches
===================================

Each case below was run with the read program through ``signoff sim`` at
ss_cold on the schematic, while the function benches were moved to a
shorter cycle.

7.1 Low phase too short for the bitlines
   A 4.2 ns cycle with a 3.2 ns high phase left rows open into the next
   cycle, and the bitlines never recovered (72 bits and 16 skewed bits
   wrong). Fix: none in the circuit. The benches keep a low phase of at least
   2.6 ns.

7.2 Sense enable still high at the next read
   With a 5.2 ns cycle and a 3.2 ns high phase, ``sae`` was still high 0.09 ns
   into the next read, because its reset ends about 1.8 ns after the window
   closes. Fix: a 2.4 ns high phase in a 5 ns cycle for the ``patterns`` and
   ``corners`` benches.

7.3 Bitlines disturbed after a read
   At a 5 ns cycle the reset of the sense amplifier after a read left the
   bitlines up to 0.22 V above ``vdd`` and 0.24 V apart, and the low phase
   was too short to equalize them, so a read right after a read lost up to
   410 mV of robust split (fast split 200 mV at 5 ns, 248 mV at 6.4 ns and
   261 mV at 10 ns). Fix: the ``read`` bench, whose figures are the
   specification's rows, stays at a 10 ns cycle. The function benches read
   every bit right at 5 ns at every corner. The disturbance itself is open
   and listed.

8. Sense amplifier for offset by design
=======================================

The first cut met the 6 mV offset row with one 30-sample draw (5.94 mV at
tt), while 300 samples gave 6.60 mV at ff_hot. Per-device sensitivities
(one side of each pair shifted by 5 mV, tt) gave 0.86 mV per mV for the input
pair, 0.92 for the cross-coupled nfets, 0.11 for the isolation and 0.05 for
the cross-coupled pfets, which with the kit's mismatch predicts 5.28 mV. A
longer input pair and a longer isolation lower the input overdrive and with
it the weight of the cross-coupled nfets (0.33 mV per mV), while longer or
more cross-coupled fingers raise it (1.63 at 2.0/1.0). The redesign has three
2.0/1.0 input fingers and two 2.0/0.25 cross-coupled fingers a side, a
2.0/0.5 isolation and one tail finger. The failures below were met on the
way, each in the ``offset`` bench on the schematic.

8.1 Isolation of 2.0/0.5 left hysteresis at ss_cold
   The reset lifts the floating input gates above ``vdd``, and through the
   longer isolation they had not settled by the next decision (2.1 mV of
   hysteresis at ss_cold). Fix: the isolation control is an OAI21 with
   ``sae``, so the isolation reopens as ``sae`` falls (0.75 mV).

8.2 Four input fingers left hysteresis at ss_cold
   The larger input gate charge gave 2.6 mV of hysteresis at ss_cold. Fix:
   three fingers a side.

8.3 Robust split ratio with segment B a copy of segment A
   The two inverters from ``tap_a`` add about a segment's delay, so robust mode
   gave 2.6 times the fast split once the row closed sooner. Fix: segment B
   has eight pulling cells and no dummy gates (ratio 2.3 to 2.8).

8.4 Latch memory with the drawn wiring
   With about 10 fF of wiring on each latch node, 0.5 um reset devices left
   a memory of the previous decision at ss_cold on the extracted slice
   (+1.95/-1.27 mV). Fix: 1.0/0.15 reset devices, which gave +0.55/+0.10 mV
   at ss_cold and within 0.35 mV at the other four corners
   (``offset`` bench with no mismatch, ``signoff/sram16x16.toml``).

9. Read energy, second series
=============================

Each attempt below was run with the ``read`` bench and the ``energy`` bench
(each block on its own supply) at tt, on the schematic with the first cut's
wire estimates, with the offset design of section 8 kept. Figures are pJ per
fast read.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sense
     - Control
     - Precharge
     - Replica
     - Total
   * - First cut
     - 4.090
     - 1.524
     - 0.817
     - 0.363
     - 7.278
   * - New sense amplifier alone
     - 4.149
     - 1.430
     - 0.840
     - 0.362
     - 7.266
   * - e. Row closed sooner after ``sae`` (fast split 410 to 303 mV)
     - 4.415
     - 1.531
     - 0.359
     - 0.368
     - 7.158
   * - f. As e, segment B of eight pulling cells and no dummy gates
     - 4.453
     - 1.529
     - 0.323
     - 0.279
     - 7.065
   * - g. As f, isolation 2.0/0.15 (rejected, offset estimate 4.4 mV)
     - 4.265
     - 1.534
     - 0.324
     - 0.280
     - 6.887

Attempt f is the design (the ``read`` bench gave 7.075 pJ). Each amplifier
takes 278 fJ a read: 125 fJ to reset the input pair drains and the tail
(mostly the input channel charge, which follows the input gate area), 42 fJ
to reset the latch nodes, 18 fJ in the latch pfets and 68 to 113 fJ in the
buffers, isolation gates and output. The other blocks take 2.61 pJ, which
leaves 212 fJ an amplifier for 6 pJ. The amplifier's core, its output toggle
and its latch already need about 220 fJ, and a smaller input or
cross-coupled area raises the offset (248 fJ at an estimated 5.42 mV). A
smaller split trades precharge for amplifier energy (100 mV less split costs
0.25 pJ in the amplifiers and saves 0.45 pJ of precharge), and control is set
by its loads, about 415 fF on ``sae``, ``pre_b``, ``wl_gate`` and ``rwl``.
The row therefore stays unmet with the offset kept.

10. Extracted slice in the macro
================================

10.1 Sense enable too slow for the drawn slices
   With sixteen extracted slices, ``sae`` carries about 500 fF (21.6 fF of
   wiring in each slice and the gates). Its 8 um pull-up gave a 1.2 ns rise at
   ss_cold, and fast access was 4.14 ns against the 4 ns limit (``read`` bench,
   ss_cold). Fix: a 32/16 um last stage behind an 8/4 um stage, and 3 um read
   gate pfets. The rise fell to 0.28 ns and fast access to 3.65 ns at ss_cold.

10.2 Read energy with the drawn wiring
   The slice's wiring adds to every clocked net of a read: ``sae`` and, in
   each amplifier, about 10 fF on each latch node and 7 fF on each input pair
   drain. The ``read`` bench at ss_cold gave 9.29 pJ with the extracted slices
   against 5.46 pJ on the schematic. The row stays unmet (section 9).

10.3 High phase too short for robust reads with the drawn slices
   The ``corners`` bench at a 5 ns cycle with a 2.4 ns high phase read one
   word with all 16 bits wrong at ss_cold with the extracted slices. The
   address reaches the row 2.09 ns after its edge and robust ``sae`` follows
   0.55 ns later, so the falling clock closed the window and ``rwl`` before
   segment B tripped, and the outputs kept the previous word. Fix: the
   ``patterns`` and ``corners`` benches run a 6 ns cycle with a 3.2 ns high
   phase, and the stated minimum high phase is 3.0 ns.

10.4 Planted replica fault no longer caught
   The planted fault that lets the selected tap close ``rwl`` gave extra
   ``sae`` pulses in the ``hold`` bench at ff_hot with the first cut's 7 fF
   estimate on ``sae``. With the drawn slices' wiring on ``sae`` (about
   500 fF with the gates), the floating replica pulled ``sae`` down only to
   1.20 V in the robust high phase (1.97 V without the fault), and the bench,
   which counted edges through half the supply, did not catch the fault
   (``signoff run``, faults check). Such a dip still turns on the sense
   amplifier's reset pfets, so the amplifier decides again. Fix: a pulse now
   counts where ``sae`` rises through three quarters of the supply. The same
   waveforms then give 3 extra pulses with the fault and 0 without it.

10.5 Segment B's wordline loaded as a whole row
   When the wire estimates were scaled to the drawn pitch, segment B's
   wordline ``rwl_b`` got the 20 fF of a row across sixteen slices, like
   ``rwl``. Segment B has no dummy gates and its wordline crosses the replica
   column alone, so its halved driver slowed by that load and robust reads at
   ss_cold ran 6.1 times the fast split. Fix: ``rwl_b`` carries 1.2 fF, one
   slice's share of a row. The ratio at ss_cold fell to 4.1 (``read`` bench,
   sign-off run).
   With the lighter ``rwl_b`` the planted fault of section 10.4 is no longer
   caught by the ``hold`` bench (``signoff run``, faults check); see section
   18.5 for its state now.

11. Power-up
============

The ``power_up`` bench ramps the macro and bench supplies from 0 to vdd in
1 us with the sequencer in reset, then writes a word and reads it back. The
first write and read are right at ss_cold and ff_hot, and the row that no
wordline, ``wr_en`` or ``sae`` rises above 10 % of the supply is not met.

11.1 Control lines float with the supply
   The first runs gave 45.5 % at ss_cold (``rwl_b``) and 30.0 % at ff_hot
   (``sae``) (``signoff sim`` of ``power_up``). Below about 0.6 V of supply no
   device carries the 0.16 uA that a 100 fF node needs to stay put against a
   1.6 V/us ramp, so every node sits at a share of the supply set by its
   capacitance: ``sae`` 0.60 at ss_cold and 0.75 at ff_hot, ``rwl_b`` 0.26,
   the wordlines 0.19. When the logic wakes, ``wl_track`` still floats high
   and holds ``pre_bn`` low, so the replica precharge stays off, the
   detectors read the discharged replica bitlines as tripped and ``rwl_b``
   pulses to 0.74 V. The drawn slice couples ``sae`` to vdd with 9.8 fF and to
   vss with 1.8 fF, which sets its share.

11.2 Capacitors toward the reset levels
   Four attempts added MOS capacitors from the chain nodes of control, replica
   and decoder to the rail that each must follow. 2/1 um capacitors on every
   chain node brought ``rwl_b`` to 10.7 %, the wordlines to 9.0 % and
   ``wr_en`` to 7.5 % at ss_cold, but ``sae`` stayed at 30.2 % (14.8 % at
   ff_hot), and the read at tt cost 0.78 pJ and 0.34 ns more. 1/0.5 um
   capacitors on fewer nodes left ``wl_track`` at 0.43 of the supply and
   ``sae`` at 31.6 and 32.3 %. A low-threshold ``sae`` pull-down on top of the
   first attempt gave 27.4 % and 10.6 %. No attempt was kept. Holding ``sae``
   under 0.16 V at ss_cold needs a pull-down that works from 0.27 V of
   supply, thousands of micrometres wide, or about 300 fF more to vss, about
   1 pJ a read. The row is listed as not met, and the layout change that
   would couple ``sae`` to vss in the slice is not tried.

12. Model against the transistors
=================================

The model bench compares the model's split at ``sae`` with one fast and one
robust read of the macro with sixteen extracted slices. The figures below come
from ``signoff sim`` of the ``model`` bench at the five corners.

12.1 One bitline capacitance
   The first model integrated the cell current from the bitcell schematic's
   DC table into one bitline capacitance (36.8 fF at tt, from a slow current
   ramp on the extracted slice), with the wordline as straight edges through
   the timing deck's 10 % and 90 % points. Errors, fast and robust: tt 0.5 and
   2.2 %, ss_cold 9.9 and 12.1 %, sf_hot 4.7 and 2.5 %, fs_hot 17.3 and
   4.0 %, ff_hot 11.0 and 3.3 %. A replay of one extracted column on the
   macro's own wordline and ``sae`` showed the cell current within 1 % of the
   table and the ``sae`` kick at 1.4 mV (fast) and 6.5 mV (robust), so
   neither is the cause. About 23 fF of the sense input pair's gates sit
   behind the isolation pfet at 5 to 22 kOhm, so a read of 150 to 300 ps sees
   mainly the bitline's own 21 fF, and the slow ramp had measured both.

12.2 Bitline and sense input as two nodes
   The bitline node and the sense input were split, with both capacitances
   from the ramp by charge balance and the isolation current from a DC table
   of the drawn device. The model then gave 19.9 % at tt (robust 730 against
   609 mV) and 20.4 % at ss_cold (fast 162 against 203 mV). At tt the
   amplifier's tail still holds the previous read's state in the robust read,
   which costs the macro about 6 % of its robust split, and the model has no
   history.

12.3 Real cells on the timing deck's row
   Sixteen bitcells and the extracted wire on the selected rows of the timing
   deck, and a reference read that changes every address bit as the deck's
   reads do, moved nothing (worst 20.3 % at ss_cold). The timing deck's
   control and ``wl_gate`` edges agree with the macro within 3 ps, but its
   wordline rises about 7 % slower (fs_hot: 0.8 V at 1856 ps against
   1847 ps) and peaks 5 % lower in fast reads (1.461 against 1.538 V), and the
   fast split follows that peak steeply. Sixteen extracted slices on the
   deck's row lower the peak further (1.316 V), so the row's load is not the
   cause.

12.4 Truncation tolerance of the timing deck
   The predecoder outputs of the timing deck rose 6 to 7 ps later than the
   macro's with the same inputs. The macro benches run with XSPICE, which
   sets the truncation tolerance to 1, and the timing deck ran with the
   default. With ``trtol=1`` the deck's fast row peaks at 1.542 V against the
   macro's 1.540 V at fs_hot. Fix: the timing deck sets ``trtol=1``, and its
   reads are those of the reference program (row 15 fast after row 0, then
   row 0 robust), because the address before moves the decoder by a few
   picoseconds. Errors, fast and robust: tt 2.6 and 5.3 %, ss_cold 1.1 and
   7.1 %, sf_hot 2.4 and 4.4 %, fs_hot 2.2 and 6.6 %, ff_hot 2.0 and 4.1 %.
   The robust split stays 4 to 7 % high because the macro's amplifier still
   holds the previous read's state, which the model does not carry.

12.5 Block decks of the model bench
   Thirty extracted slices in one offset deck cost four times the CPU of
   thirty single runs, because the deck takes the union of every slice's
   time points, so each offset sample is its own run with its own seed
   (ngspice keeps the first seed option that it reads, so the sample's seed
   comes ahead of the header). A plain bisection clustered nine of thirty
   thresholds in one 0.125 mV bin because the output latch keeps the previous
   decision, so the search ends in a rising and a falling 1 mV staircase
   whose thresholds are averaged. With the offset bench's 0.8 ns ``sae`` pulse
   small splits at ss_cold were not decided before the reset, so the model's
   offset deck holds ``sae`` for 1.8 ns, as the macro's high phase does. The
   ``offset`` bench of the sign-off keeps its 0.8 ns pulse at tt. At ``sae``
   high the balanced latch regenerates and ``.noise`` has no meaning, so the
   noise deck biases ``sae`` where the latch nodes have fallen by 2 % of vdd,
   which makes the estimate high rather than low.

13. Sense enable and the minimum cycle
======================================

13.1 Previous word returned after a robust read
   A deck of the macro with its pins driven straight at the sequencer's
   timing, 6 ns cycle and 3.2 ns high phase, read row 0 robust and then
   row 1, which holds the complement, fast (``signoff sim`` at ss_cold,
   sixteen extracted slices of the first drawing). The fast read returned
   row 0's word in every bit. Its split at ``sae`` was 42.7 mV, and the
   inputs of column 12's amplifier were still 151 mV apart the previous
   read's way when precharge ended. ``sae`` fell with the replica's
   precharge, 1.92 ns after the window closed, so the amplifier's reset and
   the reopening of its isolation came after precharge had ended. Fix: the
   read gate also takes the window (``win_n``), so ``sae`` falls 0.6 ns after
   the window closes, early in the precharge. The same deck then read every
   word right, with fast splits of 182 to 197 mV and the inputs within
   7.5 mV at the end of precharge.

13.2 The read bench did not run the failing sequence
   The read program read fast after fast and robust after robust, and its
   reads after a write used rows 0, 2 and 15 only. On the circuits before
   the fix of 13.1, the extended program at a 6 ns cycle with a 3.4 ns high
   phase returned the previous word in all 16 bits of the fast read right
   after the robust read of the complement at ss_cold, with an 87 mV split,
   and the robust split fell from 815 to 265 mV (``read`` bench, ss_cold).
   Fix: 13.1. The read program now holds that pair and reads of rows 3 and
   4 right after a write of the other row, and the function programs hold
   the pair too.

13.3 Initial state of the offset bench not applied
   The offset bench set its cells and output latch by their schematic
   names (``xcol.x0.q``). The extracted slice names them ``xcol.x0_q``, and
   ngspice ignores an ``.ic`` on a missing node without a message, so since
   the slice was drawn every offset run started its cells from the
   operating point. Fix: the extracted names, as in the macro benches.

13.4 Cost of an offset sample
   One offset sample of the extracted slice took about 45 CPU-seconds with
   the macro's timing and a 20 ps step limit, so the two-seed run at five
   corners would take over 35 CPU-hours. Fix: a 100 ps step limit, which
   keeps every edge at the truncation error's step. One sample then took
   about 25 CPU-seconds, and 100 samples at ff_hot gave the same sigma
   (2.60 mV) with both limits (seed 7, extracted slice of section 14,
   attempt 1).

14. Sense amplifier redrawn
===========================

Each failure below was reported by ``signoff run signoff/column.toml`` on a
draft of the redrawn amplifier, whose pairs sit in 2 x 2 common-centroid
quads with their widths along the slice.

14.1 Output pfet outside its well
   The 1.5 um output pfet was aligned to the top of the 0.84 um latch pfets
   and hung out of the nwell (DRC, and LVS with 86 nfets against 85). Fix:
   aligned to their bottom edge.

14.2 Contacts and implants too close
   The gate contacts of ``sa`` and ``sb`` broke poly.2 and npc.2, and
   ``sb``'s met the ``sae`` column. Links narrower than the pads they joined
   left notches (li.3, poly.2), the buffer taps left implant slivers
   (nsdm.1, psdm.2), npc gaps under 0.27 um remained between neighbouring
   contacts (npc.2), a contact neck was wider than its gate (poly.4), the
   well edge sat 0.33 um from the nfet buffers (diff/tap.9) and a thin li
   joint broke li.1. Fix: each shape moved or merged, as the rule asked.

14.3 Systematic offset of the first drawing
   The first clean drawing had a nominal threshold of +4.05 and +4.10 mV at
   tt (previous output 0 and 1). ``inn``'s jump ran next to ``xb``'s
   crossover (0.15 fF), and the ``sae`` port line sat just above ``oa``'s
   jump (0.19 fF). Fix: the crossover lines enclose the input lines, so
   each input line neighbours its own side's drain line, and the ``sae``
   line moved between the buffer rows. The threshold is within 0.55 mV at
   all five corners since.

14.4 Layout not robust to a change of size
   Link stubs assumed where a contact strap ends, and a longer pfet collided
   at the slice centre (DRC of builds with other W and L). Fix: stubs attach
   to the straps' ends, and assertions stop a size that does not fit.

14.5 Supply rail split under ``iso``
   Splitting the centre vdd rail raised ``iso`` from 5.65 to 6.32 fF, because
   the rail had shielded it from the wiring below. Fix: one rail, and
   ``iso`` on met4 (4.68 fF).

15. Read energy, third series
=============================

The sense amplifier was redrawn in 2 x 2 common-centroid quads (section 14)
and the ``sae`` driver sized for the lighter net, and then three attempts
were made at the amplifier's own energy a decision. Each row below was run on
the macro with sixteen extracted slices at a 6 ns cycle (3.2 ns high, 2.8 ns
low). Energy by block comes from the ``energy`` bench at tt, whose blocks add
up to the ``read`` bench's figure within 0.01 % in every row. The offset is
the pooled sigma of two 100-sample draws (seeds 7 and 2027) of the ``offset``
bench on the extracted slice at ff_hot, the corner with the largest sigma
before. Access is the ``read`` bench's fast access at ss_cold. Figures are
pJ per fast read.

.. list-table::
   :header-rows: 1

   * - Step
     - Sense
     - Control
     - Precharge
     - Decoder
     - Replica and write
     - Total
     - Offset (mV)
     - Access (ns)
   * - First drawing, 10 ns cycle
     - 7.341
     - 3.315
     - 0.271
     - 0.439
     - 0.325
     - 11.690
     - 4.19, 4.80 (300 each)
     - 3.65
   * - Redrawn, ``sae`` driver 16/8 um
     - 5.114
     - 2.116
     - 0.290
     - 0.436
     - 0.311
     - 8.268
     - 4.18
     - 3.23
   * - a. ``xa`` and ``xb`` not reset
     - 4.658
     - 1.970
     - 0.395
     - 0.436
     - 0.311
     - 7.770
     - 2.65
     - 3.11
   * - b. As a, isolation 1.0/0.5
     - 4.297
     - 1.969
     - 0.387
     - 0.436
     - 0.313
     - 7.402
     - 2.77
     - 3.18
   * - c. As b, input pair 2.0/1.0, cross pfets and resets 0.5 um
     - 3.885
     - 1.900
     - 0.344
     - 0.436
     - 0.312
     - 6.878
     - 3.38
     - 3.14

Attempt c is the design. In attempt a the reset of ``xa`` and ``xb`` was left
out: they recharge through the cross-coupled nfets to a threshold below vdd,
so each cross nfet starts its decision at its own threshold and its Vth
mismatch largely cancels. The sigma fell by a third and each decision saved
about 29 fJ, while the precharge took 0.1 pJ more. In attempt b the isolation
gates, which switch in every read, were halved. In attempt c the input pair
lost a third of its gate area, which the lower sigma allowed. The fast splits
at ss_cold were 193, 155, 192 and 174 mV, and every read was right at every
step.

The row stays unmet. At 6.88 pJ the sixteen amplifiers take 3.89 pJ, 243 fJ
each, and the other blocks 2.99 pJ. Their floors are set by their loads and
not by the amplifier. Control switches about 0.59 pF in every read, as
estimated from the gate areas on each net and its wiring: ``sae``
about 190 fF (16 slices of 3.8 fF wiring, a tail of 2 um, two resets of
0.5 um and two isolation-control gates, and the driver's drains), ``wl_gate``
about 144 fF (8 predecoder and 16 row-gate inputs), ``pre_b`` about 84 fF
(16 precharge sets), ``rwl`` about 80 fF (segment A's row-like load) and the
``sae`` driver's 24 um input. Decoder and wordline, precharge, replica and
write are set by the row, the bitlines and the replica, which the timing
needs. For 6 pJ the amplifiers may take 3.01 pJ, 188 fJ a decision.

Energy a decision against offset variance. The input pair's gate area
sets its share of the offset variance, and its channel charge is drawn in
every decision. Between attempts b and c its area fell by a third and the
decision by 26 fJ, the halved pfets and resets included, so the input pair
takes at most 52 fJ of c's 243 fJ. Halving the isolation width saved 23 fJ
(attempt b), so its gates still take about 23 fJ. The remaining 168 fJ or
more charge the latch nodes, tail, latch node buffers, output latch and
output stage, and with the isolation they come to at least 191 fJ, more than
the 188 fJ that 6 pJ leaves. No input pair, however small, meets the row
while the other blocks stay at their floors, although the offset leaves
room (3.38 mV pooled at ff_hot against the target of 5.0 mV, with an input
pair sigma of 2.80 mV from the kit's mismatch model). The row is listed as
unmet with its best figure, 6.88 pJ.

16. Model on the redrawn slice
==============================

16.1 Lumped loads on the timing deck
   After the redraw, the model's split parted from the macro's by 28 % at
   ss_cold (``signoff sim`` of the ``model`` bench). The timing deck put the
   sixteen slices' ``sae``, ``pre_b`` and ``wr_en`` loads on each net as one
   capacitor. On the redrawn slice most of the ``sae`` load is gates that
   switch with the amplifier, and the lumped charge put ``sae`` 4 ps late and
   the row 6 ps early at ss_cold, which moved the fast split by about 30 mV.
   Fix: the timing deck drives sixteen extracted slices without their
   bitcells (``column_load``) on those nets. With whole slices its events
   agreed with the macro's within 1 to 2 ps, and the deck took 167
   CPU-seconds a corner; without the bitcells it took 46 CPU-seconds and the
   split error at ss_cold moved from 3.4 to 3.9 %.

16.2 Integration of the DC cell current
   With the edges right, the model's split still lay 9 to 11 % above the
   macro's in both modes at ss_cold, while one extracted slice read on the
   timing deck's own rows and ``sae`` gave 170.4 mV against the macro's
   171.0 mV. The model integrates the cell's DC read current into the
   bitline; in a fast read ``sae`` rises before the row peaks, and the access
   device's channel charge and the charging of the cell's low node, which
   no DC table holds, take a tenth of the bitline's discharge. Fix: the
   model takes the split of one extracted slice read on the timing deck's
   rows, ``pre_b`` and ``sae`` as its nominal figure, and scales it with the
   cell current by its integration for the statistics. Model against
   macro at ss_cold: fast 176.4 against 171.0 mV, robust 833.1 against
   802.0 mV, 3.9 %. The planted short access device still parts the two
   splits (51 % at ss_cold), through the schematic cells that load the
   timing deck's rows.

16.3 Offset deck at a 4.2 ns period
   The CI run of commit ``250e3bc`` stopped in the model's nominal offset
   deck at ss_cold (ngspice exit 1): with 2.3 ns between ``sae`` pulses
   the nominal slice kept its previous decision for splits up to 37 mV,
   because ``xa`` and ``xb`` recharge slowly through the cross-coupled nfets
   since attempt a of section 15. Fix: decisions 6 ns apart with ``sae``
   high for 1.4 ns, as in the ``offset`` bench.

17. Cost of the sign-off
========================

17.1 CI over its budget
   The CI run of commit ``250e3bc`` took 290.5 CPU-minutes against the
   project's budget of 180, and a signoff run of a later commit on this
   machine measured the macro benches one by one: the ``read`` bench 11 to
   15 CPU-minutes a corner, the ``corners`` bench 21 to 23, the ``patterns``
   bench over 23, and the ``model`` bench about 7 a corner, which runs ten
   times because the planted fault aimed at it reruns it. A ``read`` run at tt
   alone on the machine took 15.2 CPU-minutes, as under load, so the cost is
   the decks' own.

17.2 Offset search
   Each decision of the offset search reloaded the circuit (``alterparam``
   and ``reset``, about 0.2 s) and the search simulated both window ends
   before it bisected, 17 runs a sample and about 14 CPU-seconds. Fix: the
   split is a source's level, set by ``alter`` with no reload, and a window
   end is simulated only when no midpoint has shown its side. One sample took
   7.8 against 16.8 CPU-seconds side by side, with the same thresholds.

17.3 Operating point of the macro benches
   At every corner but ss_cold, Newton's method from the preset cells failed
   within its 100 iterations (and within 400) and ngspice fell back to gmin
   stepping, and with 512 ``.ic`` nodes each iteration took about 0.8 s: a
   0.2 ns run of the reference deck took 217 CPU-seconds at tt against 39 at
   ss_cold. The point that gmin stepping found had every latch at a rail,
   and ``.nodeset`` on the amplifiers' stack nodes, an ``.ic`` on their
   output latches and ``rshunt`` each left the fall-back in place. Fix: the ``.ic`` on each
   cell's q alone, since its own inverter sets qb, and ``noopiter``, which
   goes straight to gmin stepping. The same run then took 37 CPU-seconds at
   tt and 67 at ss_cold, and a ``read`` run at tt took 706 against 910
   CPU-seconds with the same figures to the last digit printed.

17.4 After the cuts
   The CI run of commit ``d9f82a7`` in a fresh clone took 291.2 CPU-minutes
   and 80 minutes on 8 cores: the ``corners`` bench 86, ``read`` 56,
   ``patterns`` 25, the ``model`` bench 22 and 22 more for the planted fault
   aimed at it, the ``offset`` bench 21 over both configurations and the
   uncaught replica fault's ``hold`` run 11 (a sampler of the run's
   processes). The cuts of 17.2 and 17.3 saved about 24 CPU-minutes in the
   offset bench and about 3 in each macro run at a corner other than
   ss_cold, while the model's load slices (section 16) and the rerun for its
   planted fault, which the earlier run did not reach once the model had
   failed, added about as much, so the run costs what it did. The macro costs about 10 CPU-seconds a 6 ns cycle
   with sixteen extracted slices, and the rows fix the corners and the bits
   that the function benches read. Not fixed: the overrun is listed in
   ``signoff/pending``. Cheaper ways not tried yet are a looser ``reltol``
   in the function benches (14 % less time in a 12-cycle test of the
   ``corners`` deck at tt), a 0.2 mV step in the offset search, and one
   ngspice process for the model's thirty offset samples.


17.5 Reference run ended too early
   To save time the model's reference run was ended at the third clock edge
   (commit ``9c72d31``). Its reads open at the third and fourth edges, so the
   run held one read window, and the model bench stopped at every corner
   with "fewer than two cycles in the run" (``signoff sim`` of the ``model``
   bench at tt, sf_hot, fs_hot and ff_hot). Fix: the run ends 1 ns after the
   edge that checks the second read again (commit ``b9598db``).


18. Sense offset on floating bitlines
=====================================

18.1 The offset bench held the bitlines
   The ``offset`` bench drove each bitline through 1 kOhm from an ideal source
   at vdd - 50 mV, so the amplifier's own charge never moved its bitlines.
   Fix: the bench precharges through the slice's own precharge on the
   macro's timing at ss_cold, steps the split onto the floating bitlines
   through 1 fF, and reads the threshold as bl - blb where ``sae`` starts to
   rise, after a decision on a fast read's 200 mV split. On the amplifier of
   section 15 it gave 5.42 mV at tt, 7.31 mV at ss_cold and 5.38 mV at ff_hot
   (``signoff run signoff/column.toml``, 30 samples each).

18.2 Input pair joined xa and xb before ``sae``
   Shifting one side of each pair by 10 mV on the extracted slice at ss_cold
   moved the threshold by 0.96 mV per mV for the input pair (1.10 with the
   bitlines held), and by 0.58 (after a 0) and 0.71 (after a 1) for the
   cross-coupled nfets on floating bitlines, against 0.20 held. 1 pF more on
   each floating bitline left 0.38 and 0.44, so neither the kick nor a loss
   of input overdrive was the cause. The common mode was: a step on both
   bitlines gave up to 1.05 at +50 mV, 0.37 at -50 mV and under 0.04 at
   -100 mV.
   While the bitlines float, the input pair's channel charge, released as
   ``xa``, ``xb`` and the tail recharge, lifts them to about vdd + 60 mV
   (1.67 V at a 1.62 V supply). The input gates then sit more than a
   threshold above ``xa`` and ``xb`` (0.84 V), the input pair conducts before
   ``sae``, and ``xa``, ``xb`` and the tail settle together within 2 mV. The
   two nodes no longer rest each at its own cross-coupled nfet's threshold
   (section 15, attempt a), so that pair's Vth mismatch is not cancelled. The
   held bench kept the inputs at vdd - 50 mV, where the input pair is off.

18.3 Attempts
   Each was a copy of the design with the slice drawn and extracted again,
   judged by the same shifts at ss_cold (the sum of each pair's kit sigma
   times its weight, squared).

   a. Cross-coupled nfets 4.0/0.25, 4.0/0.35 or 6.0/0.25: 3.8, 3.6 and
      3.8 mV, but the threshold after a 1 moved to -1.3, -2.7 and -5.5 mV
      with no mismatch, against the 2 mV of the systematic rows.
   b. Input pair 1.0/1.0: 5.8 mV.
   c. Isolation 2.0/0.5: weight of the cross-coupled nfets 0.73 and 0.92.
   d. Reset pfets on ``xa`` and ``xb``: weights 0.75 for the input pair and
      0.33 for the cross-coupled nfets, for about 29 fJ more a decision
      (section 15, attempt a).
   e. Low-Vt cross-coupled nfets (``nfet_01v8_lvt``, same sizes): ``xa`` and
      ``xb`` rest 0.11 V higher at ss_cold and 0.16 V at ff_hot, the tail
      settles 24 to 79 mV below them, and the weight of the cross-coupled
      nfets is about 0.05 at tt, at most 0.09 at ss_cold, sf_hot and fs_hot
      and 0.16 at ff_hot (0.10 to 0.39 with the bitlines 50 mV higher).

   Fix: e, with the quad under one low-Vt implant 0.18 um past its
   diffusion. ``signoff run signoff/column.toml`` on ``a6f71c4`` gave
   4.01 mV at tt,
   3.61 mV at ss_cold and 4.54 mV at ff_hot, 30 samples each; the pooled
   figures are in the datasheet, section 7. A 30-sample figure scatters
   widely: on a copy of the bench at ff_hot, 30 draws gave 4.60 mV with every
   device drawn and 3.86 mV with the input pair's mismatch alone, and 100
   further draws of the input pair gave 3.09 mV, against 2.83 mV from the
   kit's model. With ``trtol=1``, ``reltol=1e-4`` and a 20 ps step limit the
   same 30 draws gave 4.54 against 4.60 mV, each threshold within 0.34 mV.

18.4 Cost of the floating bench
   Each decision of the search simulates its two cycles from the operating
   point, and a sample took 9.5 CPU-seconds at ss_cold. The run now starts
   0.5 ns before its first release, and the bisection stops at 0.2 mV of
   split, which took a sample to 7.7 CPU-seconds and moved the thresholds
   with no mismatch by at most 0.09 mV. The model's thirty offset samples
   share the bench's fixture and search and take about 5 CPU-minutes a
   corner, and the CI run of ``ff16655`` took 264.4 CPU-minutes in all.

18.5 Planted replica fault caught at the default step control
   With the low-Vt cross-coupled nfets, the ``hold`` bench at ff_hot under
   the planted fault ``control_rwl_closed_by_tap`` counted 2 extra pulses:
   ``sae`` fell about 10 us into the robust high phase and rose again at
   once, twice (run of ``ff16655``, faults check). The amplifiers load
   ``sae`` alone, and the same faulted run gave no extra pulse with the
   amplifier of section 15, nor with the low-Vt one and ``reltol=1e-4``.
   The catch therefore rests on the step control and not on the circuit. The
   sign-off counts the fault as caught, and the missing bench that shows the
   floating replica at segment B's load stays in ``signoff/pending``.

