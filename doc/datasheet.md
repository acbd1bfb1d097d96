# duffel-clock datasheet

duffel-clock is a fractional-N charge-pump PLL for one accelerator tile, on ASAP7 at 0.7 V ±5%
from -40 to 125 °C. It makes 2.5 to 4.5 GHz from a 250 MHz reference. A first-order 16-bit
accumulator on the divided clock sets the divider to N or N+1, and an 8-bit DTC delays each
reference edge by the accumulator's residue times the DTC gain G, so that the detector sees both
edges together in fractional mode. The detector and pump are built for that: a tri-state NAND
PFD whose reset holds the pump fully on, and a current-steering pump whose sources never turn off,
with a replica loop for Iup = Idn and a buffer that holds the dump node at Vc. A three-stage ring
with a 4-bit band bank, tuned through a V-to-I header and held against temperature by a
compensated fixed header, makes the output. The logic searches the band, scales the pump current
with the band's gain, learns G by LMS and reports lock.

This edition covers the analog core on transistors, the sampling flop, the logic with its
frequency monitor, the real-number model around the logic, the reference spur and the jitter
estimate, and the logic's layout through the kit's OpenROAD flow, which runs by hand and is not yet
part of the sign-off; the open list in `signoff/pending` names what is open.

You see the blocks and their signals below; the sampling flop sits in the analog core, on ref_d
and clk_div at the detector's inputs.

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

## Analog core ports

The core is the subcircuit `duffel_clock_analog` in `circuits/duffel_clock_analog.sp`. Every
digital control input enters its block through the block's own inverter, and all digital levels
are full swing.

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | 250 MHz reference, full swing; characterised with 20 ps edges from 200 Ω |
| dtc_code0 to dtc_code7 | in | DTC code, binary; code 0 is the least delay |
| div_ctrl0 to div_ctrl4 | in | Divide ratio in binary, 8 to 31 (10 to 19 used) |
| icp0 to icp5 | in | Pump current, 1.25 µA a step |
| band0 to band3 | in | Ring band, binary; band 0 is the fastest |
| en | in | Enable, active high: bias, pump, ring and output buffer. While en is low clk_vco sits high and clk_out low |
| preset | in | High ties both filter capacitors to vmid and, while en is high, bypasses the ring's header filter so that the bias charges it within the bias wait |
| clk_gate | in | High lets clk_out run; low stops it low. The gate is sampled on the falling clock edge, so it never cuts a pulse; clk_vco keeps running |
| trim0 to trim4 | in | Sampler trim, binary; a higher code delays the sampling clock; code 16 is the centre |
| sampler_zero | in | High drives both sampler inputs from ref_d, for the auto-zero |
| ref_d | out | Delayed reference, to the logic (the DTC code is registered on its falling edge) |
| clk_div | out | Divided clock, to the logic (the accumulator runs on its rising edge) |
| early | out | Sampler decision, high after a ref_d edge when clk_div rose first; held until the next ref_d edge |
| clk_out | out | Tile clock, drives 20 fF |
| vdd, vss | supply | 0.665 to 0.735 V |

The divider takes a ratio set after clk_div edge k for the period from edge k+1 to k+2, so the
code of a reference edge uses the residue held one divided edge earlier. The code is registered
on the falling edge of ref_d, after the reference's falling edge has left the DTC, and it must
settle 0.6 ns before the next rising edge of ref_clk.

## Logic

The logic is `duffel_clock_logic` in `rtl/`, synthesisable SystemVerilog, one module a file. It
runs on ref_clk, apart from the accumulator on clk_div, the DTC code register on the falling
edge of ref_d, and the capture of `early`, the LMS update and the offset monitor on the falling
edge of ref_clk. `make lint` checks it in Verilator (`-Wall`), Icarus and Yosys (`read_slang`,
`synth`).

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz reference, undelayed |
| rst_n | in | 1 | Asynchronous reset, active low |
| psel, penable, pwrite, paddr, pwdata | in | 1, 1, 1, 8, 32 | APB3 on ref_clk |
| prdata, pready, pslverr | out | 32, 1, 1 | APB3; pready is always high, pslverr answers an unmapped or unaligned address |
| clk_div | in | 1 | Divided clock from the core |
| ref_d | in | 1 | Delayed reference from the core |
| early | in | 1 | Sampler output, high when clk_div arrives first |
| en, preset, clk_gate | out | 1 each | To the core: enable, filter preset to vmid, clk_out gate |
| band | out | 4 | Ring band, 0 is the fastest |
| icp | out | 6 | Pump code, 1.25 µA a step |
| div_ctrl | out | 5 | Divide ratio, N or N+1 |
| dtc_code | out | 8 | DTC code |
| trim | out | 5 | Sampler trim, mid code 16 |
| sampler_zero | out | 1 | To the sampler: high drives both its inputs from ref_d, for the auto-zero |
| locked | out | 1 | High while the new frequency is held |

### Registers

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | EN | RW | 1 |
| | | 1 | HOP, a one-cycle pulse that reads 0 | W | 0 |
| | | 2 | LMS_EN | RW | 1 |
| | | 3 | MON_EN, runs the frequency monitor; 0 clears its result | RW | 0 |
| 0x04 | FCW | 15:0 | F, applied at a hop or at start | RW | 13107 |
| | | 20:16 | N | RW | 16 |
| 0x08 | ICP | 7:0 | ICP_K, the pump law constant | RW | 32 |
| | | 13:8 | ICP_OVERRIDE | RW | 18 |
| | | 16 | OVR, take ICP_OVERRIDE in place of the law | RW | 0 |
| 0x0C | DTC | 7:0 | G; a write loads G for the active word and cancels a rescale in progress, a read gives the learnt G | RW | 124 |
| | | 11:8 | MU, LMS step 2^-MU | RW | 4 |
| 0x10 | STATUS | 0 | LOCKED | RO | 0 |
| | | 1 | LOL, sticky, write 1 to clear | W1C | 0 |
| | | 2 | CAL_FAIL | RO | 0 |
| | | 3 | SEARCH_FAIL | RO | 0 |
| | | 4 | BUSY | RO | 0 |
| | | 5 | SLIP, sticky: a clk_div edge gained or lost since lock ended LOCKED; write 1 to clear | W1C | 0 |
| | | 11:8 | BAND | RO | 8 |
| 0x14 | FMON | 15:0 | COUNT, clk_div edges in the last window, saturating at 65535 | RO | 0 |
| | | 19:16 | W, a window of 2^W reference cycles; a write restarts the window | RW | 10 |
| | | 20 | LOW, COUNT below 2^W - TOL, or zero | RO | 0 |
| | | 21 | HIGH, COUNT above 2^W + TOL | RO | 0 |
| | | 22 | VALID, a window has ended since the last restart | RO | 0 |
| | | 31:24 | TOL, the half-width of the band in edges; a write restarts the window | RW | 1 |
| 0x18 | OFFSET | 4:0 | TRIM, the sampler trim now driven | RO | 16 |
| | | 15:8 | Static offset of the loop in trim steps, less the sampler's own, two's complement | RO | 0 |
| | | 16 | VALID, a mean has ended since the auto-zero | RO | 0 |
| | | 17 | ZEROED, the auto-zero ran and did not reach the trim's end | RO | 0 |
| | | 23:18 | ZERO, the sampler's own code in half steps | RO | 32 |
| 0x20 + 4b | KBAND[b], b = 0 to 15 | 7:0 | Gain of band b in 0.25 GHz/V | RW | 35, 33, 31, 30, 28, 27, 26, 25, 23, 22, 22, 21, 20, 20, 19, 19 |

The pump code follows the divide ratio and the selected band's gain, icp = clamp(round(ICP_K ×
N / KBAND[band]), 1, 63), so the loop bandwidth stays within 5.6 to 6.8 MHz on every band that
the search selects at every corner (model bench). The KBAND reset
values are the mean tuning gains of the ring bench at tt (schematic); you can write your own.

### Start-up and hop

1. After reset the sequencer holds the core disabled, then enables it and waits 256 reference
   cycles for the bias. Preset is high, so the ring's header filter is bypassed and charged by the
   bias cell; the ring is within 1% of its final frequency at the end of the wait (row
   ring_start). From the rise of `en`, through the wait and the band search, `sampler_zero` is
   high and the offset monitor finds the trim code at which the sampler, with both inputs on
   ref_d, reads early half the time: 845 reference cycles (3.38 µs), with LMS held. It ends
   before the first lock (580 cycles before it in the logic bench), and a hop does not repeat it.
2. With Vc preset to vmid and clk_out gated, band search takes four successive-approximation
   steps, then counts the neighbouring band across the target and keeps the nearer of the two.
3. The loop closes, and the lock detector counts clk_div in windows of 64 reference cycles.
   Four exact windows (64 edges each) give lock.
4. At the first lock after EN the offset monitor searches the sampler trim so that `early` is
   high half the time, in five windows. It then keeps dithering the trim by one code a window
   while LMS runs.
5. `locked` and STATUS.LOCKED rise, clk_gate opens, and LMS learns G.

You start a hop by writing FCW and then CTRL.HOP. The sequencer closes the clk_out gate and drops
`locked` before the first band change, rescales G by the ratio of the old and new words (56
reference cycles), and runs steps 2, 3 and 5 again. A hop keeps the trim that the offset monitor
follows, so it skips the trim search, and LOCKED rises 2.9 to 3.1 µs after the HOP write of a hop
from 2.5 to 4.5 GHz, once the frequency is within 100 ppm (rows hop_locked and
hop_locked_frequency). A DTC write during the rescale cancels it, and the written G holds for the
new word. A HOP written during a search restarts it, and the sequencer takes only the result of
the search it started last. A word outside 10.0 to 18.0 sets SEARCH_FAIL and changes nothing else.
After 16 windows without lock the sequencer searches again. LMS steps G by 2^-MU times the sign
of `early` times the residue's difference across the edge (F, or F - 1 at a wrap); the residue's
own value correlates with the wrong sign near an integer, where its low harmonics lie inside the
loop bandwidth. Near an integer G moves about 1/16 code a wrap at MU = 4, so it takes about
150,000 reference cycles there (model). CAL_FAIL sets when G pins at 0 or 255 or `early` stays
outside 25 to 75% of 1024 updates; the last good G is kept, and DTC.G reads it.

### Lock detection

From the moment of lock the detector follows clk_div edge by edge. It halves clk_div and samples
the half rate on the falling reference edge, two flip-flops deep, and expects it to toggle once a
cycle. At lock every clk_div edge comes 0.1 to about 1 ns after the rising reference edge, so the
falling edge samples it with about 1 ns to spare on either side, and the count of clk_div edges
less reference cycles since lock is exact. The first edge gained or lost (a cycle slip) drops
`locked`, sets the sticky LOL and SLIP bits of STATUS and closes clk_gate on the same reference
edge, so the tile is not clocked while the loop runs free. The sequencer then waits in LOST for
four exact windows, which lock again, and searches the band again after 16 windows without lock.
You clear LOL and SLIP by writing one to them.

The logic bench checks the detector around the model with its synthetic block set (model, not the
schematic; bench `logic` in the `signoff run` of the clean-clone run on commit 4ec88f7, or
`make sim BENCH=logic`):

