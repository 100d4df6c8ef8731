=============
Design review
=============

The plan of the macro was reviewed against the specification before design
work began, and a second reading of the plan added four cases. A reading of
the first release's netlists and benches, with short simulations of copies
of them, added the cases R3-1 to R3-5. A reading of the second and third
releases added R4-1 to R4-6, and a review of the change planned after them
added C4-1 to C4-5. The table below keeps each failing case, its severity,
the fix that the design carries and the test or run that covers it.

1. Findings
===========

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A split set by a fixed tap-to-``sae`` delay saturates, so robust mode
       cannot double it.
     - serious
     - ``rwl`` skips the decoder and leads the row, so the split follows the
       replica. Segment B starts from a row-driver copy on segment A's trip.
       The model tabulates the cell current against the bitline voltage.
     - ``read`` bench prints both splits and their ratio at every corner.
       The ``model`` bench integrates the tabulated current and holds its
       splits within 10 % of the macro's at every corner.
   * - DR-2
     - Stage delays below the kit's at the slow corners put access over 4 ns.
     - serious
     - Budget in kit fanout-of-4 delays at ss_cold and fs_hot.
     - ``read`` bench at every corner prints access and the address-to-row and
       row-to-``sae`` times (``wordline_*_ns``, ``sae_after_wordline_*_ns``).
   * - DR-3
     - Access counted the XSPICE bridge defaults.
     - serious
     - Access runs from the first address edge at the macro pins to the last
       output edge. Every bridge has explicit delays, edges and ``out_high``.
     - ``tests/test_read_measure.py`` (known answers).
   * - DR-4
     - A late address opens the previous row in a write.
     - serious
     - ``pre_n`` and ``wl_en`` come from flip-flops, the predecoders and row
       gates are gated by ``wl_gate``, whose rising edge passes a delay of
       four long-channel inverters behind the address.
     - ``read`` bench writes rows 2 and 0 with the address 0.35 ns behind
       ``wl_en`` (row ``skew_errors``), ``flow`` bench prints the routed skew
       (row ``output_skew``).
   * - DR-5
     - Read SNM sized at the milder skewed corner.
     - serious
     - Cell sized at sf_hot for 100 mV plus three sigma.
     - ``snm`` bench, 30 samples at every corner.
   * - DR-6
     - The offset budget left nothing for the latch and isolation, and
       extraction splits fingers.
     - serious
     - Fingers of 2 um or more, latch nfets 2/0.5, finger instances in the
       schematic.
     - ``offset`` bench, 30 samples on the schematic. The slice is not drawn
       yet (second release).
   * - DR-7
     - The longest runs sit at the run limit.
     - serious
     - Long benches set ``minutes``, faults aim at short benches.
     - Seconds per cycle and CI time recorded in the README.
   * - DR-8
     - Reset left sequencer outputs unknown.
     - minor
     - Reset clears every output register, ``speed_q`` at 0.
     - ``sequencer`` bench, Icarus reset test.
   * - DR-9
     - Precharge could start while a written row was open.
     - minor
     - ``pre_b`` falls only after ``rwl``, ``wr_en`` and a four-stage copy of
       the row path are low.
     - ``patterns`` and ``corners`` benches.
   * - DR-10
     - The energy budget left out clocked nets.
     - minor
     - Every clocked net counted.
     - ``read`` bench at tt, schematic (7.21 pJ, row pending).
   * - DR-11
     - Hold leakage remedy aimed at the pull-up.
     - minor
     - hvt pull-ups. The ``leakage`` bench shows the off pull-down leaking
       most in these models.
     - ``leakage`` bench at ff_hot.
   * - R2-1
     - Nothing held the routed sequencer to the skew that ``wl_gate`` relies on.
     - serious
     - The skew is stated as 0.35 ns. The flow measures the routed skew.
     - ``flow`` bench, row ``output_skew`` (max 0.35 ns).
   * - R2-2
     - The replica floated after a read, so a long high phase could refire
       ``sae``.
     - serious
     - ``rwl`` stays high until ``wl_en`` falls, and the tap closes only the
       decoder's gate, so both segments are held low.
     - ``hold`` bench at ff_hot, a fast and a robust read each followed by a
       20 us high phase (row ``hold_refires``), with the drawn slices'
       wiring on ``sae``. A pulse counts where ``sae`` rises through three
       quarters of the supply, where the amplifier's reset turns on. With the
       tap closing ``rwl`` as well (planted fault
       ``control_rwl_closed_by_tap``) the run counts extra pulses (54 with
       the first cut's loads, 3 with the drawn ``sae`` load).
   * - R2-3
     - No bench measured write margin, and no write ran with mismatch.
     - serious
     - ``write_margin`` bench, 30 samples at every corner.
     - Rows ``write_margin`` and ``write_margin_spread`` (mean over five
       sigma).
   * - R2-4
     - The eight-sigma requirement could be missed while the offset and split
       rows pass.
     - serious
     - ``offset`` prints the thresholds after a stored 0 and a stored 1.
       The threshold of the nominal circuit is held within 2 mV at every
       corner, so that sigma and the least fast split set the margin.
     - Rows ``offset_systematic_prev0`` and ``offset_systematic_prev1`` at
       every corner. The combined margin, (least fast split minus the
       systematic offset) over sigma, is printed with the datasheet.
   * - R3-1
     - ``wr_en`` came from the row window ahead of the address settle delay.
       With ``we`` and ``din`` 309 ps behind ``wl_en`` at ff_hot, a read right
       after a write returned the written word, and at 389 ps the row was
       overwritten.
     - serious
     - The write drivers take the delayed window ``win``, as the rows do, so
       ``wr_en`` rises only after the settle delay.
     - ``read`` bench: its skew steps delay the address, ``we`` and ``din``
       together by 0.35 ns and read right after a write of another word, at
       every corner (row ``skew_errors``).
   * - R3-2
     - The offset row was met by one 30-sample draw. 300 samples gave
       6.60 mV at ff_hot.
     - serious
     - The sense amplifier is designed for an expected sigma of 5.0 mV or
       less at every corner.
     - ``offset`` bench with 300 samples at tt, ss_cold and ff_hot, outside
       CI (``make offset-mismatch``), on the schematic and on the extracted
       slice; since the fourth release two draws at all five corners (R4-3).
   * - R3-3
     - A high phase shorter than ``wl_en`` to ``sae`` fires no ``sae``, and the
       outputs keep the previous word.
     - minor
     - The minimum high phase is stated with the timing.
     - Reads at and below that high phase at ss_cold, outside CI
       (``make clock-limits``, which replaced ``make high-phase`` in the
       fourth release).
   * - R3-4
     - The wire estimates assumed a 1.9 um pitch that the cell and the
       2 um sense fingers do not fit.
     - minor
     - The drawn slice sets the pitch. Its own wires come from extraction,
       and the remaining estimates are scaled to its pitch.
     - ``column`` layout, extracted into every macro bench.
   * - R3-5
     - The least split is in a read right after a write, which the ``read``
       bench did not include.
     - minor
     - The split figures take every read, including reads right after a
       write.
     - ``read`` bench at every corner, ``tests/test_read_measure.py``.
   * - R4-1
     - At ss_cold with a 6 ns cycle, a fast read right after a robust read
       of other data returned the previous word. ``sae`` fell with the
       replica's precharge, about 2 ns into the low phase, and the
       amplifier's inputs still carried the last decision when precharge
       ended.
     - serious
     - The read gate takes the window, so ``sae`` falls 0.6 ns after the
       window closes (ss_cold) and the inputs settle within the precharge.
       The minimum phases are stated: 3.2 ns high, 2.8 ns low, a 6.0 ns
       period.
     - ``read`` bench at the minimum phases at every corner, with a fast
       read right after a robust read of the complement
       (``split_fast_after_robust_mv``, ``access_fast_after_robust_ns``,
       rows ``split_fast``, ``access_fast``, ``read_errors``). The pair is
       also in the ``patterns`` and ``corners`` programs.
       ``make clock-limits`` reads at shorter phases at ss_cold.
   * - R4-2
     - The drawn slice doubled the read energy (11.69 pJ), most of it the
       amplifier's wiring and the 500 fF ``sae`` net.
     - serious
     - The amplifier is redrawn in 2 x 2 quads with short routes, the
       ``sae`` driver is sized for the lighter net, and three attempts cut
       the amplifier's own energy (Design failures, section 15).
     - ``read`` bench at tt (row ``read_energy``, 6.93 pJ, unmet and listed
       with its analysis) and ``make energy`` by block with the drawn
       wiring. The extracted capacitance of each clocked net is in the
       datasheet.
   * - R4-3
     - Two 300-sample draws of the offset at one corner differed by
       0.6 mV, so one draw does not show the design's sigma.
     - serious
     - The design's sigma is the pooled figure of two draws.
     - ``make offset-mismatch``: seeds 7 and 2027, 300 samples each, at all
       five corners on the extracted slice, pooled (at most 3.46 mV, at
       ff_hot).
   * - R4-4
     - The fast split moved with the simulator's step control.
     - minor
     - Split and access figures are held to a run with tight settings.
     - ``make read-tight``: the ``read`` bench at ss_cold against a run with
       ``reltol=1e-4`` and a 20 ps step limit, within 5 % (2.8 % on the fast
       split, 0.7 % on the robust split, 0.3 % on access).
   * - R4-5
     - The least fast split was in a read of another row right after a
       write, which the ``read`` program did not hold.
     - minor
     - None in the circuit.
     - ``read`` program: fast read of row 3 right after a write of row 4,
       robust read of row 4 right after a write of row 3, opposite data
       (``split_*_after_write_mv``).
   * - R4-6
     - ``make read`` stopped in a fresh clone, because it did not build the
       layout.
     - minor
     - Every make target that simulates the macro depends on the layout.
     - ``make read`` in a fresh clone.
   * - C4-1
     - The energy budget lay below the amplifier's measured floor.
     - serious
     - Budget from measured floors, three recorded attempts, and an
       analysis of energy a decision against offset variance.
     - Design failures, section 15.
   * - C4-2
     - At a 6 ns period the amplifier's reset had no time budget, and no
       maximum high phase followed from the statements.
     - serious
     - The reset starts with the window's close, independently of the
       replica, and the datasheet states the minimum high and low phases
       and their sum.
     - As R4-1.
   * - C4-3
     - The split and access rows never measured a fast read right after a
       robust read.
     - serious
     - The ``read`` program holds that pair.
     - As R4-1, and ``tests/test_read_measure.py``.
   * - C4-4
     - 2 x 2 quads cannot hold three fingers a side.
     - minor
     - Two fingers a side: the input pair 2.0/1.0, the cross-coupled nfets
       2.0/0.25, the cross-coupled pfets 0.5/0.3.
     - ``signoff run signoff/column.toml`` (DRC, LVS, offset row).
   * - C4-5
     - The offset bench pulsed ``sae`` for 0.8 ns, unlike the macro, and the
       characterisation left out the corners with the highest sigma.
     - minor
     - The ``offset`` bench holds ``sae`` for 1.4 ns in a 6 ns cycle, as in
       the shortest fast read at the minimum phases, and the
       characterisation covers all five corners.
     - ``offset`` bench (rows ``sa_offset_sigma``,
       ``offset_systematic_prev0/1``), ``make offset-mismatch``.
   * - R5-1
     - On floating bitlines the input pair joins ``xa`` and ``xb`` before
       ``sae``, which undoes the cross-coupled nfets' cancellation (7.31 mV
       at ss_cold).
     - serious
     - Low-Vt cross-coupled nfets. The ``offset`` bench floats its bitlines.
     - ``sa_offset_sigma_corners``, ``make offset-mismatch``.

