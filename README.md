# duffel-clock

duffel-clock is a fractional-N charge-pump PLL for one tile of a many-tile accelerator. It makes
2.5 to 4.5 GHz from a 250 MHz reference on ASAP7 at 0.7 V ±5%, from -40 to 125 °C. A first-order
accumulator drives an N/N+1 divider, and an 8-bit digital-to-time converter (DTC) delays each
reference edge by the accumulator's residue times the DTC gain, so that the detector sees the
divider edge and the reference edge together even in fractional mode. The detector and pump are
therefore the critical circuit: a tri-state NAND PFD whose reset turns the pump fully on, and a
current-steering pump whose sources never turn off, with a buffer that holds the dump node at Vc.
The logic searches the band at start and at every hop, sets the pump current from the divide
ratio and the band's gain, learns the DTC gain by LMS, centres the sampler on the lock point,
reports lock and counts the divided clock against the reference in its frequency monitor.

```
 ref_clk ──►[ DTC 8b ]──ref_d──►┌──────┐ up,dn  ┌───────────┐ vc  ┌───────────┐      ┌──────────┐
              ▲ dtc_code        │ PFD  │───────►│ pump +    │────►│ filter    │─vc──►│ ring VCO │─►[out buf + gate]─► clk_out
              │        clk_div─►└──────┘        │ dump buf  │     │ R1 C1 C2  │      │ 3 stages │      │
   ┌──────────┴──────────────────┐              └───────────┘     └───────────┘      └──────────┘      │
   │ logic (SystemVerilog)       │──── icp, band, preset, en, clk_gate ──►                             │
   │ regs, sequencer, band search│◄──── clk_div ◄──[ divider 10..19, TSPC 2/3 chain ]◄───────────────────┘
   │ accumulator, LMS, lock,     │──── div_ctrl ───►
   │ offset, frequency monitors  │◄──── early, trim ──[ sampler: sense-amplifier flop, 5-bit trim ]
   └─────────────────────────────┘
```

The datasheet (`doc/datasheet.md`) holds the ports, the register map, the start-up and hop
sequence, the model and every result with its margin at each corner.

## Results

Every figure below comes from the `signoff run` of the clean-clone run of `.ci/run` on commit
6d1a5b9, which gave the same figures as the run on b47f667 and adds the ff case's static offset. The block rows come from the schematic in ngspice with the corner's models, a 0.15 fF
load on every local net and ±20% on the ideal resistors and capacitors; the model rows from the
real-number model with the block tables that the model bench measured on the schematic at the same
corner; the jitter from the noise bench's estimate, since ngspice's devices are silent in
transient; the logic's rows from its routed layout, extracted by the stock flow. No analog block
has an extracted view. The datasheet gives every row with its margin,
at twice the wire load and at the crossings of the ranges as well.

| Row | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|
| range_low (GHz) | at most 2.5 | 1.907 | 1.831 | 2.011 | ring, schematic |
| range_high (GHz) | at least 4.5 | 5.448 | 4.679 | 6.420 | ring, schematic |
| band_overlap (%) | at least 10 | 36.1 | 30.5 | 37.1 | ring, schematic |
| static offset, seeds and nominal, over Vc = 0.25 to 0.45 V (ps) | ±10 | +5.24 / −4.64 | +4.23 / −6.63 | +6.03 / −2.65 | pfd_cp with the mismatch of detector, pump, buffer and bias cell, schematic |
| static offset, one fixed draw at ss, -40 °C, code 15, over Vc = 0.25 to 0.45 V (ps) | ±10 (project row) | | −4.03 to −8.99 | | pfd_cp, settled cycles, schematic |
| static offset, the bench's seed 2 at ff with R and C +20%, code 13, over Vc = 0.25 to 0.45 V (ps) | ±10 (project row) | | | **+11.01** to +10.01 (missed, open) | pfd_cp, settled cycles, schematic |
| pump_current (%) | at most 15 | 0.59 | 9.66 | 13.62 | pump, schematic |
| reference_spur (dBc) | at most -35 at ss | | -105.5 | | spur, schematic with the ring's measured gain |
| jitter, 10 kHz to 100 MHz (ps rms) | at most 5 (ss; tt and ff project rows) | 2.60 | 3.19 | 2.30 | noise, estimate |
| bandwidth (MHz) | 2 to 12 | 5.95 to 6.86 | 5.21 to 6.09 | 6.49 to 7.61 | model |
| phase_margin (°) | at least 45 | 58.9 | 58.3 | 57.0 | model |
| lock_window, least Vc margin (mV) | at least 0 | 77.1 | 29.3 | 56.9 | model |
| hop_settling (µs) | at most 4 | 2.45 | 2.76 | 2.24 | model |
| hop_locked, HOP write to LOCKED (µs) | at most 4 | 3.13 | 2.87 | 3.13 | model, project row |
| thermal_phase_error (ps) | at most 20 | 3.84 | 4.36 | 5.40 | model, pump and vmid over the ramp |
| frac_spur_worst, F = 1/1024, 1/64, 0.2, 0.5, 1023/1024 (dBc) | at most -40 (project row) | -40.55 | -42.90 | **-38.98** (missed, open) | model |
| lms_error (codes) | at most 2 (project row) | 1.40 | 1.09 | 1.55 | model |
| offset_error (trim steps) | at most 1 (project row) | 1.00 | 0.23 | 0.12 | model |
| power (mW) | at most 32 | 2.77 | | | power, schematic |
| sampler offset, seeds (ps) | ±3 | +1.39 / −1.93 | +2.27 / −2.30 | +0.70 / −1.62 | sampler, schematic |
| lock (ps) | at most 20 | 7.18 | 8.78 | 6.88 | loop, schematic |
| model_agreement (% of the step) | at most 20 | 2.4 | 2.4 | 5.1 | loop, model against schematic |
| logic slack, setup and hold, slow and fast (ns) | at least 0 | 0.044 / 0.055 slow, 0.473 / 0.019 fast | | | flow, extracted layout, 0 route violations |

