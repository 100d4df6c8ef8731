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

The table below gives each row of the specification with the run that made
it. Every figure is from the schematic: no layout is drawn yet, so the rows
that name an extracted slice are met on the schematic only and stay in
`signoff/pending`. The worst corner is named for rows run at every corner.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| Sense amplifier offset sigma | ≤ 6 mV | see 2.1 | `offset`, tt, 30 samples | schematic |
| Bitline split, fast | ≥ 50 mV | see 2.1 | `read`, every corner | schematic |
| Bitline split, robust | ≥ 100 mV | see 2.1 | `read`, every corner | schematic |
| Read access, fast | ≤ 4 ns | see 2.1 | `read`, every corner | schematic |
| Read access, robust | ≤ 7 ns | see 2.1 | `read`, every corner | schematic |
| Read SNM | ≥ 100 mV | see 2.1 | `snm`, every corner, 30 samples | schematic |
| Read energy, fast, tt | ≤ 6 pJ | see 2.1 | `read`, tt | schematic |
| Hold leakage, ff_hot (stretch) | ≤ 2 uA | see 2.1 | `leakage`, ff_hot | schematic |
| Patterns, both modes, tt | 0 errors | see 2.1 | `patterns`, tt | schematic |
| Checkerboard and inverse, every corner | 0 errors | see 2.1 | `corners`, every corner | schematic |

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
before its first time step (2,300 kit devices, 2.5 GB). See 2.1 for the
seconds per 10 ns cycle and the CI time.
