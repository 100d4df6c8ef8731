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

The figures below come from one `.ci/run` of commit `ff16655` in a fresh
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
| Sense amplifier offset sigma | ≤ 6 mV | 4.02 mV | tt, 30 samples | extracted slice | met |
| Bitline split at sae, fast | ≥ 50 mV | 174 mV | ss_cold | extracted slice in the macro | met |
| Bitline split at sae, robust | ≥ 100 mV | 486 mV | fs_hot | extracted slice in the macro | met |
| Read access, fast | ≤ 4 ns | 3.09 ns | ss_cold | extracted slice in the macro | met |
| Read access, robust | ≤ 7 ns | 3.27 ns | ss_cold | extracted slice in the macro | met |
| Read SNM | ≥ 100 mV | 326 mV | sf_hot, sample 18 | schematic cell | met |
| Read energy, fast | ≤ 6 pJ | 6.93 pJ | tt | extracted slice in the macro | missed |
| Hold leakage (stretch) | ≤ 2 uA | 0.037 uA | ff_hot | schematic cells | met |
| Model split error | ≤ 10 % | 3.6 % | ss_cold, robust | model against extracted slice in the macro | met |
| Model read failure, fast (stretch) | ≤ 1e-9 | 1e-29 | ss_cold | model | met |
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
| tt | 222 | 705 | 2.15 | 2.26 | 6.93 |
| ss_cold | 174 | 802 | 3.09 | 3.27 | 5.22 |
| sf_hot | 184 | 623 | 2.71 | 2.83 | 5.62 |
| fs_hot | 181 | 486 | 2.76 | 2.88 | 5.90 |
| ff_hot | 245 | 700 | 1.73 | 1.81 | 9.51 |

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
| Sense amplifier offset sigma at ss_cold and ff_hot | ≤ 6 mV | 4.53 mV | ff_hot, 30 samples | extracted slice |
| Sense threshold with no mismatch, previous output 0 | within ±2 mV | -0.82 mV | ff_hot | extracted slice |
| Sense threshold with no mismatch, previous output 1 | within ±2 mV | -0.26 mV | ff_hot | extracted slice |
| Highest wordline, `wr_en` or `sae` during a 1 us supply ramp | ≤ 10 % of vdd | 42.5 % (`rwl_b`) | ss_cold | extracted slice in the macro |
| First write and read after the ramp, bits wrong | 0 of ≥ 16 | 0 of 16 | ss_cold, ff_hot | extracted slice in the macro |

The items open in `signoff/pending`, which CI prints, are these, so the
sign-off of the macro ends SIGNOFF OPEN; the slice's own sign-off
(`signoff/column.toml`) ends SIGNOFF PASS. The read energy is 6.93 pJ at tt against 6 pJ.
The sense amplifier was redrawn in 2 x 2 common-centroid quads, which took
the read from 11.69 to 8.27 pJ, and three recorded attempts at the
amplifier's own energy brought it to 6.88 pJ with the pooled offset kept
under 5 mV; the analysis of Design failures, section 15, shows that the
amplifiers' parts other than the input pair already take more than the
188 fJ a decision that 6 pJ leaves them. The low-Vt cross-coupled nfets,
which keep the offset under 6 mV on floating bitlines (Design failures,
section 18), add 0.05 pJ to the 6.88 pJ. During a 1 us supply ramp the
control lines float at a share of the supply set by their capacitance until
about 0.6 V, so `rwl_b` reaches 42.5 % of the supply at ss_cold against 10 %
(Design failures, section 11). The planted fault that lets the replica tap
close `rwl` is caught by the `hold` bench at the default step control but
not with `reltol=1e-4`, so its catch is listed as resting on the simulator
(Design failures, section 18.5). CI took 264.4 CPU-minutes against the
budget of 180 (section 4). The March self-test and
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
| tt | 214 / 215 | 716 / 696 | 3.0 | 7e-78 | 3.85 |
| ss_cold | 176 / 171 | 827 / 798 | 3.6 | 1e-29 | 4.20 |
| sf_hot | 183 / 180 | 623 / 628 | 1.7 | 4e-56 | 4.93 |
| fs_hot | 177 / 174 | 490 / 477 | 2.6 | 1e-60 | 4.51 |
| ff_hot | 252 / 254 | 707 / 696 | 1.5 | 2e-151 | 2.20 |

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
| Offset on floating bitlines, two 300-sample draws (seeds 7 and 2027) at the five corners, pooled | `make offset-mismatch` | pooled sigma 3.07 mV at tt, 2.84 mV at ss_cold, 3.05 mV at sf_hot, 3.13 mV at fs_hot, 3.46 mV at ff_hot; the two draws differ by at most 0.26 mV | extracted slice |
| Bitcell mismatch rows, two 300-sample draws (seeds 7 and 2027) at the five corners | `make cell-mismatch` | least read SNM 323 mV (sf_hot), least write trip point 413 mV and largest sigma over mean 0.041 (fs_hot), against 100 mV, 0 mV and 0.2 | schematic cell |
| Clock phases below the stated minimum, ss_cold | `make clock-limits` | 0 bits wrong at a 2.4 ns high phase and at a 2.2 ns low phase (fast split 123 mV); 108 of 224 bits wrong at a 1.8 ns low phase | extracted slice in the macro |
| Read bench against tight step control, ss_cold | `make read-tight` | fast split 174.1 against 169.5 mV (2.7 %), robust split 801.6 against 795.6 mV (0.7 %), access 3.092 against 3.082 ns and 3.272 against 3.264 ns (0.3 %), within the 5 % asked | extracted slice in the macro |
| Energy by block, tt | `make energy` | sense amplifiers 3.979, control 1.901, decoder 0.436, precharge 0.302, replica 0.224, write 0.088 pJ; 6.931 pJ in all | extracted slice in the macro |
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

The CI run of section 2 took 79 minutes on this machine's 8 cores, with six
runs at a time, and 264.4 CPU-minutes (user plus system time of `.ci/run`,
which it prints at its end), against the budget of 180. The overrun stands
in `signoff/pending`. A 2-core machine would need about 135 minutes, beyond
CI's 120. The run folders' times give, in minutes of one core: `corners` 71
(five runs of about 14), `read` 48 (five of about 10), `model` 40 and about
as much again for the planted fault aimed at it, `patterns` 22, `offset` 20
over both configurations (125 runs), the replica fault's `hold` run 7,
`power_up` 5, and the tests, the flow and the rest the remainder. The
longest single run is the `patterns` bench at tt, 148 cycles of 6 ns,
about 22 minutes. A macro run costs about 10 CPU-seconds a 6 ns cycle with
sixteen extracted slices, and the rows fix the corners and the bits that the
function benches must read, so the cost follows from them; the offset
search, the operating point of the macro benches and the model's decks were
cut, and no bench was shortened (Design failures, sections 17 and 18). A macro run
holds about 2.5 GB. The function benches (`patterns`, `corners`) run with
`bypass` and the standard SPICE truncation tolerance, because they judge
bits and not edges, and the `read` bench keeps XSPICE's tight tolerance for
its figures.