The sign-off on 6d1a5b9 ended SIGNOFF OPEN: three rows miss and stand on the open list
(frac_spur_worst at ff, loop_start_hold at every corner and static_offset_passives_max), and 10 of
10 planted faults were caught. It took 175.7 bench CPU minutes over 59 bench runs, faults and the
logic's flow included, against a budget of 200, with four benches at a time on eight cores, and
the whole CI run took 46 minutes on the clock. The run on b47f667 took 451.8 CPU minutes and 116
minutes, on a host where benches that b47f667 does not change ran 2.4 times their CPU of
the run on 2c5148b. A two-core run has not been made; at two at a time it would take about the CPU
sum over two, some 90 minutes on the clock. `make
signoff` runs a bench for every two cores, at least two and at most four at a time (`make signoff
JOBS=2` to choose). A bench's CPU time grows with the benches beside it, so a run of four at a
time prints CPU minutes a quarter to a half above those of a two-core machine. The rows still open
are listed with their reasons in `signoff/pending`, which CI prints.

## Tools

You need ngspice 45 with OSDI and XSPICE, Icarus Verilog 13, Verilator 5 (with a C++ compiler for
`--timing`), Yosys with `read_slang`, OpenROAD and KLayout with the stock OpenROAD-flow-scripts
flow (`$FLOW_HOME`, /opt/orfs/flow if unset), GNU time, Python 3 with its venv module, the ASAP7
kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine, which the project needs
and does not contain. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failure is on the open list in `signoff/pending`, which CI prints.
The Makefile creates `build/venv` with the pinned NumPy, pytest and Matplotlib of
`requirements.txt` the first time a target needs Python, and runs every Python step there.

| What | Command |
|---|---|
| Tests: lint, unit tests, open list and `signoff run` (what CI runs) | `make test` |
| One bench at one corner | `make sim BENCH=ring CORNER=ss` |
| Closed loop on transistors at tt | `make loop` |
| Logic bench around the model | `make sim BENCH=logic` |
| Lock-window cases on the behavioural loop, after a tt loop run | `make cases` |
| Plots from the last runs | `make plots` |
| Loop with behavioural stand-ins, one block on transistors at a time | `make swaps` |
| Every bench at twice the wire load, against the last `make signoff` | `make wires` |
| Block benches at the crossings of the ranges | `make crossings` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block; `divider` and `duffel_clock_analog` are parents |
| `rtl/` | The logic in SystemVerilog, top `duffel_clock_logic` |
| `model/` | Real-number block models around the logic, their runner, `loop.py` for bandwidth and phase margin and `noise.py` for the jitter estimate |
| `benches/` | Command benches for `signoff` and their ngspice decks |
| `tests/` | Unit tests of the measurements and the logic, planted faults in `tests/faults/`, mutants in `tests/mutants/`, test inputs in `tests/cases/` |
| `signoff/` | The locked limits, the configuration and the open list |
| `scripts/` | Plots, CPU summary, results table, behavioural swaps |
| `doc/` | Datasheet, design review, design failures, plots |