| Case | LOL and SLIP after the slip (reference cycles) |
|---|---|
| One clk_div edge inserted in lock at 16.2 | 3.5 |
| One clk_div edge removed in lock at 16.2 | 3.5 |
| Pump held at code 0, ring moved +0.5% by a filter kick | 3.5 |
| Pump held at code 0, ring moved -0.5% by a filter kick | 3.5 |
| clk_div stopped | clk_gate falls 1.0 cycle before LOL reads set |

A planted fault that restores the old rule (lock lost only after two consecutive windows that
miss 64 edges) fails the inserted-edge and offset cases.

You stop the block by writing CTRL.EN = 0. If clk_gate is open, the sequencer closes it and drops
`locked` first and lowers en two reference cycles later, so that the gate closes on a falling
clock edge while the ring still runs.

### Monitors

The frequency monitor counts clk_div against the reference. In lock clk_div runs at the reference
rate whatever the frequency word, so a window of 2^W reference cycles holds exactly 2^W divided
edges, and one edge more or less is an output error of 2^-W (977 ppm at the reset W of 10, 30.5
ppm at W = 15). The band is 2^W ± TOL edges. The monitor takes the lock detector's Gray count of
clk_div, synchronised to ref_clk by two flip-flops, and adds its step every reference cycle, so it
puts no logic of its own on clk_div.

To read the monitor, you write FMON with W and TOL, set CTRL.MON_EN (keeping EN and LMS_EN as they
were), and read FMON at least 2^W + 2 reference cycles later. Each window starts as the last one
ends, and a read gives the last whole window. A write of FMON restarts the window and clears
COUNT, LOW, HIGH and VALID, and so does clearing MON_EN. The monitor runs in every sequencer state,
so during a search or a hop it counts the ring at its preset as well.

| COUNT | LOW | HIGH | Reading |
|---|---|---|---|
| 2^W - TOL to 2^W + TOL | 0 | 0 | Output within TOL × 2^-W of N.F × 250 MHz; exactly 2^W in lock |
| above 2^W + TOL | 0 | 1 | Output fast |
| 1 to 2^W - TOL - 1 | 1 | 0 | Output slow |
| 0 | 1 | 0 | clk_div stopped, at any TOL |
| 0 | 0 | 0 | No window has ended (VALID low) |

The sampler's offset monitor reports in OFFSET. TRIM is the trim code now driven. ZERO is the code,
in half steps, at which the sampler reads early half the time with both inputs on ref_d, taken by
the auto-zero at each start. Once VALID is set the signed field gives the loop's static offset less
the sampler's own: the mean of the trim over 16 windows of 64 cycles less the auto-zero's mean,
rounded to nearest with ties toward zero, in trim steps. A positive value means clk_div arrives
later than ref_d. You convert it to picoseconds with the sampler's trim step at your corner
(0.939 to 0.988 ps a code at tt, ss and ff, see the sampler section):

| Quantity | From OFFSET | Error |
|---|---|---|
| Loop's static offset | OFFSET × step | within one step (model row offset_error) |
| Sampler's own offset | (16 - ZERO / 2) × step | within half a step |

Each code's step is within 0.06 ps of the case's mean step at every corner and crossing (0.80 to
1.12 ps over all of them), so a large reading carries that error as well. The auto-zero is taken
once a start, so the sampler's drift with temperature after it is not followed. Row offset_error plants detector offsets of -10, -5, 0,
+5 and +10 ps in the model's pump tables at each corner, with the sampler's offset and step that the
model bench measured there (model; `signoff sim signoff/duffel_clock.toml model --corner tt` on
commit 09d4fdd, run by hand, and the same at ss and ff):

