# nest-bank

nest-bank is a 16-word by 16-bit 6T SRAM macro on SKY130 for the per-port
descriptor tables of an Ethernet switch. It runs from 1.62 to 1.98 V over -40
to 105 C. Every bit column has its own StrongARM sense amplifier, and a replica
bitline with two taps times the sense enable: the first tap in fast mode, the
second in robust mode. A SystemVerilog sequencer latches address, data, write
enable and speed, and releases precharge and the wordline. The circuits are
hand-written SPICE, and the benches run the whole macro on transistors in
ngspice, with the sequencer co-simulated through d_cosim and Verilator.

## 1. Block diagram

```
 clk ─► sequencer (SV, d_cosim) ─ addr_q[3:0] ──► decoder ─► wl[15:0] ───────────┐
 en, we, speed,      │            pre_n, wl_en ──► control ─► wl_gate, pre_b,     │
 addr, din           │            we_q, speed_q ─►   ▲       wr_en, rwl, sae ──┐  │
                     └─ din_q[15:0] ──────────┐      │ tap_a, tap_b            │  │
                                              ▼      │                         ▼  ▼
                  16 × column: precharge, 16 bitcells, write driver, sense amplifier ─► dout[15:0]
                  replica: two 8-cell segments, taps a and b
```

The blocks are one subcircuit a file under `cells/`. The column slice
(sixteen cells, precharge, write driver and sense amplifier) is drawn by
`layout/column.py` at a 4.16 um pitch and 77.94 um high (353.1 um2 with the
shapes that reach past the pitch), and every macro bench simulates sixteen of
its extracted netlists. The top level
`cells/sram16x16.spice` and the macro benches' initial state
`benches/macro_ic.spice` are typed out by the scripts in `scripts/`.

![Column slice](doc/column_layout.png)

## 2. Results

The figures below come from one `.ci/run` of commit `d9f82a7` in a fresh
clone with an empty HOME (`signoff run` of both configurations, run S of the
datasheet). Every macro bench simulates sixteen extracted slices (Magic's
extraction of the drawn slice, with wiring capacitance), the control, replica
and decoder schematics with estimated wire loads, and the sequencer
co-simulated, at the stated minimum clock: 3.2 ns high and 2.8 ns low, a
6 ns period. signoff's table labels every row of a models configuration "on
the schematic", and the figures below say where the column was extracted.
The bitcell rows use the schematic cell, as the specification asks. The worst
corner or sample is given.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Sense amplifier offset sigma | ≤ 6 mV | 2.66 mV | tt, 30 samples | extracted slice | met |
| Bitline split at sae, fast | ≥ 50 mV | 174 mV | ss_cold | extracted slice in the macro | met |
| Bitline split at sae, robust | ≥ 100 mV | 480 mV | fs_hot | extracted slice in the macro | met |
| Read access, fast | ≤ 4 ns | 3.14 ns | ss_cold | extracted slice in the macro | met |
| Read access, robust | ≤ 7 ns | 3.27 ns | ss_cold | extracted slice in the macro | met |
| Read SNM | ≥ 100 mV | 326 mV | sf_hot, sample 18 | schematic cell | met |
| Read energy, fast | ≤ 6 pJ | 6.88 pJ | tt | extracted slice in the macro | missed |
| Hold leakage (stretch) | ≤ 2 uA | 0.037 uA | ff_hot | schematic cells | met |
| Model split error | ≤ 10 % | 4.2 % | ss_cold, robust | model against extracted slice in the macro | met |
| Model read failure, fast (stretch) | ≤ 1e-9 | 2e-29 | ss_cold | model | met |
| Patterns, both modes | 0 of ≥ 1536 bits wrong | 0 of 1552 | tt | extracted slice in the macro | met |
| Checkerboard and inverse, both modes | 0 of ≥ 1024 bits wrong | 0 of 1040 | every corner | extracted slice in the macro | met |
| Sequencer bench | 0 failures, ≥ 200 checks | 0 of 60602 | RTL | | met |
| Sequencer reset test | 0 unknown outputs | 0 | RTL, Icarus | | met |
| Sequencer slack, slow and fast, 5% derate | ≥ 0 ns | 0.206 ns (hold, fast) | routed | | met |
| Sequencer routing violations | 0 | 0 | routed | | met |

The read bench gives these figures at each corner (extracted slice in the
macro, 6 ns cycle). Its program holds fast reads after fast reads and after a
robust read of the complement, and reads right after a write of another row
with the opposite word.

| Corner | Split fast (mV) | Split robust (mV) | Access fast (ns) | Access robust (ns) | Energy fast (pJ) |
|---|---|---|---|---|---|
| tt | 222 | 698 | 2.16 | 2.25 | 6.88 |
| ss_cold | 174 | 781 | 3.14 | 3.27 | 5.22 |
| sf_hot | 184 | 611 | 2.74 | 2.83 | 5.62 |
| fs_hot | 180 | 480 | 2.78 | 2.87 | 5.90 |
| ff_hot | 242 | 691 | 1.73 | 1.80 | 9.51 |

