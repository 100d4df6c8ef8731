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
`layout/column.py` at a 4.16 um pitch and 113.6 um high (514.7 um2), and every
macro bench simulates sixteen of its extracted netlists. The top level
`cells/sram16x16.spice` and the macro benches' initial state
`benches/macro_ic.spice` are typed out by the scripts in `scripts/`.

![Column slice](doc/column_layout.png)

## 2. Results

The figures below come from one `.ci/run` of commit `07513e9` in a fresh
clone with an empty HOME (`signoff run` of both configurations). Every macro
bench simulates sixteen extracted slices (Magic's extraction of the drawn
slice, with wiring capacitance), the control, replica and decoder schematics
with estimated wire loads, and the sequencer co-simulated. signoff's table
labels every row of a models configuration "on the schematic", and the
figures below say where the column was extracted. The bitcell rows use the
schematic cell, as the specification asks. The worst corner or sample is
given.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Sense amplifier offset sigma | ≤ 6 mV | 4.24 mV | tt, 30 samples | extracted slice | met |
| Bitline split at sae, fast | ≥ 50 mV | 196 mV | fs_hot | extracted slice in the macro | met |
| Bitline split at sae, robust | ≥ 100 mV | 421 mV | fs_hot | extracted slice in the macro | met |
| Read access, fast | ≤ 4 ns | 3.65 ns | ss_cold | extracted slice in the macro | met |
| Read access, robust | ≤ 7 ns | 3.81 ns | ss_cold | extracted slice in the macro | met |
| Read SNM | ≥ 100 mV | 326 mV | sf_hot, sample 18 | schematic cell | met |
| Read energy, fast | ≤ 6 pJ | 11.69 pJ | tt | extracted slice in the macro | missed |
| Hold leakage (stretch) | ≤ 2 uA | 0.037 uA | ff_hot | schematic cells | met |
| Model split error | ≤ 10 % | 7.1 % | ss_cold, robust | model against extracted slice in the macro | met |
| Model read failure, fast (stretch) | ≤ 1e-9 | 4e-54 | ss_cold | model | met |
| Patterns, both modes | 0 of 1536 bits wrong | 0 | tt | extracted slice in the macro | met |
| Checkerboard and inverse, both modes | 0 of 1024 bits wrong | 0 | every corner | extracted slice in the macro | met |
| Sequencer bench | 0 failures, ≥ 200 checks | 0 of 60602 | RTL | | met |
| Sequencer reset test | 0 unknown outputs | 0 | RTL, Icarus | | met |
| Sequencer slack, slow and fast, 5% derate | ≥ 0 ns | 0.206 ns (hold, fast) | routed | | met |
| Sequencer routing violations | 0 | 0 | routed | | met |

The read bench gives these figures at each corner (extracted slice in the
macro, 10 ns cycle).

| Corner | Split fast (mV) | Split robust (mV) | Access fast (ns) | Access robust (ns) |
|---|---|---|---|---|
| tt | 221 | 620 | 2.48 | 2.57 |
| ss_cold | 197 | 815 | 3.65 | 3.81 |
| sf_hot | 196 | 560 | 3.12 | 3.22 |
| fs_hot | 196 | 421 | 3.20 | 3.30 |
| ff_hot | 247 | 595 | 1.96 | 2.04 |

The project adds rows of its own for cases from the design review and for
power-up. Every one was met in the same run except the power-up peak.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Write trip point, every sample | ≥ 0 mV | 452 mV | fs_hot, 30 samples | schematic cell |
| Write margin sigma over mean | ≤ 0.2 | 0.036 | fs_hot | schematic cell |
| Read bench bits wrong | 0 | 0 | every corner | extracted slice in the macro |
| Address, we and din 0.35 ns behind `wl_en`, bits wrong | 0 | 0 | every corner | extracted slice in the macro |
| Routed address behind `wl_en` | ≤ 0.35 ns | -0.037 ns | routed | |
| Extra `sae` pulses in a 20 us high phase | 0 | 0 | ff_hot | schematic control and replica, slice wiring as loads |
| Sense threshold with no mismatch, previous output 0 | within ±2 mV | 0.55 mV | ss_cold | extracted slice |
| Sense threshold with no mismatch, previous output 1 | within ±2 mV | 0.20 mV | tt | extracted slice |
| Highest wordline, `wr_en` or `sae` during a 1 us supply ramp | ≤ 10 % of vdd | 45.5 % (`rwl_b`) | ss_cold | extracted slice in the macro |
| First write and read after the ramp, bits wrong | 0 of ≥ 16 | 0 of 16 | ss_cold, ff_hot | extracted slice in the macro |

Three items stay open in `signoff/pending`, which CI prints, so the sign-off
ends SIGNOFF OPEN. The read energy stays above its limit: on the schematic the
best design that keeps the offset took 7.075 pJ at tt, and the drawn slice's
wiring on `sae` and inside each amplifier raises it to 11.69 pJ (Design
failures, sections 9 and 10). During a 1 us supply ramp the control lines
float at a share of the supply set by their capacitance until about 0.6 V,
and the slice couples `sae` mostly to vdd, so `rwl_b` reaches 45.5 % at
ss_cold and `sae` 30.0 % at ff_hot against 10 %. Four recorded attempts in
control, replica and decoder are in Design failures, section 11. The
planted fault that lets the replica tap close `rwl` is not caught since
segment B's wordline carries its own load and not a whole row's (Design
failures, section 10.5).

