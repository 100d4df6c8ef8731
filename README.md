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

The blocks are one subcircuit a file under `cells/`. The top level
`cells/sram16x16.spice` and the macro benches' initial state
`benches/macro_ic.spice` are typed out by the scripts in `scripts/`.

## 2. Results

The figures below come from one `signoff run signoff/sram16x16.toml` of this
tree in a fresh clone (commit `f1122a1`). Two later changes were not in that
run: the write margin rows were extended to every corner, which a `signoff sim`
of that bench then ran, and the read and hold measurements now share one file
loader, which their tests and a rerun on that run's waveforms cover.
Every figure is from the schematic, with estimated wire loads. No layout is
drawn yet, so the rows that name an extracted slice are met on the schematic
only and stay in `signoff/pending`. The worst corner or sample is given.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Sense amplifier offset sigma | ≤ 6 mV | 5.94 mV | tt, 30 samples | met, schematic |
| Bitline split at sae, fast | ≥ 50 mV | 341 mV | fs_hot | met, schematic |
| Bitline split at sae, robust | ≥ 100 mV | 778 mV | fs_hot | met, schematic |
| Read access, fast | ≤ 4 ns | 2.91 ns | ss_cold | met, schematic |
| Read access, robust | ≤ 7 ns | 3.20 ns | ss_cold | met, schematic |
| Read SNM | ≥ 100 mV | 326 mV | sf_hot, sample 18 | met, schematic |
| Read energy, fast | ≤ 6 pJ | 7.21 pJ | tt | missed, schematic |
| Hold leakage (stretch) | ≤ 2 uA | 0.037 uA | ff_hot | met, schematic |
| Model split error | ≤ 10 % | | | model not built |
| Model read failure, fast (stretch) | ≤ 1e-9 | | | model not built |
| Patterns, both modes | 0 of 1536 bits wrong | 0 | tt | met, schematic |
| Checkerboard and inverse, both modes | 0 of 1024 bits wrong | 0 | every corner | met, schematic |
| Sequencer bench | 0 failures, ≥ 200 checks | 0 of 60602 | RTL | met |
| Sequencer reset test | 0 unknown outputs | 0 | RTL, Icarus | met |
| Sequencer slack, slow and fast, 5% derate | ≥ 0 ns | 0.206 ns (hold, fast) | routed | met |
| Sequencer routing violations | 0 | 0 | routed | met |

The project adds rows of its own for cases from the design review. They were
met in the same run.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Write trip point, every sample | ≥ 0 mV | 452 mV | fs_hot, 30 samples (`signoff sim`) |
| Write margin sigma over mean | ≤ 0.2 | 0.036 | fs_hot (`signoff sim`) |
| Read bench bits wrong | 0 | 0 | every corner |
| Address 0.35 ns behind `wl_en`, bits wrong | 0 | 0 | every corner |
| Routed address behind `wl_en` | ≤ 0.35 ns | -0.037 ns | routed |
| Extra `sae` pulses in a 20 us high phase | 0 | 0 | ff_hot |

The `read` bench also prints the robust-to-fast split ratio (2.2 to 2.75), the
time from the address edge to the wordline (1.94 ns at ss_cold, 1.73 ns at
fs_hot) and from the wordline to `sae` (0.25 ns fast and 0.54 ns robust at
ss_cold, 0.23 and 0.46 ns at fs_hot). The fast split is far above the 100 mV
that the plan aimed at, because the cell pulls about 3 mV/ps at tt and the
gate delays between tap and `sae` and between `sae` and the closing row do
not shrink with it.

## 3. Commands

The main job writes and reads the macro with the sequencer at tt and prints
its figures:

    make read

The tests of the measurement code, the driver and checker, and the sequencer:

    make test

`make` builds the co-simulation library from source. The sign-off of the
project is the machine's `signoff` command, which this project needs and does
not contain: `signoff run signoff/sram16x16.toml` runs every bench at every
corner and holds each figure to the specification. Only a last line of
SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which CI prints. `.ci/run` installs what the
project uses, builds, runs the tests and the sign-off.

## 4. Run time

A macro run spends about four minutes expanding the kit's device models
before its first time step (2,300 kit devices, about 2.5 GB). In the CI run of
section 2 the `patterns` bench (147 clock cycles of 10 ns) took 43 minutes at
tt, about 16 s of analysis per cycle with five other macro runs on the
machine. The whole CI run, six runs at a time on 8 cores, took 52 minutes. On
a 2-core machine it would take about three times as long, which is more than
CI allows.
