=================
Corner crossings
=================

The sign-off corners pair slow transistors with low supply and cold, and fast
transistors with high supply and heat. Each block's shortest bench was also
run once at the crossings that the specification's ranges allow, with the
resistor and capacitor corner set against the transistors (high with ff, low
with ss). The runs are ``make crossings`` (configuration
``benches/crossings.toml``), on the tree of the second release with the
extracted column slice in the macro and in the offset bench.

1. Crossings
============

The four crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 105
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - high
   * - ss_hot_high_supply
     - ss
     - 1.98
     - 105
     - low

2. Results
==========

The bitcell rows use 30 mismatch samples of the schematic cell, from the run
of the third release (the bitcell has not changed since). The offset is the
nominal threshold of the extracted slice after a stored 0 and a stored 1, and
the read bench runs the macro with sixteen extracted slices at the stated
minimum clock, 3.2 ns high in a 6 ns cycle; both were run again on the
circuits of commit ``ff16655`` (the macro part of ``make crossings``), with
the offset bench's bitlines floating as in a read.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_rc_low
     - ff_hot_low_supply
     - ff_cold
     - ss_hot_high_supply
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
   * - Write margin sigma over mean
     - 0.028
     - 0.028
     - 0.021
     - 0.026
   * - Sense threshold, previous 0 / 1 (mV)
     - -0.43 / 0.00
     - -0.69 / -0.09
     - -0.43 / -0.26
     - -0.68 / -0.03
   * - Fast split (mV)
     - 174
     - 174
     - 248
     - 251
   * - Robust split (mV)
     - 802
     - 564
     - 894
     - 644
   * - Fast access (ns)
     - 3.09
     - 2.33
     - 1.48
     - 2.27
   * - Robust access (ns)
     - 3.27
     - 2.44
     - 1.57
     - 2.38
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

Every figure meets its row at every crossing, except the read energy, which
misses its 6 pJ limit at ff_cold and ss_hot_high_supply (it binds at tt only).
The crossings configuration triples every time limit (``patience = 3``),
since a read at ff_cold once needed more than the bench's limit. The
sign-off corners do not include ff_cold. Every fast read right after a
robust read of the complement held at least 181 mV.

The figures at ss_cold_rc_low equal those at ss_cold to within 0.2 mV and
3 ps. The macro has no kit resistor or capacitor, and the extracted slice's
wiring is a fixed capacitance, so the passives' corner moves almost nothing
here. The read energy is highest at ss_hot_high_supply (8.95 pJ), where the
supply alone scales the switched energy by 1.21 against tt; the rest was not
broken down.