The project adds rows of its own for cases from the design reviews and for
power-up.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Write trip point, every sample | ≥ 0 mV | 452 mV | fs_hot, 30 samples | schematic cell |
| Write margin sigma over mean | ≤ 0.2 | 0.036 | fs_hot | schematic cell |
| Read bench bits wrong | 0 | 0 of 192 | every corner | extracted slice in the macro |
| Address, we and din 0.35 ns behind `wl_en`, bits wrong | 0 | 0 of 32 | every corner | extracted slice in the macro |
| Routed address behind `wl_en` | ≤ 0.35 ns | -0.037 ns | routed | |
| Extra `sae` pulses in a 20 us high phase | 0 | 0 | ff_hot | schematic control and replica, slice wiring as loads |
| Sense threshold with no mismatch, previous output 0 | within ±2 mV | -0.45 mV | sf_hot | extracted slice |
| Sense threshold with no mismatch, previous output 1 | within ±2 mV | -0.30 mV | ss_cold | extracted slice |
| Highest wordline, `wr_en` or `sae` during a 1 us supply ramp | ≤ 10 % of vdd | 42.5 % (`rwl_b`) | ss_cold | extracted slice in the macro |
| First write and read after the ramp, bits wrong | 0 of ≥ 16 | 0 of 16 | ss_cold, ff_hot | extracted slice in the macro |

The items open in `signoff/pending`, which CI prints, are these, so the
sign-off of the macro ends SIGNOFF OPEN; the slice's own sign-off
(`signoff/column.toml`) ends SIGNOFF PASS. The read energy is 6.88 pJ at tt against 6 pJ.
The sense amplifier was redrawn in 2 x 2 common-centroid quads, which took
the read from 11.69 to 8.27 pJ, and three recorded attempts at the
amplifier's own energy brought it to 6.88 pJ with the pooled offset kept
under 5 mV; the analysis of Design failures, section 15, shows that the
amplifiers' parts other than the input pair already take more than the
188 fJ a decision that 6 pJ leaves them. During a 1 us supply ramp the
control lines float at a share of the supply set by their capacitance until
about 0.6 V, so `rwl_b` reaches 42.5 % of the supply at ss_cold against 10 %
(Design failures, section 11). The planted fault that lets the replica tap
close `rwl` is not caught since segment B's wordline carries its own load
and not a whole row's (Design failures, section 10.5). CI took 291.2
CPU-minutes against the budget of 180 (section 4). The March self-test and
the multiplexed bank are later parts of the specification and are not
built.

### 2.1 Model

The Python model (`model/`, numpy and scipy) stands in for the transistors.
Its signal-flow view integrates the cell read current into the bitline and
the sense input behind its isolation device over the selected row's waveform
up to `sae`, and sums the decoder, replica, `sae` and sense delays for the
access. Its nominal split is that of one extracted slice read on the model's
own timing deck, because the DC cell current misses the access device's
channel charge, and the integration scales it with the cell current for the
statistics (Design failures, section 16). Its statistical view fits the
sampled cell currents and offsets and integrates the read-failure
probability of one bit read. Every parameter comes from block decks that the
`model` bench runs at the corner, and the same bench reads the macro once in
each mode as its reference, at the stated minimum clock. The figures below
come from the run of section 2; the noise is an estimate from `.noise`,
since ngspice has no periodic noise analysis.

| Corner | Split fast, model / transistors (mV) | Split robust, model / transistors (mV) | Error (%) | Fast read failure | Noise estimate (mV) |
|---|---|---|---|---|---|
| tt | 214 / 215 | 711 / 690 | 3.0 | 1e-71 | 5.70 |
| ss_cold | 176 / 171 | 819 / 787 | 4.2 | 2e-29 | 4.79 |
| sf_hot | 183 / 180 | 631 / 621 | 1.7 | 6e-50 | 6.72 |
| fs_hot | 177 / 174 | 486 / 473 | 2.7 | 3e-53 | 6.31 |
| ff_hot | 251 / 254 | 699 / 691 | 1.2 | 2e-127 | 5.67 |

The planted fault `bitcell_access_short` draws the bitcell schematic's access
devices at the minimum length while the drawn slice keeps 0.35 um. The
model's timing deck loads its rows with schematic cells and takes its cell
currents from them, so its fast split parts from the macro's by 26 to 51 %
over the corners, and the fault is caught in the same run. The datasheet, `doc/datasheet.rst`,
gives every figure with its source and run.

### 2.2 Characterisation outside CI

These runs are make targets, run on the circuits of this release.