| Corner | -10 ps | -5 ps | 0 ps | +5 ps | +10 ps | Worst (steps) | Worst (ps) | Step (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | -0.346 | -0.673 | -1.000 | -0.327 | -0.654 | 1.000 | 0.939 | 0.939 |
| ss | +0.232 | +0.116 | 0.000 | -0.116 | -0.232 | 0.232 | 0.227 | 0.977 |
| ff | +0.123 | +0.061 | 0.000 | -0.061 | -0.123 | 0.123 | 0.121 | 0.988 |

At tt the row is met at its limit: the sampler's own offset there is -0.03 ps, so in the model,
which has no noise, both the auto-zero and the loop's trim sit on a threshold tie, and every error
at tt is negative (-1 step at 0 ps).

The limit is one step. The model's auto-zero and loop have no noise, so each mean can sit up to
half a step from its threshold; on the sampler before af542ab ff read 1.000 step at 0 ps.

The logic bench checks the frequency monitor around the model with its synthetic block set (model,
not the schematic; `signoff sim signoff/duffel_clock.toml logic` on commit fa9b8b0). In the held
cases the pump code is overridden to 0 after lock, which holds Vc, and the model's ring is moved
three bands from the search's band 5 under the logic. The expected count is the ring's mean rate
over the window divided by 16.2, and the bench allows two edges from it.

| Case | W | TOL | COUNT | Expected | LOW | HIGH |
|---|---|---|---|---|---|---|
| Locked at 16.2 | 10 | 1 | 1024 | 1024 | 0 | 0 |
| Locked at 16.2 | 6 | 1 | 64 | 64 | 0 | 0 |
| Held on band 2, 5.2010 GHz | 8 | 2 | 329 | 328.75 | 0 | 1 |
| Held on band 8, 3.1536 GHz | 8 | 2 | 199 | 199.34 | 1 | 0 |
| clk_div stopped | 10 | 1 | 0 | 0 | 1 | 0 |

`tests/frequency_monitor_tb.sv` checks the monitor alone in Icarus, with windows of 1 to 32768
cycles, counts one and two edges either side of a band of one, the 12-bit count's wrap and the
saturation at 65535. Four deliberate mutants in `tests/mutants/frequency_monitor/` (LOW and HIGH
swapped, a window twice as long, a window one cycle short, a zero count in band) each fail that
testbench, and the first three each fail a case of the logic bench in hand runs on copies.

### Layout

The logic is placed and routed by the stock OpenROAD-flow-scripts flow on ASAP7 (RVT cells), driven
by `flow/run.sh` with its settings in `flow/config.mk` and its constraints in
`flow/duffel_clock_logic.sdc`. Two benches of `make signoff` run it, each in its own folder. Bench
`flow` runs it to the final GDS and judges the routed, extracted layout (rows flow_setup_slow,
flow_hold_slow, flow_setup_fast, flow_hold_fast and flow_route). Bench `flow_early` stops after
global route and times both corners on global-route parasitics (project rows flow_early_*), so
that the layout fault reruns only that part. Both print the cell count and each stage's CPU
minutes, taken from the GNU time line that the flow writes in each step's log. You can run the
same flow with `make flow`, which builds in `build/flow`, and `make layout` draws the image below
from it (`make layout FLOW_WORK=FOLDER` from a bench's folder).

| Setting | Value |
|---|---|
| Synthesis | Yosys `read_slang`, slow corner Liberty, Booth multipliers, Yosys's own adders, ABC for 1 ns |
| Corners repaired and timed | slow (SS Liberty) and fast (FF Liberty), parasitics from OpenRCX |
| Derate | 0.95 early and 1.05 late on cells and nets; each bench fails unless every delay carries it |
| Margins in repair | 20 ps of hold, 20 ps of setup |
| Floorplan | 45% core utilisation, placement density 0.60, one site of padding each side of every cell |
| Routing | M2 to M5 (clocks M4 to M5); tracks on M1 to M5 alone, M4 and M5 at twice the kit's pitch |
| Threads | two up to global route and in the finish; in detailed routing four, or fewer where `nproc` gives fewer: one under `signoff`, which runs the benches with OMP_NUM_THREADS=1 |
| ref_clk | 4.0 ns; the DTC code register, `early`, LMS, the offset monitor and the slip sampler on its falling edge |
| ref_d | 4.0 ns, timed at no delay from ref_clk |
| clk_div | 4.0 ns; its own register paths held to 1.0 ns, its highest rate in band search (10 GHz / 10 at ff) |
| clk_div to ref_d | 1.8 ns, residue to DTC code, trees counted |
| clk_div to ref_clk, ref_clk to clk_div | 1.0 ns and 4.0 ns without the trees, no hold check (Gray count, halved clk_div and static word) |
| APB | inputs 1.6 ns after the edge, outputs 1.2 ns before it |
| early | 1.2 ns after the rising edge, taken on the falling edge |
| dtc_code, trim | settled 1 ns after the falling edge that launches them |
| div_ctrl | settled 1 ns after clk_div |
| Analog controls | settled 2 ns after the rising edge |

The figures below come from the `signoff run` of the clean-clone run of `.ci/run` on commit
2c5148b. The `flow` column is the extracted layout (OpenRCX parasitics of the routed database),
the `flow_early` column the placed design after global route, on global-route parasitics.

| Figure | flow | flow_early |
|---|---|---|
| Worst setup slack, slow (ns) | 0.0439 | 0.0157 |
| Worst hold slack, slow (ns) | 0.0554 | 0.0327 |
| Worst setup slack, fast (ns) | 0.4728 | 0.4283 |
| Worst hold slack, fast (ns) | 0.0185 | 0.0207 |
| Detailed-route violations | 0 | |
| Cells after synthesis | 7,315 | 7,315 |
| Cells after routing (after global route for flow_early) | 8,336 | 8,336 |
| CPU minutes: synthesis, floorplan, place, CTS, global route | 0.36, 0.40, 1.47, 0.55, 1.00 | 0.33, 0.38, 1.57, 0.70, 1.05 |
| CPU minutes: detailed route, finish | 10.87, 0.79 | |
| CPU minutes in all | 15.82 | 4.25 |
| Wall minutes | 14.75 | 3.23 |

The rescale's product of the DTC gain calibration is built by shift-add over the cycles of its
division, and datapath registers that are loaded before use have no reset, which took the logic
from 10,571 cells after synthesis to 7,315. That is more than the 6,000 planned, but the
whole flow stays within the 25 CPU minutes planned for it (15.82 in that run, routed to M5).

The layout fault `dtc_code_rising_budget` (the DTC code's output delay counted from the rising
edge of ref_d) fails flow_early_setup_slow at -1.261 ns in the same run.

![Routed logic, M2 to M7](plots/logic_layout.png)

## Model

The model in `model/` wraps real-number SystemVerilog block models around the logic: the ring
from its tuning table (band, Vc and temperature, interpolated), the divider with its latency, the
pump from its charge against detector skew and, for a longer pulse, its current against Vc, the
filter by its exact solution between edges with preset holding it at vmid, the DTC from its delay table, and a behavioural sampler with the offset
and trim step that the model bench measures on the transistor sampler at its corner (nominal
netlist, codes 0, 16 and 31). The loop bench's step comparison runs with LMS off and keeps an
ideal sampler. The ring, pump charge, pump current, DTC and vmid tables hold the corner's
temperature and 40 and 105 °C, and the model interpolates each at the present temperature, so that the thermal ramp moves
the pump's current and offset and vmid with the ring and the DTC. At 40 and 105 °C the model bench
runs the ring on bands 0, 5, 10 and 15 and the DTC on 8 of its 32 codes, and scales the corner's
table for the others by the ratio between the two temperatures, interpolated in band or code: the
scaled bands came within 0.13% rms of their own runs and the scaled codes within 0.25 ps (model
bench on 5ec56b7 at tt, ss and ff, schematic), about the scatter between two runs of one table.
The ring_drift and ring_gain_spread rows take the measured bands alone.

A detector pulse within the charge table's ±100 ps puts the table's charge on the filter at the
pulse's end. A longer pulse (a stopped divider, or the acquisition after a search or a hop) puts the
table's charge at 100 ps on the filter at the pulse's start, scaled by the pump's current at Vc over
its current at the table's Vc. The filter then carries Vc and the C1 node through the pump's current
for the rest of the pulse, in fourth-order Runge-Kutta steps (20 or more to the shortest time
constant of the filter with the pump's steepest slope), so that Vc approaches a rail and stays
within it. The model bench measures the source and sink current at code 18 from 0 V to VDD in 15
points (DC, Vc held by the deck) at 40 °C, 105 °C and the corner's temperature, and the model scales
the current by the code. At a pump's own rail the model takes the current as zero or less; the
measured residue there is a few nA against the rail: at tt, −6.24 nA for the source at VDD and −0.55
nA for the sink at 0 V at 25 °C, and −13.28 and −9.08 nA at 105 °C (model bench on 5767322, tt,
schematic). With the divider stopped for 300 reference cycles in lock, Vc falls to 0.040 V on the
synthetic block set, and the loop locks again (model tests on 1fd72c1).

The model is event-driven at the reference and divider edges, and the VCO phase is integrated in
closed form between them. Assertions stop the run on a broken invariant, and a missing or unknown
record in the parameter file stops it too. `model/runner.py` builds it with Verilator
(`--timing`); the logic also compiles in Icarus.

You run a scenario with a parameter file:

```
python3 model/runner.py hop --params tests/cases/model_params_synthetic.txt --folder build/model
```

The scenarios are `hop` (2.5 to 4.5 GHz from the HOP write, band search included, to 100 ppm),
`lock_window` (targets over 2.5 to 4.5 GHz, search at 40 °C then 105 °C and the reverse),
`thermal` (40 to 105 °C and back in 2 ms), `frac_spur` (4.05 GHz after 50,000 cycles of LMS,
then a 65,536-cycle record with LMS_EN cleared, refused if CAL_FAIL is set or G moves) and `step` (a phase
step of the reference edges from lock). `tests/cases/model_params_synthetic.txt` is a synthetic
block set for tests. The model bench writes a measured set for its corner as `parameters.txt` in
its run folder (for example after `make sim BENCH=model CORNER=ss`). `model/loop.py` gives the
loop's bandwidth and phase margin, with the detector's sampling delay, from the same figures. The
gain mode (`make sim BENCH=model_gain CORNER=ss`) also gives them with the pump current at 0.85
and 1.15 times its measured value: iref at ±3σ with σ at the bias cell row's limit of 5%, since
benches share no results.

The model bench also learns G at N.F = 16 + F for F = 1/1024, 1/64, 0.2, 0.5 and 1023/1024 (150,000
cycles each, 50,000 at 0.2), records each with LMS_EN cleared, and repeats each record with G fixed
at the DTC's measured steps per VCO period (the floor, printed with no row):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| frac_spur_worst (dBc), worst over the five | ≤ -40 | -40.55 (1/64) | -42.90 (1/64) | -38.98 (1/64) |
| lms_error (codes), worst \|G - steps per period\| | ≤ 2 | 1.40 (1/64) | 1.09 (1023/1024) | 1.55 (0.5) |
| frac_spur_floor (dBc), G fixed | | -39.56 (1/1024) | -38.23 (1/1024) | -39.61 (1023/1024) |
| CAL_FAIL over the five | low | low | low | low |
| fraction runs (CPU minutes) | | 0.26 | 0.26 | 0.31 |

The figures are from the model bench in the clean-clone sign-off run on commit b47f667 (model,
with the DTC loaded by the sampler; `make sim BENCH=model CORNER=ff` gives one corner).
frac_spur_worst misses at ff, at F = 1/64, where G settles at 125 against 126.16 steps per VCO
period; it is on the open list. Near an integer G settles where the delay of codes 0 to G spans
one VCO period, and the DTC's step falls along the chain, so G lands about a code under the mean
step over all 255 codes that the row takes (failure note "LMS settles under the steps per VCO
period near an integer"). With G fixed at the mean step the floor misses -40 dBc at every corner,
so the mean step is not the best G near an integer either.

## Corners

| Corner | Process | VDD | Temperature | R and C |
|---|---|---|---|---|
| tt | TT | 0.700 V | 25 °C | nominal |
| ss | SS | 0.665 V | 125 °C | +20% |
| ff | FF | 0.735 V | -40 °C | -20% |

Every local net carries a 0.15 fF wire load. Mismatch is a threshold offset on each device drawn
with σ = 1.2 mV·µm / sqrt(nfin × 0.0705 µm × L), ten fixed seeds and the nominal run, and the worst
figure is reported. The PFD and pump bench adds two fixed draws, at ss, -40 °C and at ff with R and C
+20% (see Static offset).

## Results

Every figure in the table below comes from the `signoff run` in a clean-clone run of `.ci/run`
on commit 6d1a5b9, which gave the same figures as the run on b47f667 and adds the two
static_offset_passives rows. The block and loop rows are from the schematic in ngspice with the
corner's models, a 0.15 fF load on every local net and ±20% on the ideal resistors and
capacitors; the model rows (bandwidth, phase margin, lock window, hop, thermal, fractional spur,
ring drift and gain spread) are from the real-number model, with the tables that the model bench
measured on the schematic at the same corner, and model_agreement sets the model against the
loop's own transistor run. The jitter rows are the noise bench's estimate from simulated
sensitivities and device noise, never a simulated random jitter. The flow rows are from the
extracted layout of the logic (OpenRCX), and the flow_early rows from its global-route parasitics;
no analog block has an extracted view. The least margin is the distance of the worst corner inside
its limit, negative where the row is missed. `scripts/results_table.py` wrote the table from that
run's `values.csv` (run it after `make test` to renew it). The three rows that are missed (frac_spur_worst at ff, loop_start_hold and
static_offset_passives_max) are in `signoff/pending`. offset_error meets its limit
at tt with no margin (1 step against 1). hop_locked misses its aim of 3 µs at tt and ff by one
lock window (0.128 µs), while meeting its limit of 4. The range, band overlap and static offset
rows hold over the control window Vc = 0.25 to 0.45 V, inside which band search places the locked
Vc at every corner (row lock_window).

| Row | Limit | tt | ss | ff | Least margin |
|---|---|---|---|---|---|
| range_low (GHz) | ≤ 2.5 | 1.907 | 1.831 | 2.011 | 0.489 |
| range_high (GHz) | ≥ 4.5 | 5.448 | 4.679 | 6.42 | 0.179 |
| band_overlap (%) | ≥ 10 | 36.05 | 30.49 | 37.05 | 20.49 |
| dtc_range (ps) | ≥ 440 | 484.8 | 499.8 | 504.9 | 44.8 |
| divider_ratios (count) | ≤ 0 | 0 | 0 | 0 | 0 |
| static_offset_max (ps) | ≤ 10 | 5.238 | 4.227 | 6.028 | 3.972 |
| static_offset_min (ps) | ≥ -10 | -4.644 | -6.625 | -2.647 | 3.375 |
| pump_gain_linearity (%) | ≤ 10 | 5.491 | 5.282 | 6.687 | 3.313 |
| reference_spur (dBc) | ≤ -35 |  | -105.5 |  | 70.5 |
| bandwidth_min (MHz) | ≥ 2 | 5.947 | 5.206 | 6.487 | 3.206 |
| bandwidth_max (MHz) | ≤ 12 | 6.855 | 6.089 | 7.606 | 4.394 |
| phase_margin (deg) | ≥ 45 | 58.88 | 58.29 | 57.04 | 12.04 |
| lock_window (mV) | ≥ 0 | 77.08 | 29.33 | 56.94 | 29.33 |
| hop_settling (us) | ≤ 4 | 2.448 | 2.76 | 2.24 | 1.24 |
| thermal_phase_error (ps) | ≤ 20 | 3.837 | 4.363 | 5.402 | 14.6 |
| thermal_cycle_slips (count) | ≤ 0 | 0 | 0 | 0 | 0 |
| thermal_band_changes (count) | ≤ 0 | 0 | 0 | 0 | 0 |
| jitter (ps) | ≤ 5 |  | 3.193 |  | 1.807 |
| jitter_stretch (ps), stretch | ≤ 4 |  | 3.193 |  | 0.807 |
| fractional_spur_stretch (dBc), stretch | ≤ -40 | -42.08 | -53.8 | -47.44 | 2.08 |
| power (mW) | ≤ 32 | 2.767 |  |  | 29.23 |
| lock_typical (ps) | ≤ 20 | 7.177 |  |  | 12.82 |
| lock (ps) | ≤ 20 | 7.177 | 8.777 | 6.883 | 11.22 |
| model_agreement (%) | ≤ 20 | 2.444 | 2.383 | 5.077 | 14.92 |
| sampler_offset_max (ps) | ≤ 3 | 1.392 | 2.27 | 0.703 | 0.73 |
| sampler_offset_min (ps) | ≥ -3 | -1.933 | -2.302 | -1.622 | 0.698 |
| logic_bench (count) | ≤ 0 | 0 |  |  | 0 |
| logic_reset (count) | ≤ 0 | 0 |  |  | 0 |
| flow_setup_slow (ns) | ≥ 0 | 0.04392 |  |  | 0.04392 |
| flow_hold_slow (ns) | ≥ 0 | 0.05535 |  |  | 0.05535 |
| flow_setup_fast (ns) | ≥ 0 | 0.4728 |  |  | 0.4728 |
| flow_hold_fast (ns) | ≥ 0 | 0.0185 |  |  | 0.0185 |
| flow_route (count) | ≤ 0 | 0 |  |  | 0 |
| static_offset_case_max (ps) | ≤ 10 |  | -4.032 |  | 14.03 |
| static_offset_case_min (ps) | ≥ -10 |  | -8.993 |  | 1.007 |
| static_offset_passives_max (ps) | ≤ 10 |  |  | 11.01 | -1.01 |
| static_offset_passives_min (ps) | ≥ -10 |  |  | 10.01 | 20.01 |
| flow_early_setup_slow (ns) | ≥ 0 | 0.01565 |  |  | 0.01565 |
| flow_early_hold_slow (ns) | ≥ 0 | 0.03265 |  |  | 0.03265 |
| flow_early_setup_fast (ns) | ≥ 0 | 0.4283 |  |  | 0.4283 |
| flow_early_hold_fast (ns) | ≥ 0 | 0.02071 |  |  | 0.02071 |
| jitter_typical (ps) | ≤ 5 | 2.596 |  |  | 2.404 |
| jitter_fast (ps) | ≤ 5 |  |  | 2.303 | 2.697 |
| dtc_update_edges (count) | ≤ 0 | 0 | 0 | 0 | 0 |
| clock_gate_runts (count) | ≤ 0 | 0 | 0 | 0 | 0 |
| clock_gate_disable (count) | ≤ 0 | 0 | 0 | 0 | 0 |
| clock_gate_idle (count) | ≤ 0 | 0 | 0 | 0 | 0 |
| clock_gate_count (count) | ≤ 0 | 0 | 0 | 0 | 0 |
| clock_gate_start (ns) | ≤ 3 | 0.5215 | 0.8345 | 0.4107 | 2.165 |
| clock_gate_action (count) | ≤ 0 | 0 | 0 | 0 | 0 |
| pump_settling (%) | ≤ 1 | 0.1227 | 0.1708 | 0.1038 | 0.8292 |
| pump_current (%) | ≤ 15 | 0.5869 | 9.661 | 13.62 | 1.38 |
| pump_gain_window (%) | ≤ 10 | 5.88 | 5.054 | 6.152 | 3.848 |
| pump_reference_ratio (%) | ≤ 5 | 0.5181 | 4.157 | 0.3056 | 0.843 |
| pump_temperature_law (%) | ≤ 10 | 0.009911 | 0.2549 | 0.365 | 9.635 |
| bias_sigma (%) | ≤ 5 | 1.435 | 1.095 | 1.792 | 3.208 |
| ring_step_fast (%) | ≤ 8 | 6.102 | 5.354 | 7.437 | 0.563 |
| ring_step_max (%) | ≤ 14 | 8.409 | 7.572 | 9.504 | 4.496 |
| ring_start (%) | ≤ 1 | 0.0005103 | 0.01687 | 0.0002245 | 0.9831 |
| ring_enable_hold (mV) | ≤ 30 | 17.13 | 14.05 | 20.79 | 9.21 |
| ring_gain_flatness (%) | ≤ 30 | 9.34 | 5.847 | 10.68 | 19.32 |
| divider_top (count) | ≤ 0 | 0 | 0 | 0 | 0 |
| model_gain_phase_margin (deg) | ≥ 45 |  | 58.29 |  | 13.29 |
| model_gain_bandwidth_min (MHz) | ≥ 2 |  | 5.207 |  | 3.207 |
| model_gain_bandwidth_max (MHz) | ≤ 12 |  | 6.091 |  | 5.909 |
| bandwidth_min_spread (MHz) | ≥ 2 | 5.046 | 4.41 | 5.578 | 2.41 |
| bandwidth_max_spread (MHz) | ≤ 12 | 7.922 | 6.991 | 8.787 | 3.213 |
| phase_margin_spread (deg) | ≥ 45 | 58.12 | 56.93 | 55.88 | 10.88 |
| frac_spur_worst (dBc) | ≤ -40 | -40.55 | -42.9 | -38.98 | -1.02 |
| lms_error (codes) | ≤ 2 | 1.395 | 1.094 | 1.545 | 0.455 |
| hop_locked (us) | ≤ 4 | 3.128 | 2.872 | 3.128 | 0.872 |
| hop_locked_frequency (ppm) | ≤ 100 | 0.1831 | 51.54 | 0.012 | 48.46 |
| offset_error (steps) | ≤ 1 | 1 | 0.2322 | 0.1228 | 0 |
| ring_drift (%/C) | ≤ 0.1 | 0.02747 | 0.0403 | 0.03274 | 0.0597 |
| ring_gain_spread (%) | ≤ 30 | 9.34 | 5.847 | 10.68 | 19.32 |
| lock_count (count) | ≤ 0 | 0 | 0 | 0 | 0 |
| lock_drift (ps) | ≤ 4 | 0.3741 | 2.271 | 1.769 | 1.729 |
| loop_step_start (ps) | ≤ 3 | 0.01046 | 0.006213 | 0.02351 | 2.976 |
| loop_pump_answer (cycles) | ≤ 2 | 1 | 1 | 1 | 1 |
| loop_start_frequency (ppm) | ≤ 20 | 12.12 | 8.016 | 12.31 | 7.69 |
| loop_start_hold (uV) | ≤ 5 | 68.03 | 63.02 | 80.83 | -75.83 |
| loop_start_skew (ps) | ≤ 0.5 | 0.138 | 0.1359 | 0.2718 | 0.2282 |
| sampler_undecided (count) | ≤ 0 | 0 | 0 | 0 | 0 |

Figure of merit (estimate, from the jitter estimate and the power bench's figure at tt, which the
specification sets at tt alone):

- figure of merit at tt: -227.3 dB from the jitter estimate at tt, 2.596 ps, and the power at tt, 2.767 mW
- figure of merit at ss: -225.5 dB from the jitter estimate at ss, 3.193 ps, and the power at tt, 2.767 mW
- figure of merit at ff: -228.3 dB from the jitter estimate at ff, 2.303 ps, and the power at tt, 2.767 mW

### Static offset

The PFD and pump bench finds the static offset as the skew of clk_div after ref_d at which the
filter takes no net charge in a reference cycle. It runs the detector, pump, dump buffer and bias
cell with ref_d and clk_div through 4-fin inverters, over Vc = 0.25 to 0.45 V at pump code 18,
for the nominal run and ten seeds whose threshold offsets reach every device of those four cells.
Each of their trial skews takes one cycle after a warm-up edge, which leaves about ±1.5 ps of
error (open item review_51).

At the ss corner it also runs one fixed draw at -40 °C, keeping the corner's process, supply and
passives, at pump code 15, the lowest that the pump law gives from 2.5 to 4.5 GHz there (model_gain
bench at ss, -40 °C, on commit be4781b). The k-th
of pfd, charge_pump, cp_buffer and bias draws one normal a device, in netlist order, from
`numpy.random.default_rng(1000 + k)`. Each trial skew is held four reference cycles and the
offset is solved on the mean charge of the last three (rows static_offset_case_max and
static_offset_case_min).

| Vc (V) | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 |
|---|---|---|---|---|---|
| Fixed case at ss, -40 °C, code 15 (ps) | -4.03 | -5.10 | -6.40 | -7.80 | -8.99 |

Bench at ss on commit 0fee07e and in the clean-clone run on b47f667, schematic (`make sim
BENCH=pfd_cp CORNER=ss`).

At the ff corner it also runs the bench's own seed 2, one generator over the four cells, at the
corner's process, supply and -40 °C with every resistor and capacitor at +20%, at pump code 13, the
lowest that the pump law gives from 2.5 to 4.5 GHz there (model_gain bench at that crossing on
commit 9ac1535), held and solved as the ss case is (rows static_offset_passives_max and
static_offset_passives_min). It misses by up to 1.01 ps and stands in `signoff/pending`.

| Vc (V) | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 |
|---|---|---|---|---|---|
| Fixed case at ff, R and C +20%, code 13 (ps) | **+11.01** | **+10.64** | **+10.55** | **+10.45** | **+10.01** |

Bench at ff on commit 7fd96b7 and in the clean-clone run on 6d1a5b9, schematic (`make sim
BENCH=pfd_cp CORNER=ff`). In hand runs of the charge deck at the case on 7fd96b7 (schematic), with
no mismatch the case reads +4.8 ps at Vc = 0.25 V, from a fixed charge of about 82 aC a cycle that grows with the
steering switches' size and that the low current of code 13 turns into picoseconds, and seed 2
adds +6.2 ps. Three changes to the detector and pump were run at this case and none was kept; the
best, smaller low-threshold sink switches, read +8.31 to +8.98 ps (7fd96b7's bench at ff on a copy
of 9ac1535 with the change, schematic) but made LMS settle a code low at tt, where frac_spur_worst then
read -38.57 dBc (model bench at tt on that copy: the real-number model on tables measured on the
schematic) (failure note "Static offset over +10 ps at ff with R and C +20% at code 13").

The pump's source pairs, which run in weak inversion for headroom, carry the largest share of
both draws (2.8 of the +6.2 ps at ff, hand runs on 7fd96b7): at ss, -40 °C, Vc =
0.45 V and code 15, σ of (source - sink) / Icp is 11.8%, 3.9 ps over the 33 ps reset overlap,
while σ of dump less vc is 3.1 mV, about 0.5 ps (hand dc runs of the pump on commit 3d0658e and of
the dump buffer on 0fee07e, one device at a time, schematic; no make target). The ss case keeps
1.0 ps of margin.

### Reference spur

The spur bench finds, from the ring's tuning table at the corner, the band and lock point of every
target that band search can select and keeps the one with the largest tuning gain. It then finds
the detector's static offset at that Vc and pump code, and runs the detector, pump, dump buffer
and the real filter at lock for 16 reference cycles, with ref_d and clk_div through kit inverters
and Vc loaded by the ring's input (the ring is stopped: running it moved the ripple by 0.1% at
five times the cost). The first harmonic of Vc at 250 MHz over the last 8 cycles, with the slow
drift of any residual charge taken out, gives the spur as narrow-band FM, 20 log10(Kvco A1 / (2
fref)). The up and down pulses overlap at lock, so Vc sees only the pump mismatch during the reset
pulse, and the ripple is a fraction of a microvolt against the plan's budget of 0.5 mV.

| Corner | Target (GHz) | Band | Code | Kvco (GHz/V) | Offset (ps) | Ripple (µV) | Spur (dBc) |
|---|---|---|---|---|---|---|---|
| tt | 4.400 | 1 | 16 | 8.50 | +1.04 | 0.382 | -103.7 |
| ss | 4.225 | 0 | 15 | 6.96 | -0.52 | 0.292 | -107.8 |
| ff | 4.300 | 3 | 18 | 9.08 | +2.19 | 0.470 | -101.4 |

The figures are schematic, from hand runs of `make sim BENCH=spur CORNER=ss` (and `tt`, `ff`)
before the ring's header resistor moved from 8.5 to 9.1 kΩ and before its references changed;
the sign-off judges ss only, and its run on commit d8d7b0e gave -105.6 dBc there. The
detector bench's offset leaves a residual charge of about 7 aC a cycle on the free filter, and
nulling it could add at most 0.58 µV at ss, which would still leave the spur below -98 dBc
(`doc/failures/spur-residual-charge.md`).

### Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter
below is an estimate from simulated sensitivities and device noise, never a simulated jitter.
The noise bench locks the model's loop at 4.05 GHz from the ring's table at the corner (at ss
band 0, Vc 0.346 V, Kvco 6.81 GHz/V, pump code 15 at 17.80 µA, bandwidth 5.82 MHz, phase margin
58.6°), and then:

- gives each ring node and the header rail 12 charge kicks of 1.5 fC at spread phases in one
  transient, which yields the impulse sensitivity in rad/C;
- runs `.noise` with the ring's nodes held at their voltages at the same 12 phases, each phase
  its own run from a node set cut from the kicked run and checked against it, which yields each
  node's white and flicker noise current over the cycle;
- runs `.noise` of the pump, dump buffer and filter at the lock Vc with the loop open, steered
  into vc for the reset pulse (0.99% of the period) and to dump for the rest;
- takes the DTC's edge noise from `.noise` at each stage's switching point over its slope, on a
  grid to 1e14 Hz that is checked against every stage's window before the run, and the
  quantization as one step over √12;
- shapes each source by the loop of `model/loop.py` and integrates from 10 kHz to 100 MHz
  (`model/noise.py`).

| Source (ps rms, estimate) | tt | ss | ff | Plan's budget |
|---|---|---|---|---|
| Ring, with its references and tuning path | 2.244 | 2.806 | 2.022 | 1.0 |
| R1 | 1.272 | 1.482 | 1.069 | 1.4 |
| Pump, with its bias, drivers and preset switches | 0.215 | 0.257 | 0.178 | 0.6 |
| Dump buffer | 0.004 | 0.004 | 0.003 | |
| DTC device noise | 0.138 | 0.189 | 0.118 | 0.5 |
| DTC quantization | 0.148 | 0.139 | 0.165 | 0.2 |
| Total (rows jitter_typical, jitter, jitter_fast; at most 5) | 2.596 | 3.193 | 2.303 | 2.0 |

The figures come from the sign-off run of the clean-clone run on commit b47f667 (schematic
sensitivities and device noise, model loop); you get one corner with `make sim BENCH=noise
CORNER=ss`. The specification sets the jitter row at ss only; tt and ff are project rows. At ss
the estimate fell from 10.32 ps to 3.091 ps, and the ring's part from 10.22 to 2.723 ps
(clean-clone runs on commits c264586 and 5387e61, before the self-cascode pump): the fixed header's gate is filtered by 200 kΩ
and an ideal 32 pF (a MOS capacitor's gate leakage would move the header), the ring reference
runs at 68 µA at tt, the tuning path at eight times the first cut's current and its level-shift
follower at four. Of the free-running ring's output jitter at ss, 96% is white and 4% flicker,
and the tuning path's devices give the largest parts. The DTC's edge noise is 0.77 ps an edge at
code 128.

The kit's model cards leave BSIM-CMG's noise parameters at their defaults (NOIA 6.25e39,
NOIB 3.125e24, NOIC 8.75e7, EF 1), so flicker noise is present but not calibrated to silicon.
With every device's flicker power at ten times the default, the estimate at ss is 3.479 ps (ring
3.157 ps), within the 5 ps row (`make flicker`, recorded on commit 5de9b1c, same circuits); this
is a sensitivity, not a corner.

The jitter-power figure of merit, 10 log10((σt / 1 s)² × P / 1 mW), is -225.5 dB with the estimate
at ss and the 2.736 mW of the power bench at tt and 4.5 GHz (`scripts/results_table.py` prints
it at each corner). `python3 scripts/plot_phase_noise.py` drew the plot from the same run at ss.

![Phase noise by source, estimate](plots/phase_noise.png)

### Closed loop on transistors

The loop bench starts the loop as the IP does and as the model assumes:

1. It measures vmid, runs the band search on the ring alone at vmid and takes the pump code from
   the pump law with the constants of `rtl/regs.sv`.
2. It finds the Vc for 4.05 GHz (N.F = 16.2) in that band from runs of the ring alone, measures
   the pump current, takes the DTC step from the ends of the DTC table that the model also
   reads, and sets G from them.
3. It settles the whole core for 8.5 ns with the pump off, the pump and its buffer starting from
   their operating point with the dump node at Vc, and takes every node at an instant when the
   detector is idle; it refuses an instant with the dump node more than 2 mV from Vc.
4. Runs of the whole deck with the pump off (12 ns, then 32 ns measured from 15 ns) trim the
   preset until the ring is within 10 ppm of 4.05 GHz. The pump's steering switches still move
   about 40 aC into Vc at each detector event with no current, so each window's frequency and
   each edge are referred to the preset through the ring's gain, a straight line fitted to the
   ring-alone runs within 25 mV of the lock point (`doc/failures/loop-start-gain.md`).
5. It places the reference edges before the step on the locked grid, the pump's balance point
   plus each edge's DTC residual from the bench's own DTC table, and checks them in a short run.
6. It shifts the reference edges by 40 ps through the 200 Ω source and runs 200 ns with every
   analog block on transistors and the modulator in Icarus through d_cosim, at a 4 ps maximum
   step (2 ps at ff, where larger steps stop at the first detector edges). ref_d, clk_div and
   ref_clk carry their wire load and a kit inverter's input.

The lock figure is the largest detector skew over the last 32 reference cycles; the VCO edges of
each divided period are counted against the intended ratios, and the mean skew of the last 16
cycles is compared with the 16 before. Three project rows check the start:
loop_start_frequency (the ring's largest error at the preset over three 10 ns windows from the
first clk_div edge, at most 20 ppm), loop_start_skew (the skew at cycle 1 against the model's,
at most 0.5 ps) and loop_start_hold (Vc within 5 µV of the preset with the pump off, missed and
open).

The same run's step response is compared with the model's, cycle for cycle over the whole run
(row model_agreement). The bench writes a parameter file of step scope at the corner: the band's
ring at every Vc that it ran plus 0.25 and 0.45 V, the pump charge against skew at Vc = 0.35 V,
the pump current from 0 V to VDD, the DTC table at 32 codes, the filter, vmid and the divider delay taken from the loop run itself.
The model settles for 5000 to 5004 cycles before its step, and the bench keeps the start whose
DTC codes follow the transistors' codes, so that the fractional pattern falls on the same cycles.

| Corner | Band | Code | Vc at the lock point (V) | Kvco (GHz/V) | Icp (µA) | G | Start (ppm) | Vc hold (µV) | Cycle-1 skew (ps) | Lock (ps) | Miscounts | Drift (ps) | Model error (% of step) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | 17 | 0.3589 | -7.88 | 21.25 | 130 | 12.12 | 68.0 | 0.138 | 7.18 | 0 | 0.37 | 2.44 | 40.92 |
| ss | 0 | 15 | 0.3464 | -6.87 | 17.87 | 126 | 8.02 | 63.0 | 0.136 | 8.78 | 0 | 2.27 | 2.38 | 39.10 |
| ff | 4 | 18 | 0.3698 | -8.61 | 25.51 | 125 | 12.31 | 80.8 | 0.272 | 6.88 | 0 | 1.77 | 5.08 | 71.95 |

The figures are those of the clean-clone run on commit b47f667 (schematic against model), with
four benches at a time on eight cores, on a host where the benches that this commit did not change
ran 2.4 times their CPU minutes of the run on commit 2c5148b (15.96, 15.10 and 28.82 for this
bench there). Before the settled start, the IP's own band and code and the clock loads,
the clean-clone run on commit c264586 gave a model error of 9.9, 7.6 and 9.1% of the step at tt,
ss and ff.

![Lock transient at ff](plots/lock_transient.png)

The plot is the ff run of `make sim BENCH=loop CORNER=ff` on commit 5387e61 (schematic), drawn
by `python3 scripts/plot_lock.py build/signoff/duffel_clock.sim.loop/spec/loop/ff/loop`.

### Tuning

![Tuning curves](plots/tuning.png)

The plot is drawn by `make plots` from `signoff sim signoff/duffel_clock.toml ring --corner tt,ss,ff` on
commit 5387e61 (schematic). Band 15 at ss with every resistor and capacitor at -20%, which no corner
pairs, reaches 2.438 GHz (see Crossings).

### Twice the wire load

No analog block is drawn on ASAP7, so the layout step of this IP doubles the estimated wire load
instead: every local net carries 0.30 fF in place of 0.15 fF. The configuration's `cwire`
reaches every deck through the bench commands, and `make wires` runs every bench with
`-D cwire=0.30f` and sets the figures against the last `make signoff`. The 0.15 fF column below
is the clean-clone CI run on commit d8d7b0e and the 0.30 fF column a run of the same sign-off at
0.30 fF on that commit (`signoff run -j 3 -D cwire=0.30f --only spec`, which `make wires` runs
at four at a time; schematic; model rows from the model with tables measured on the schematic at
each load; jitter an estimate). The margin is the distance inside the limit at 0.30 fF. One row
misses at 0.30 fF: the clock gate bench counted 1 runt on clk_out in its 17 gate closes and opens
at tt (0 at 0.15 fF, 0 at ss and ff); it is on the open list. The sampler and flow benches are
newer than this run.

| Row | Limit | Corner | 0.15 fF | 0.30 fF | Move | Margin at 0.30 fF |
|---|---|---|---|---|---|---|
| range_low (GHz) | ≤ 2.5 | tt | 1.907 | 1.907 | +0 | 0.593 |
| range_low (GHz) | ≤ 2.5 | ss | 1.831 | 1.831 | +0 | 0.669 |
| range_low (GHz) | ≤ 2.5 | ff | 2.011 | 2.01 | -0.001 | 0.49 |
| range_high (GHz) | ≥ 4.5 | tt | 5.448 | 5.446 | -0.002 | 0.946 |
| range_high (GHz) | ≥ 4.5 | ss | 4.679 | 4.679 | +0 | 0.179 |
| range_high (GHz) | ≥ 4.5 | ff | 6.42 | 6.416 | -0.004 | 1.916 |
| band_overlap (%) | ≥ 10 | tt | 36.05 | 35.91 | -0.14 | 25.91 |
| band_overlap (%) | ≥ 10 | ss | 30.49 | 30.45 | -0.04 | 20.45 |
| band_overlap (%) | ≥ 10 | ff | 37.05 | 37.01 | -0.04 | 27.01 |
| dtc_range (ps) | ≥ 440 | tt | 484 | 484.6 | +0.6 | 44.6 |
| dtc_range (ps) | ≥ 440 | ss | 498 | 499.9 | +1.9 | 59.9 |
| dtc_range (ps) | ≥ 440 | ff | 504.4 | 504.6 | +0.2 | 64.6 |
| divider_ratios (count) | ≤ 0 | tt | 0 | 0 | +0 | 0 |
| divider_ratios (count) | ≤ 0 | ss | 0 | 0 | +0 | 0 |
| divider_ratios (count) | ≤ 0 | ff | 0 | 0 | +0 | 0 |
| static_offset_max (ps) | ≤ 10 | tt | 5.756 | 5.627 | -0.129 | 4.373 |
| static_offset_max (ps) | ≤ 10 | ss | 4.659 | 4.784 | +0.125 | 5.216 |
| static_offset_max (ps) | ≤ 10 | ff | 6.448 | 7.137 | +0.689 | 2.863 |
| static_offset_min (ps) | ≥ -10 | tt | -5.068 | -6.18 | -1.11 | 3.82 |
| static_offset_min (ps) | ≥ -10 | ss | -7.079 | -8.518 | -1.44 | 1.482 |
| static_offset_min (ps) | ≥ -10 | ff | -2.984 | -3.761 | -0.777 | 6.239 |
| pump_gain_linearity (%) | ≤ 10 | tt | 6.36 | 4.526 | -1.83 | 5.474 |
| pump_gain_linearity (%) | ≤ 10 | ss | 5.235 | 3.67 | -1.57 | 6.33 |
| pump_gain_linearity (%) | ≤ 10 | ff | 6.953 | 6.418 | -0.535 | 3.582 |
| reference_spur (dBc) | ≤ -35 | ss | -105.6 | -106.2 | -0.6 | 71.2 |
| bandwidth_min (MHz) | ≥ 2 | tt | 5.943 | 5.942 | -0.001 | 3.942 |
| bandwidth_min (MHz) | ≥ 2 | ss | 5.203 | 5.239 | +0.036 | 3.239 |
| bandwidth_min (MHz) | ≥ 2 | ff | 6.487 | 6.481 | -0.006 | 4.481 |
| bandwidth_max (MHz) | ≤ 12 | tt | 6.851 | 6.848 | -0.003 | 5.152 |
| bandwidth_max (MHz) | ≤ 12 | ss | 6.086 | 6.126 | +0.04 | 5.874 |
| bandwidth_max (MHz) | ≤ 12 | ff | 7.606 | 7.658 | +0.052 | 4.342 |
| phase_margin (deg) | ≥ 45 | tt | 58.88 | 58.88 | +0 | 13.88 |
| phase_margin (deg) | ≥ 45 | ss | 58.29 | 58.24 | -0.05 | 13.24 |
| phase_margin (deg) | ≥ 45 | ff | 57.04 | 57.03 | -0.01 | 12.03 |
| lock_window (mV) | ≥ 0 | tt | 77.22 | 77.02 | -0.2 | 77.02 |
| lock_window (mV) | ≥ 0 | ss | 29.33 | 29.01 | -0.32 | 29.01 |
| lock_window (mV) | ≥ 0 | ff | 56.39 | 56.38 | -0.01 | 56.38 |
| hop_settling (us) | ≤ 4 | tt | 2.472 | 2.416 | -0.056 | 1.584 |
| hop_settling (us) | ≤ 4 | ss | 2.816 | 2.872 | +0.056 | 1.128 |
| hop_settling (us) | ≤ 4 | ff | 2.248 | 2.248 | +0 | 1.752 |
| thermal_phase_error (ps) | ≤ 20 | tt | 2.927 | 3.465 | +0.538 | 16.54 |
| thermal_phase_error (ps) | ≤ 20 | ss | 4.28 | 5.093 | +0.813 | 14.91 |
| thermal_phase_error (ps) | ≤ 20 | ff | 4.614 | 4.272 | -0.342 | 15.73 |
| thermal_cycle_slips (count) | ≤ 0 | tt | 0 | 0 | +0 | 0 |
| thermal_cycle_slips (count) | ≤ 0 | ss | 0 | 0 | +0 | 0 |
| thermal_cycle_slips (count) | ≤ 0 | ff | 0 | 0 | +0 | 0 |
| thermal_band_changes (count) | ≤ 0 | tt | 0 | 0 | +0 | 0 |
| thermal_band_changes (count) | ≤ 0 | ss | 0 | 0 | +0 | 0 |
| thermal_band_changes (count) | ≤ 0 | ff | 0 | 0 | +0 | 0 |
| jitter (ps) | ≤ 5 | ss | 3.193 | 3.192 | -0.001 | 1.808 |
| jitter_stretch (ps), stretch | ≤ 4 | ss | 3.193 | 3.192 | -0.001 | 0.808 |
| fractional_spur_stretch (dBc), stretch | ≤ -40 | tt | -45.06 | -45.43 | -0.37 | 5.43 |
| fractional_spur_stretch (dBc), stretch | ≤ -40 | ss | -44.94 | -41.68 | +3.26 | 1.68 |
| fractional_spur_stretch (dBc), stretch | ≤ -40 | ff | -42.44 | -45.13 | -2.69 | 5.13 |
| power (mW) | ≤ 32 | tt | 2.736 | 2.748 | +0.012 | 29.25 |
| lock_typical (ps) | ≤ 20 | tt | 6.923 | 7.961 | +1.04 | 12.04 |
| lock (ps) | ≤ 20 | tt | 6.923 | 7.961 | +1.04 | 12.04 |
| lock (ps) | ≤ 20 | ss | 8.526 | 9.693 | +1.17 | 10.31 |
| lock (ps) | ≤ 20 | ff | 6.804 | 7.565 | +0.761 | 12.43 |
| model_agreement (%) | ≤ 20 | tt | 2.709 | 1.563 | -1.15 | 18.44 |
| model_agreement (%) | ≤ 20 | ss | 3.067 | 2.865 | -0.202 | 17.13 |
| model_agreement (%) | ≤ 20 | ff | 5.354 | 5.296 | -0.058 | 14.7 |
| logic_bench (count) | ≤ 0 | tt | 0 | 0 | +0 | 0 |
| logic_reset (count) | ≤ 0 | tt | 0 | 0 | +0 | 0 |
| jitter_typical (ps) | ≤ 5 | tt | 2.597 | 2.597 | +0 | 2.403 |
| jitter_fast (ps) | ≤ 5 | ff | 2.305 | 2.291 | -0.014 | 2.709 |
| dtc_update_edges (count) | ≤ 0 | tt | 0 | 0 | +0 | 0 |
| dtc_update_edges (count) | ≤ 0 | ss | 0 | 0 | +0 | 0 |
| dtc_update_edges (count) | ≤ 0 | ff | 0 | 0 | +0 | 0 |
| clock_gate_runts (count) | ≤ 0 | tt | 0 | 1 | +1 | -1 |
| clock_gate_runts (count) | ≤ 0 | ss | 0 | 0 | +0 | 0 |
| clock_gate_runts (count) | ≤ 0 | ff | 0 | 0 | +0 | 0 |
| clock_gate_disable (count) | ≤ 0 | tt | 0 | 0 | +0 | 0 |
| clock_gate_disable (count) | ≤ 0 | ss | 0 | 0 | +0 | 0 |
| clock_gate_disable (count) | ≤ 0 | ff | 0 | 0 | +0 | 0 |
| clock_gate_idle (count) | ≤ 0 | tt | 0 | 0 | +0 | 0 |
| clock_gate_idle (count) | ≤ 0 | ss | 0 | 0 | +0 | 0 |
| clock_gate_idle (count) | ≤ 0 | ff | 0 | 0 | +0 | 0 |
| clock_gate_count (count) | ≤ 0 | tt | 0 | 0 | +0 | 0 |
| clock_gate_count (count) | ≤ 0 | ss | 0 | 0 | +0 | 0 |
| clock_gate_count (count) | ≤ 0 | ff | 0 | 0 | +0 | 0 |
| clock_gate_start (ns) | ≤ 3 | tt | 0.5215 | 0.5333 | +0.0118 | 2.467 |
| clock_gate_start (ns) | ≤ 3 | ss | 0.8345 | 0.8506 | +0.0161 | 2.149 |
| clock_gate_start (ns) | ≤ 3 | ff | 0.4107 | 0.4155 | +0.0048 | 2.585 |
| clock_gate_action (count) | ≤ 0 | tt | 0 | 0 | +0 | 0 |
| clock_gate_action (count) | ≤ 0 | ss | 0 | 0 | +0 | 0 |
| clock_gate_action (count) | ≤ 0 | ff | 0 | 0 | +0 | 0 |
| pump_settling (%) | ≤ 1 | tt | 0.2602 | 0.151 | -0.109 | 0.849 |
| pump_settling (%) | ≤ 1 | ss | 0.3335 | 0.2991 | -0.0344 | 0.7009 |
| pump_settling (%) | ≤ 1 | ff | 0.1051 | 0.1659 | +0.0608 | 0.8341 |
| pump_current (%) | ≤ 15 | tt | 0.5869 | 0.5869 | +0 | 14.41 |
| pump_current (%) | ≤ 15 | ss | 9.661 | 9.661 | +0 | 5.339 |
| pump_current (%) | ≤ 15 | ff | 13.62 | 13.62 | +0 | 1.38 |
| pump_gain_window (%) | ≤ 10 | tt | 5.756 | 4.58 | -1.18 | 5.42 |
| pump_gain_window (%) | ≤ 10 | ss | 5.245 | 3.244 | -2 | 6.756 |
| pump_gain_window (%) | ≤ 10 | ff | 5.735 | 6.249 | +0.514 | 3.751 |
| pump_reference_ratio (%) | ≤ 5 | tt | 0.5181 | 0.5181 | +0 | 4.482 |
| pump_reference_ratio (%) | ≤ 5 | ss | 4.157 | 4.157 | +0 | 0.843 |
| pump_reference_ratio (%) | ≤ 5 | ff | 0.3056 | 0.3056 | +0 | 4.694 |
| pump_temperature_law (%) | ≤ 10 | tt | 0.009911 | 0.009911 | +0 | 9.99 |
| pump_temperature_law (%) | ≤ 10 | ss | 0.2549 | 0.2549 | +0 | 9.745 |
| pump_temperature_law (%) | ≤ 10 | ff | 0.365 | 0.365 | +0 | 9.635 |
| bias_sigma (%) | ≤ 5 | tt | 1.435 | 1.435 | +0 | 3.565 |
| bias_sigma (%) | ≤ 5 | ss | 1.095 | 1.095 | +0 | 3.905 |
| bias_sigma (%) | ≤ 5 | ff | 1.792 | 1.792 | +0 | 3.208 |
| ring_step_fast (%) | ≤ 8 | tt | 6.102 | 6.119 | +0.017 | 1.881 |
| ring_step_fast (%) | ≤ 8 | ss | 5.354 | 5.404 | +0.05 | 2.596 |
| ring_step_fast (%) | ≤ 8 | ff | 7.437 | 7.368 | -0.069 | 0.632 |
| ring_step_max (%) | ≤ 14 | tt | 8.409 | 8.461 | +0.052 | 5.539 |
| ring_step_max (%) | ≤ 14 | ss | 7.572 | 7.516 | -0.056 | 6.484 |
| ring_step_max (%) | ≤ 14 | ff | 9.504 | 9.67 | +0.166 | 4.33 |
| ring_start (%) | ≤ 1 | tt | 0.0005103 | 0.0004714 | -3.89e-05 | 0.9995 |
| ring_start (%) | ≤ 1 | ss | 0.01687 | 0.01597 | -0.0009 | 0.984 |
| ring_start (%) | ≤ 1 | ff | 0.0002245 | 0.0001679 | -5.66e-05 | 0.9998 |
| ring_enable_hold (mV) | ≤ 30 | tt | 17.13 | 17.18 | +0.05 | 12.82 |
| ring_enable_hold (mV) | ≤ 30 | ss | 14.05 | 14.06 | +0.01 | 15.94 |
| ring_enable_hold (mV) | ≤ 30 | ff | 20.79 | 20.32 | -0.47 | 9.68 |
| ring_gain_flatness (%) | ≤ 30 | tt | 9.34 | 9.323 | -0.017 | 20.68 |
| ring_gain_flatness (%) | ≤ 30 | ss | 5.847 | 6.023 | +0.176 | 23.98 |
| ring_gain_flatness (%) | ≤ 30 | ff | 10.68 | 11.65 | +0.97 | 18.35 |
| divider_top (count) | ≤ 0 | tt | 0 | 0 | +0 | 0 |
| divider_top (count) | ≤ 0 | ss | 0 | 0 | +0 | 0 |
| divider_top (count) | ≤ 0 | ff | 0 | 0 | +0 | 0 |
| model_gain_phase_margin (deg) | ≥ 45 | ss | 58.29 | 58.24 | -0.05 | 13.24 |
| model_gain_bandwidth_min (MHz) | ≥ 2 | ss | 5.205 | 5.237 | +0.032 | 3.237 |
| model_gain_bandwidth_max (MHz) | ≤ 12 | ss | 6.089 | 6.124 | +0.035 | 5.876 |
| bandwidth_min_spread (MHz) | ≥ 2 | tt | 5.043 | 5.038 | -0.005 | 3.038 |
| bandwidth_min_spread (MHz) | ≥ 2 | ss | 4.408 | 4.435 | +0.027 | 2.435 |
| bandwidth_min_spread (MHz) | ≥ 2 | ff | 5.57 | 5.574 | +0.004 | 3.574 |
| bandwidth_max_spread (MHz) | ≤ 12 | tt | 7.918 | 7.908 | -0.01 | 4.092 |
| bandwidth_max_spread (MHz) | ≤ 12 | ss | 6.989 | 7.029 | +0.04 | 4.971 |
| bandwidth_max_spread (MHz) | ≤ 12 | ff | 8.772 | 8.85 | +0.078 | 3.15 |
| phase_margin_spread (deg) | ≥ 45 | tt | 58.12 | 58.13 | +0.01 | 13.13 |
| phase_margin_spread (deg) | ≥ 45 | ss | 56.93 | 56.87 | -0.06 | 11.87 |
| phase_margin_spread (deg) | ≥ 45 | ff | 55.87 | 55.88 | +0.01 | 10.88 |
| ring_drift (%/C) | ≤ 0.1 | tt | 0.03178 | 0.03044 | -0.00134 | 0.06956 |
| ring_drift (%/C) | ≤ 0.1 | ss | 0.0403 | 0.0374 | -0.0029 | 0.0626 |
| ring_drift (%/C) | ≤ 0.1 | ff | 0.03381 | 0.03392 | +0.00011 | 0.06608 |
| ring_gain_spread (%) | ≤ 30 | tt | 9.34 | 9.323 | -0.017 | 20.68 |
| ring_gain_spread (%) | ≤ 30 | ss | 5.847 | 6.023 | +0.176 | 23.98 |
| ring_gain_spread (%) | ≤ 30 | ff | 10.68 | 11.65 | +0.97 | 18.35 |
| lock_count (count) | ≤ 0 | tt | 0 | 0 | +0 | 0 |
| lock_count (count) | ≤ 0 | ss | 0 | 0 | +0 | 0 |
| lock_count (count) | ≤ 0 | ff | 0 | 0 | +0 | 0 |
| lock_drift (ps) | ≤ 4 | tt | 0.07331 | 0.4792 | +0.406 | 3.521 |
| lock_drift (ps) | ≤ 4 | ss | 2.199 | 1.993 | -0.206 | 2.007 |
| lock_drift (ps) | ≤ 4 | ff | 1.806 | 1.528 | -0.278 | 2.472 |
| loop_step_start (ps) | ≤ 3 | tt | 0.0211 | 0.05562 | +0.0345 | 2.944 |
| loop_step_start (ps) | ≤ 3 | ss | 0.009568 | 0.01583 | +0.00626 | 2.984 |
| loop_step_start (ps) | ≤ 3 | ff | 0.002877 | 0.002305 | -0.000572 | 2.998 |
| loop_pump_answer (cycles) | ≤ 2 | tt | 1 | 1 | +0 | 1 |
| loop_pump_answer (cycles) | ≤ 2 | ss | 1 | 1 | +0 | 1 |
| loop_pump_answer (cycles) | ≤ 2 | ff | 1 | 1 | +0 | 1 |
| loop_start_frequency (ppm) | ≤ 20 | tt | 8.936 | 1.519 | -7.42 | 18.48 |
| loop_start_frequency (ppm) | ≤ 20 | ss | 6.621 | 4.588 | -2.03 | 15.41 |
| loop_start_frequency (ppm) | ≤ 20 | ff | 8.589 | 5.429 | -3.16 | 14.57 |
| loop_start_hold (uV) | ≤ 5 | tt | 59.91 | 56.09 | -3.82 | -51.09 |
| loop_start_hold (uV) | ≤ 5 | ss | 62.87 | 60.17 | -2.7 | -55.17 |
| loop_start_hold (uV) | ≤ 5 | ff | 81.03 | 71.52 | -9.51 | -66.52 |
| loop_start_skew (ps) | ≤ 0.5 | tt | 0.1521 | 0.05755 | -0.0946 | 0.4425 |
| loop_start_skew (ps) | ≤ 0.5 | ss | 0.1425 | 0.1355 | -0.007 | 0.3645 |
| loop_start_skew (ps) | ≤ 0.5 | ff | 0.2743 | 0.1854 | -0.0889 | 0.3146 |

On those circuits every row met at 0.15 fF was met at 0.30 fF, and the jitter estimate of that
ring missed at both. The divider first missed divider_top at twice the load (3 miscounts
at ss and 2 at ff): its ratio register's output stages fought their keepers near mid-rail, and
bits 0 and 1 reached the first two cells after the clock edge of their swallow. The output
stages now have two fins (`doc/failures/divider-wire-load.md`). The whole study took 111.6 CPU
minutes over its bench runs.

### Crossings

The block benches, the sampler and the model's gain mode were run once at the crossings of the
specification's ranges, outside CI, with `make crossings`: ss at -40 °C, ff at 125 °C and 0.665 V,
and the passives against the transistors (ss with every resistor and capacitor at -20%, ff at
+20%). The figures are schematic. The rows of the pfd_cp, pump, spur and model_gain benches come
from that target's four cases of those benches on commit 0fee07e, with the dump buffer scaled by
eight; the others from its runs on commit 42a4400, with the sampler in the analog core and its
input cell loading the DTC and divider benches. The fixed mismatch case runs wherever the process
is ss, at -40 °C and with that case's passives, so its rows fill the two ss columns. The passives
case of the ff corner is the crossing of ff with R and C +20% itself; its rows are the PFD and pump
bench's at ff on commit 7fd96b7, and it was not run at ff, 125 °C, 0.665 V. The sampler's
nominal offset (no mismatch) was 0.279, -0.281, -0.090 and -0.030 ps at the four crossings, in
that order. A missed row is marked, and each miss stands in `signoff/pending` with its cause.

| Row | Limit | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -20% | ff, R and C +20% | Least margin |
|---|---|---|---|---|---|---|
| range_low (GHz) | ≤ 2.5 | 1.806 | 1.822 | 2.405 | 1.505 | 0.095 |
| range_high (GHz) | ≥ 4.5 | 4.926 | 5.453 | 5.76 | 5.06 | 0.426 |
| band_overlap (%) | ≥ 10 | 43.44 | 34.54 | 22.94 | 42.16 | 12.94 |
| dtc_range (ps) | ≥ 440 | 445.8 | 545.5 | 498.9 | 505 | 5.8 |
| divider_ratios (count) | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| static_offset_max (ps) | ≤ 10 | 6.861 | 3.682 | 3.009 | 8.867 | 1.133 |
| static_offset_min (ps) | ≥ -10 | -7.712 | -3.635 | -6.639 | -2.526 | 2.288 |
| static_offset_case_max (ps) | ≤ 10 | -4.032 |  | -4.462 |  | 14.03 |
| static_offset_case_min (ps) | ≥ -10 | -8.993 |  | -7.404 |  | 1.007 |
| static_offset_passives_max (ps) | ≤ 10 |  |  |  | **11.01** (missed) | -1.01 |
| static_offset_passives_min (ps) | ≥ -10 |  |  |  | 10.01 | 20.01 |
| pump_gain_linearity (%) | ≤ 10 | 4.958 | 7.111 | 6.222 | 6.922 | 2.889 |
| reference_spur (dBc) | ≤ -35 | -104.1 | -99.55 | -103.5 | -103.1 | 64.55 |
| sampler_offset_max (ps) | ≤ 3 | 2.187 | 1.402 | 1.832 | 0.8906 | 0.813 |
| sampler_offset_min (ps) | ≥ -3 | -2.348 | -2.457 | -2.75 | -1.431 | 0.25 |
| dtc_update_edges (count) | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| clock_gate_runts (count) | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| clock_gate_disable (count) | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| clock_gate_idle (count) | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| clock_gate_count (count) | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| clock_gate_start (ns) | ≤ 3 | 0.8295 | 0.4755 | 0.479 | 0.7599 | 2.171 |
| clock_gate_action (count) | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| pump_settling (%) | ≤ 1 | **26.16** (missed) | 0.1064 | 0.1562 | **12.17** (missed) | -25.16 |
| pump_current (%) | ≤ 15 | **24.2** (missed) | **43.24** (missed) | **46.18** (missed) | **26.21** (missed) | -31.18 |
| pump_gain_window (%) | ≤ 10 | 5.252 | 6.556 | 5.83 | 7.404 | 2.596 |
| pump_reference_ratio (%) | ≤ 5 | 0.5616 | 3.759 | **10.96** (missed) | 0.4062 | -5.96 |
| pump_temperature_law (%) | ≤ 10 | 0.4546 | 1.798 | 0.724 | 2.577 | 7.423 |
| bias_sigma (%) | ≤ 5 | 1.68 | 1.172 | 0.957 | 2.013 | 2.987 |
| ring_step_fast (%) | ≤ 8 | 5.13 | 6.762 | 5.435 | 7.721 | 0.279 |
| ring_step_max (%) | ≤ 14 | 7.444 | 9.067 | 7.438 | 9.731 | 4.269 |
| ring_start (%) | ≤ 1 | 0.003866 | 0.0005089 | 0.001143 | 0.0003166 | 0.9961 |
| ring_enable_hold (mV) | ≤ 30 | 18.61 | 13.65 | 18.07 | 17.08 | 11.39 |
| ring_gain_flatness (%) | ≤ 30 | 5.186 | 3.612 | 6.671 | 9.08 | 20.92 |
| divider_top (count) | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| model_gain_phase_margin (deg) | ≥ 45 | 57.62 | 57.1 | 56.34 | 58.24 | 11.34 |
| model_gain_bandwidth_min (MHz) | ≥ 2 | 5.443 | 6.555 | 5.877 | 5.256 | 3.256 |
| model_gain_bandwidth_max (MHz) | ≤ 12 | 6.553 | 7.589 | 6.716 | 6.127 | 4.411 |
| bandwidth_min_spread (MHz) | ≥ 2 | 4.61 | 5.627 | 5.074 | 4.451 | 2.451 |
| bandwidth_max_spread (MHz) | ≤ 12 | 7.501 | 8.755 | 7.713 | 7.032 | 3.245 |
| phase_margin_spread (deg) | ≥ 45 | 56.07 | 55.96 | 54.89 | 56.86 | 9.89 |
| sampler_undecided (count) | ≤ 0 | 0 | 0 | 0 | 0 | 0 |

Every block works at every crossing. The pump reference follows its temperature law over a
resistor at every crossing (pump_temperature_law at most 2.6%), so the loop's bandwidth stays
within 4.46 to 8.75 MHz with the reference at ±3σ. The absolute pump current follows the resistor,
as the loop needs, and misses by 24% to 46% (pump_current). The pump's self-cascode source holds
its own reference within 3.8% at ff, 125 °C and 0.665 V (9.4% before), and within 10.96% at ss
with R and C -20% (24.3% before), where iref is 14.2 µA and code 30 asks 53 µA with Vc = 0.45 V.
Where the bias cell starts slowest (ss at -40 °C, and ff with R and C +20%) iref arrives about
2 ns after en and the sink is still 26.2% and 12.2% off its final current 4 ns after en
(pump_settling). At pump code 18 the static offset stays within +8.87 and -7.71 ps at every
crossing; its largest figure, at ff with the passives at +20%, is one seed of ten, where the pump
current at code 18 is 17 µA. There the bench's seed 2 at code 13, the lowest code that the pump law
gives at that crossing, reads +11.01 ps (static_offset_passives_max, missed; see Static offset).

## Sampler

The sampling flop in `circuits/sampler.sp` tells the logic which of ref_d and clk_div rose first.
Each input enters a NAND2 select, the same gate in both paths: with `zero` high the data path takes
ref_d in place of clk_div, so that the logic can find the sampler's own code (the auto-zero), and
the clock path's select is tied so that it always passes ref_d. Two more stages follow in each
path. The clock path's third stage carries a 5-bit binary bank of NMOS capacitors (6 to 96 fins at
200 nm), each bit's select driven by one fin a bank fin so that it holds its rail through the
edge, which delays the latch clock by about 0.95 ps a trim step, outside the loop. The data
path's third stage carries a fixed bank at code 16 (100 fins for its bit 4, 4 more than the
clock's, which centres the seeds over the corners and crossings). A StrongARM latch
decides on the rising clock, and a NAND set-reset latch holds `early` until the next decision.

| Port | Direction | Function |
|---|---|---|
| ref_d | in | Sampling clock, from the DTC; two NAND2 inputs, 16 fins of gate |
| clk_div | in | Sampled edge, from the divider; two NAND2 inputs, 16 fins of gate |
| zero | in | High: both inputs from ref_d, for the auto-zero |
| trim0 to trim4 | in | Trim code, binary; a higher code delays the sampling clock |
| early | out | High after a ref_d edge when clk_div rose first; held until the next ref_d edge |
| vdd, vss | supply | 0.665 to 0.735 V |

The offset is the clk_div minus ref_d skew at the sampler's pins at which `early` falls, so a
positive offset means that clk_div may arrive that much late and still read as early. The
sampler bench (`signoff sim signoff/duffel_clock.toml sampler --corner CORNER`) drives both inputs
through 4-fin inverters from 20 ps source edges, loads `early` with a 2-fin inverter, and reads
`early` 0.97 ns after ref_d: when the logic captures it, on ref_clk's falling edge 2 ns after the
reference, less the DTC's largest delay of 1.0 ns and a 30 ps setup. It places the flip by rounds
of decisions in fixed transients, after an early and after a late prior decision (the difference
is the hysteresis), counts a decision not at a rail at the read time as undecided rather than
running it again, and measures code 16 on the nominal netlist and on 10 threshold-mismatch seeds,
and the nominal netlist at codes 0, 8, 15, 17, 24 and 31. With `zero` high it finds the code the
auto-zero would settle to.

| Figure | Limit | tt | ss | ff | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -20% | ff, R and C +20% |
|---|---|---|---|---|---|---|---|---|
| offset_max (ps), nominal and 10 seeds | ≤ 3 | 1.392 | 2.270 | 0.703 | 2.187 | 1.402 | 1.832 | 0.891 |
| offset_min (ps), nominal and 10 seeds | ≥ -3 | -1.933 | -2.302 | -1.622 | -2.348 | -2.457 | -2.750 | -1.431 |
| offset, nominal (ps) | aim ±1 | -0.028 | 0.351 | -0.217 | 0.279 | -0.281 | -0.090 | -0.030 |
| hysteresis (ps) | | 0.341 | 0.402 | 0.343 | 0.338 | 0.473 | 0.405 | 0.343 |
| trim step, least / most (ps) | | 0.895 / 0.993 | 0.935 / 1.032 | 0.937 / 1.018 | 0.802 / 0.897 | 1.052 / 1.124 | 0.939 / 1.043 | 0.939 / 1.046 |
| trim step, mean (ps) | | 0.939 | 0.977 | 0.988 | 0.861 | 1.078 | 0.983 | 0.987 |
| span, code 0 to 31 (ps) | | 29.10 | 30.30 | 30.62 | 26.70 | 33.42 | 30.48 | 30.59 |
| auto-zero code | | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| undecided decisions | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| power at code 16, 250 MHz (µW) | about 50 | 7.92 | 6.24 | 11.09 | 5.87 | 8.87 | 6.14 | 11.21 |
| CPU minutes, on a loaded machine | | 2.96 | 2.21 | 3.65 | 3.23 | 2.57 | 2.71 | 3.77 |

The figures are from the schematic in ngspice, with the case's models, temperature, supply and
passive scale and a 0.15 fF load on every local net, on the tree of commit cb84bdb (`signoff sim
signoff/duffel_clock.toml sampler --corner ss --at temp=-40`, and so on; `make crossings
CROSSING_BENCHES=sampler` runs the four crossing cases), each case run once by hand beside other
benches, so the CPU minutes are high. `make crossings` on 42a4400 gave the same offsets at the four
crossings (see Crossings), and the clean-clone sign-off run gives tt, ss and ff again (see Results). The offset rows are the thresholds after an early decision; after a late one the
threshold is lower by the hysteresis. The rows are met at every case, code 16 is the centre at
every case, and the nominal offset is within ±0.35 ps. The trim step is within 0.80 to 1.12 ps at
every case, as each bank select's driver has one fin a bank fin and holds its rail through the
edge; the span at ss, -40 °C stays short of 31 ps (26.7 ps), as the bank is the same.

## Blocks

| Block | Devices | Design |
|---|---|---|
| pfd | 78 | Tri-state NAND PFD, devices three times the logic minimum for matching, two-inverter reset delay |
| charge_pump | 86 | Current steering; each source a self-cascode pair (128-fin rvt at the supply, 128-fin slvt below it); binary DAC with slvt cascodes and NMOS bit switches; replica leg and 5 µA error amplifier with a pre-biased output, its midpoint held at Vc while disabled |
| cp_buffer | 10 | Unity-gain buffer holding dump at Vc: 512-fin slvt input pair and 128-fin load mirror at 40 µA, 30 µA class-A output, Miller compensation |
| loop_filter | 8 | R1 = 2.7 kΩ, C1 = 60 pF, C2 = 4 pF, transmission-gate preset switches |
| ring_vco | 83, 200 kΩ, 32 pF | Three slvt inverters on a virtual rail, temperature-compensated fixed header with a filtered gate and a preset bypass, V-to-I tuned header at eight times the first cut's current, 4-bit MOS band bank (1, 2, 4 and 9 Cu), tapered footer driver |
| output_buffer | 45 | AC-coupled, self-biased restoring buffer with an enable, and a clk_out gate sampled on the falling clock edge |
| div23_cell | 34 | TSPC 2/3 cell |
| divider | 118 and four cells | Ratio register, range extension that parks the fourth cell while bypassed, retiming flop with a keeper |
| dtc | 71 | Eight inverters, binary NMOS-capacitor banks on four stages, slowed select edges on bits 5 to 7 |
| sampler | 85 | Matched NAND2 select and two inverters in each path (the auto-zero), matched last-stage loads, 5-bit binary NMOS-capacitor trim bank on the clock path's third stage, a fixed code-16 bank on the data path, StrongARM latch with a bridged input pair, NAND set-reset latch |
| bias | 38 | Beta multiplier at 40 µA on long devices with a current-sensed start-up; pump reference of a 6.4 µA copy rising as the thermal voltage and a 3.6 µA gate-voltage share falling with temperature, both over a resistor, so that Icp × R1 rises 1.25 times from -40 to 125 °C; ring header reference (68 µA at tt) falling with temperature; gated vmid divider |

## Known departures from the plan

- The ring covers 1.91 to 5.45 GHz at tt rather than the planned 1.7 to 6.8 GHz. Both ends of
  the specification's range are met at ss and ff with the margins above.
- The last successive-approximation step of band search counts over 128 cycles, like the
  neighbour, so the nearer band is chosen from two equal counts. Search takes 1.82 µs instead
  of 1.44 µs, and the model's hop still settles within 2.9 µs.
- The pump reference follows its temperature law over a resistor: iref × R rises 1.25 times from
  -40 to 125 °C and holds over the ±20% resistor spread, which keeps the loop's bandwidth. The
  absolute pump current therefore departs from 1.25 µA × code with the resistor: at ff (R -20%,
  -40 °C) iref is 11.33 µA and the pump runs 13.6% over (pump_current, met at the three corners,
  missed at the crossings). Use the rows pump_reference_ratio and pump_temperature_law to judge
  the pump against its reference and the reference against its law (pump bench on 4701f51,
  schematic).
- At ss (0.665 V, 125 °C), code 30 and Vc = 0.45 V the pump's source delivers 33.9 µA against
  35.4 µA from its own reference (pump_reference_ratio 4.16%, limit 5); with R and C at -20% as
  well, where code 30 asks 53 µA, it falls 10.96% short (pump bench at that crossing on 4701f51).
- With the pump's code at 0, its steering switches still move about 40 aC into Vc at each
  detector event, so Vc drifts 60 to 90 µV from the preset in the loop bench's 32 ns pump-off run
  (row loop_start_hold, at most 5 µV, missed and open). The bench refers the ring's frequency and
  edges to the preset through the ring's gain instead.
- The output buffer's coupled input recovers from ground after en, so the width of the first
  clk_vco pulse after en follows the ring's phase at that moment: 36 ps at tt with Vc = 0.33 V
  (7.5 ns hand runs of the clock gate deck on the ring of commit 108acf3, schematic), against a runt limit of 40% of the half period. The
  sequencer holds clk_gate closed at start, and the clock_gate bench runs Vc = 0.35 V only.
- FMON holds TOL, the half-width of the monitor's band around 2^W edges, and VALID beside the
  planned COUNT, W, LOW and HIGH, and the monitor is the module `frequency_monitor`.
- The sampling flop is in the analog core, and the dtc, divider and power benches carry it; the
  loop bench's decks carry only its input cell (its whole load on ref_d and clk_div), since the
  latch, deciding near balance in the locked loop, stopped every run at the deck's steps (failure
  note "Loop at ff stopping at a 2.5 ps step"). With it the divider's delay in the loop rose from
  21.25 to 23.66 ps at tt (loop bench, schematic, hand runs on 5ec56b7 without and with it).