2. Changes to the plan
======================

The first cut departs from the plan in the points below. Each was made to fix
a failure met in simulation (see the failure notes). None has had a review of
its own yet, and each is listed here for the next one.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Block
     - Change
     - Reason
   * - ``sense_amp``
     - The isolation opens once the latch has decided, not on the ``sae``
       edge. The output latch is a NOR SR latch behind equal buffers, not a
       NAND latch on the latch nodes.
     - Slow decision and isolation offset; hysteresis from the stored bit.
   * - ``decoder``
     - ``wl_gate`` also gates every row gate (NAND3), so a row closes two
       stages after ``wl_gate`` falls.
     - Shorter wordline window after ``sae``.
   * - ``replica``
     - Ports ``rwl pre_b tap_a tap_b rbl_a rbl_b rwl_b vdd vss``: the segment
       bitlines and segment B's wordline are ports for their wire loads. The
       taps are the detector outputs.
     - Wire loads stay outside the blocks.
   * - ``control``
     - ``pre_b`` also waits for a four-stage copy of the row path, and
       ``wl_gate`` is an OAI21 and a driver, closed by the tap select.
     - DR-9, and a strong ``wl_gate`` for 24 gate inputs.
   * - ``sense_amp``
     - ``xa`` and ``xb`` have no reset devices and recharge through the
       cross-coupled nfets. Every pair has two fingers a side in a 2 x 2
       quad, and the isolation pfets are 1.0/0.5.
     - Read energy and offset (Design failures, sections 14 and 15).
   * - ``control``
     - ``sae`` falls with the window, not with the replica's precharge.
     - R4-1.
   * - ``sram_sequencer``
     - ``pre_n`` and ``wl_en`` are each the XOR of a rising-edge and a
       falling-edge flip-flop.
     - Set on the rising edge and cleared on the falling edge with no gated
       clock. The routed ``wl_en`` trails the address (``output_skew``).
