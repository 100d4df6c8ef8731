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

The bitcell rows use 30 mismatch samples of the schematic cell. The offset is
the nominal threshold of the extracted slice after a stored 0 and a stored 1.
The read bench runs the macro with sixteen extracted slices at a 10 ns cycle.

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
     - 0.55 / 0.10
     - 0.15 / 0.10
     - 0.15 / 0.20
     - 0.15 / 0.10
   * - Fast split (mV)
     - 197
     - 190
     - 208
     - 253
   * - Robust split (mV)
     - 815
     - 505
     - 748
     - 543
   * - Fast access (ns)
     - 3.65
     - 2.68
     - 1.70
     - 2.61
   * - Robust access (ns)
     - 3.81
     - 2.77
     - 1.77
     - 2.71
   * - Read and skew bits wrong
     - 0
     - 0
     - 0
     - 0
   * - Read energy (pJ)
     - 9.23
     - 9.74
     - 13.80
     - 14.98

Every figure meets its row at every crossing, except the read energy, which
misses its 6 pJ limit everywhere (it binds at tt only). The read at ff_cold
needed 16.2 CPU-minutes, more than the bench's 15-minute limit, and the
first run stopped it, so the crossings configuration triples every limit
(``patience = 3``). The sign-off corners do not include ff_cold. The read
rows come from a rerun of the four crossings after segment B's wordline load
was corrected (Design failures, section 10.5), which shortened robust reads.

The figures at ss_cold_rc_low equal those at ss_cold to every printed digit.
The macro has no kit resistor or capacitor, and the extracted slice's wiring
is a fixed capacitance, so the passives' corner moves nothing here. The read
energy is highest at ss_hot_high_supply (14.98 pJ). The supply alone scales
the switched energy by 1.21 against tt, and the rest was not broken down.