- The model's pump lands each detector pulse's charge on C2 at the end of the pulse and has no
  rail, so a divider stop (`stop 1` in a scenario) of 16 reference cycles or more with the pump
  enabled takes Vc past the rails and stops the run at the filter's assertion (synthetic block
  set, Verilator). A stop of any length works when en is low at the restart, as after CTRL = 0.
- The loop bench takes 28.8 CPU minutes at ff, at its 2 ps step, against the aim of 20 a corner
  (16.0 at tt and 15.1 at ss), in the clean-clone run on commit 2c5148b. The whole sign-off took
  188.5 CPU minutes over 59 bench runs in that run, faults and the logic's flow included, within
  the budget of 200, with four benches at a time on eight cores; the CI run took 49 minutes on the
  clock. The clean-clone run on commit b47f667 took 451.8 CPU minutes and 116 minutes on the
  clock, on a host where the benches that the commit did not change ran 2.4 times their CPU minutes
  of the run on 2c5148b (flow 38.59 against 15.82, divider at tt 12.28 against 4.00). The
  clean-clone run on commit 6d1a5b9, with both fixed offset cases of the pfd_cp bench,
  took 175.7 CPU minutes and 46 minutes on the clock, the loop bench 16.20, 15.64 and 28.21 at tt,
  ss and ff. On two cores, at two at a time, it would take about the CPU sum over two, some 90
  minutes, within the 120 allowed; that has not been run.
- The logic maps to 7,315 cells after synthesis against the 6,000 planned (see Layout).
- At the crossings the pump current, its settling and its ratio to its own reference miss their
  rows (see Crossings).
- The crossings run the block benches and the model's gain mode only: the ring's drift and the
  thermal rows, which the model bench gives, are not yet run with the passives at the other end.