| Run | Command | Figures | Source |
|---|---|---|---|
| Offset, two 300-sample draws (seeds 7 and 2027) at the five corners, pooled | `make offset-mismatch` | pooled sigma 3.32 mV at tt, 3.58 mV at ss_cold, 3.56 mV at sf_hot, 3.90 mV at fs_hot, 3.39 mV at ff_hot; the two draws differ by at most 0.21 mV | extracted slice |
| Bitcell mismatch rows, two 300-sample draws (seeds 7 and 2027) at the five corners | `make cell-mismatch` | least read SNM 323 mV (sf_hot), least write trip point 413 mV and largest sigma over mean 0.041 (fs_hot), against 100 mV, 0 mV and 0.2 | schematic cell |
| Clock phases below the stated minimum, ss_cold | `make clock-limits` | 0 bits wrong at a 2.4 ns high phase and at a 2.2 ns low phase (fast split 120 mV); 139 of 224 bits wrong at a 1.8 ns low phase | extracted slice in the macro |
| Read bench against tight step control, ss_cold | `make read-tight` | fast split 173.9 against 169.3 mV (2.8 %), robust split 781.3 against 775.8 mV (0.7 %), access 3.141 against 3.133 ns and 3.272 against 3.262 ns (0.3 %), within the 5 % asked | extracted slice in the macro |
| Energy by block, tt | `make energy` | sense amplifiers 3.885, control 1.900, decoder 0.436, precharge 0.344, replica 0.225, write 0.087 pJ; 6.878 pJ in all | extracted slice in the macro |
| Corner crossings | `make crossings` | table in `doc/crossings.rst` | schematic cell, extracted slice |

## 3. Commands

The main job writes and reads the macro with the sequencer at tt and prints
its figures:

    make read

It takes about 12 CPU-minutes. signoff exits with status 1, and so does
make, while a row that it prints is missed: at tt that is the read energy,
listed in `signoff/pending`. In a fresh clone of this release it built the
co-simulation library and the slice, printed every figure of section 2 at tt
and stopped with that status.

The tests of the measurement code, the model, the driver and checker, and
the sequencer:

    make test

`make` builds the co-simulation library from source and draws the column
slice into `build/layout/column.gds` (`make layout-png` redraws the picture),
and every target that simulates the macro builds both first. The sign-off of
the project is the machine's `signoff` command, which this project needs and
does not contain: `signoff run signoff/column.toml` checks the drawn slice
(DRC in KLayout and Magic, LVS, extraction and the offset row on the
extracted netlist), and `signoff run signoff/sram16x16.toml` runs every bench
at every corner and holds each figure to the specification. Only a last line
of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, which CI prints. `.ci/run` installs what the
project uses, builds, runs the tests and the sign-off, and prints its own CPU
time.

The characterisation runs outside CI are make targets, each writing under
`build/characterisation/`.

| Target | Run |
|---|---|
| `make offset-mismatch` | offset bench, 300 samples with seeds 7 and 2027, on the extracted slice at the five corners, pooled |
| `make cell-mismatch` | read SNM and write margin benches, 300 samples with seeds 7 and 2027 at the five corners |
| `make clock-limits` | read bench at ss_cold with the high or the low phase below the stated minimum |
| `make read-tight` | read bench at ss_cold against a run with `reltol=1e-4` and a 20 ps step limit |
| `make crossings` | each block's shortest bench at the crossings of supply, temperature and passives |
| `make energy` | read energy of each block on its own supply, tt |
| `make model` | model bench at the five corners |
| `make plots` | the datasheet's plots from the benches' output (needs matplotlib) |

## 4. Run time

The CI run of section 2 took 80 minutes on this machine's 8 cores, with six
runs at a time, and 291.2 CPU-minutes (user plus system time of `.ci/run`,
which it prints at its end), against the budget of 180. The overrun stands
in `signoff/pending`. A 2-core machine would need about 150 minutes, beyond
CI's 120. A sampler of the run's processes gave, in CPU-minutes: `corners`
86 (five runs of about 17), `read` 56 (five of about 11), `patterns` 25,
`model` 22 and the same again for the planted fault aimed at it, `offset`
21 over both configurations, the uncaught replica fault's `hold` run 11,
`power_up` 6, and the tests, the flow and the rest the remainder. The
longest single run is the `patterns` bench at tt, 148 cycles of 6 ns,
about 25 minutes. A macro run costs about 10 CPU-seconds a 6 ns cycle with
sixteen extracted slices, and the rows fix the corners and the bits that the
function benches must read, so the cost follows from them; the offset
search, the operating point of the macro benches and the model's decks were
cut, and no bench was shortened (Design failures, section 17). A macro run
holds about 2.5 GB. The function benches (`patterns`, `corners`) run with
`bypass` and the standard SPICE truncation tolerance, because they judge
bits and not edges, and the `read` bench keeps XSPICE's tight tolerance for
its figures.