### 2.1 Model

The Python model (`model/`, numpy and scipy) stands in for the transistors.
Its signal-flow view integrates the cell read current into the bitline and
the sense input behind its isolation device over the selected row's waveform
up to `sae`, and sums the decoder, replica, `sae` and sense delays for the
access. Its statistical view fits the sampled cell currents and offsets and
integrates the read-failure probability of one bit read. Every parameter
comes from block decks that the `model` bench runs at the corner, and the same
bench reads the macro once in each mode as its reference. The figures below
come from the run of section 2; the noise is an estimate from `.noise`, since
ngspice has no periodic noise analysis.

| Corner | Split fast, model / transistors (mV) | Split robust, model / transistors (mV) | Error (%) | Fast read failure | Noise estimate (mV) |
|---|---|---|---|---|---|
| tt | 221 / 227 | 637 / 605 | 5.3 | 2e-124 | 1.29 |
| ss_cold | 201 / 199 | 857 / 800 | 7.1 | 4e-54 | 2.95 |
| sf_hot | 196 / 201 | 579 / 555 | 4.4 | 6e-85 | 3.45 |
| fs_hot | 197 / 201 | 446 / 418 | 6.6 | 7e-89 | 2.65 |
| ff_hot | 251 / 256 | 618 / 594 | 4.1 | 1e-175 | 1.41 |

The planted fault `bitcell_access_short` draws the bitcell schematic's access
devices at the minimum length while the drawn slice keeps 0.35 um. The model
takes its cell current from the schematic cell, so its split parts from the
macro's by 61 to 116 % over the corners, and the fault is caught in the same
run. The datasheet,
`doc/datasheet.rst`, gives every figure with its source and run.

### 2.2 Characterisation outside CI

These runs are make targets, run on the same tree (the offset runs before
the last change of the `sae` driver and the function benches' clock, which
neither touches).

| Run | Command | Figures | Source |
|---|---|---|---|
| Offset, 300 samples, seed 7 | `make offset-mismatch` | sigma 3.65 mV at tt, 3.11 mV at ss_cold, 4.19 mV at ff_hot | extracted slice |
| Minimum high phase, 3.0 ns in a 10 ns cycle | `make high-phase` | 0 bits wrong at ss_cold, split 194/1191 mV, access 3.66/3.92 ns, as the read bench at 10 ns, run before segment B's wordline load was corrected (Design failures, section 10.5) | extracted slice in the macro |
| Corner crossings | `make crossings` | table in `doc/crossings.rst` | schematic cell, extracted slice |

The minimum clock high phase is 3.0 ns at ss_cold: at 2.4 ns the falling
clock closed `rwl` before segment B tripped, no robust `sae` fired, and the
outputs kept the previous word. The function benches run a 6 ns cycle with a
3.2 ns high phase. The read bench runs a 10 ns cycle, because after a read the
sense amplifier's reset leaves the bitlines up to 0.22 V apart, which a 2.6 ns
low phase does not equalize at ss_cold (listed in `signoff/pending`).

## 3. Commands

The main job writes and reads the macro with the sequencer at tt and prints
its figures:

    make read

The tests of the measurement code, the driver and checker, and the sequencer:

    make test

`make` builds the co-simulation library from source and draws the column
slice into `build/layout/column.gds` (`make layout-png` redraws the picture).
The sign-off of the project is the machine's `signoff` command, which this
project needs and does not contain: `signoff run signoff/column.toml` checks
the drawn slice (DRC in KLayout and Magic, LVS, extraction and the offset row
on the extracted netlist), and `signoff run signoff/sram16x16.toml` runs every
bench at every corner and holds each figure to the specification. Only a last
line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, which CI prints. `.ci/run` installs
what the project uses, builds, runs the tests and the sign-off, and prints
its own CPU time.

The characterisation runs outside CI are make targets, each writing under
`build/characterisation/`.

| Target | Run |
|---|---|
| `make offset-mismatch` | offset bench, 300 samples, on the extracted slice at tt, ss_cold and ff_hot |
| `make high-phase` | read program at the minimum clock high phase, ss_cold |
| `make crossings` | each block's shortest bench at the crossings of supply, temperature and passives |
| `make energy` | read energy of each block on its own supply, tt |
| `make model` | model bench at the five corners |
| `make plots` | the datasheet's plots from the benches' output (needs matplotlib) |

## 4. Run time

The CI run of section 2 took 40 minutes on 8 cores, with six runs at a time,
and 151.1 CPU-minutes (user plus system time of `.ci/run`, which it prints at
its end), within the budget of 180. A 2-core machine therefore needs about
80 minutes, within CI's 120. The longest single run is the `patterns` bench
at tt, 147 cycles of 6 ns. The `model` bench takes about 3.8 CPU-minutes a
corner, 75 s of block decks and the rest its two reference reads of the
macro, and runs ten times, because the planted fault aimed at it reruns it
at every corner. A macro run spends about 10 s
expanding the kit's device models and about 25 s on its operating point
before the first time step, and holds about 2.5 GB. The function benches
(`patterns`, `corners`) run a 6 ns cycle with `bypass` and the standard SPICE
truncation tolerance, because they judge bits and not edges, and the `read`
bench keeps the tight tolerance for its figures.
