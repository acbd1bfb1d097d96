Design review
=============

The plan was reviewed before any design work by readings that had only the requirements and the
plan, and again later by a reading of the plan and the specification. Each finding below was worked
through as a concrete case. The table keeps the failing case, its severity, the fix (or the reason
for none) and the test or run that covers it. A run named as pending is listed in
``signoff/pending`` and has not been made yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A hop to 4.5 GHz (N.F = 18.0) leaves the residue at zero, so in a noiseless bench the
       sampler output never toggles and a lock detector that needs it to toggle never asserts.
     - high
     - Lock is judged by counting clk_div over windows of 64 reference cycles: locked after four
       windows of exactly 64 edges, loss of lock after two consecutive windows that miss that
       count. A window of 64 reference cycles holds 64 clk_div edges at lock, not the plan's 128.
     - Logic bench (``benches/logic.py``, model around the RTL) with a pump offset of +8 and -8 ps at
       N.F = 18.0 and 16.2: LOCKED rises and LOL stays low.
   * - 2
     - At an integer word the LMS regressor is zero and the sign update walks G to a rail in about
       51 us, which sets CAL_FAIL and spoils the next fractional hop.
     - high
     - The regressor is the residue less its running mean, and the update is held while F = 0.
     - Logic bench dwell of 100 us at N.F = 18.0, then a hop to 16.2: G holds, CAL_FAIL stays low
       and the hop locks.
   * - 3
     - The sampler output leaves 30 to 60 ps after ref_d, so capturing it on clk_div pairs each
       sign with the previous residue and reverses the LMS gradient for F between 0.25 and 0.75.
     - high
     - The capture of ``early`` and the LMS update run on the falling reference edge, with the
       residue delayed one register so that each sign meets its own residue. The DTC code itself
       is registered on the falling edge of ref_d (case 4.3).
     - Logic bench at F = 0.5 and 0.2: G converges within 2% of the model's true gain. The planted
       fault ``lms_sign_inverted`` fails this case.
   * - 4
     - With a 2.0 spread from ss to ff the ring cannot cover 2.5 to 4.5 GHz at both extremes, and
       ideal band capacitors add the passive spread on top.
     - high
     - MOS band capacitors that track the transistors, a wider ring range at tt and a
       process-tracking header bias. A 5-bit bank was refused, because the specification sets
       4 bits.
     - Ring bench at every corner, with the margin to range_low and range_high printed.
   * - 5
     - Four successive-approximation steps can end a full band step plus a count from the target,
       which with VDD/2 at ss and the thermal drift pushes the locked Vc below the window.
     - high
     - A final count of the neighbouring band keeps the nearer band, the band step is at most 14%
       and the drift at most 0.04%/C.
     - Model bench at every corner: lock_window over 81 targets from 2.5 to 4.5 GHz with search at
       40 C and drift to 105 C and the reverse (least margin 54.9 mV, at ss).
   * - 6
     - 1.5 mV of first-harmonic Vc ripple at the ring's gain gives -34.9 dBc, and -31.6 dBc at ss.
     - high
     - The ripple budget is 0.5 mV at the highest gain the ring bench measures at ss.
     - Spur bench at ss with the ring's highest gain over the searched bands (-107.8 dBc in a hand
       run, 0.29 µV of ripple).
   * - 7
     - A trim added to the DTC code moves ref_d for both the detector and the sampler, so the loop
       removes it and the averaged sampler output is the same at every trim.
     - medium
     - A 5-bit trimmable delay in the sampler's clock path, outside the loop, which the offset
       monitor steers to 50% ``early``.
     - Logic bench with a planted pump or sampler offset of 6 ps: OFFSET reads it within one trim
       step and G converges. Sampler bench at every corner (clean-clone run on 198a3f7,
       schematic): trim step 0.909, 0.909 and 0.928 ps at tt, ss and ff; the model bench measures
       the same at its corner.
   * - 8
     - A circuit fault aimed at the loop rows and full tuning fits inside the loop bench push CI
       past 105 minutes on 8 cores.
     - medium
     - Faults aim at block and model rows; the loop bench measures only Kvco at the lock point,
       Icp and the DTC step.
     - Bench ``loop`` prints its own CPU and wall time; the planted reset fault aims at the
       ``pfd_cp`` bench.
   * - 9
     - A 25 ps reset at ff becomes 50 ps at ss, which with 1 ps of skew needs the current mismatch
       at or under 18% in the worst of 11 runs; R1 alone integrates to 1.4 ps of jitter.
     - medium
     - Reset of about 20 ps at ff and at most 40 ps at ss, pump sources of at least 32 fins at
       40 nm, and a jitter budget of 2.0 ps with 1.4 ps for R1.
     - Bench ``pfd_cp`` with ten mismatch seeds at every corner; the noise bench by source at ss
       (estimate: R1 1.37 ps, pump 0.21 ps; the ring's 10.2 ps misses its budget and is pending).
   * - 10
     - The ring speeds up 0.21%/C on band 0 at tt and ss, and its gain falls to about 0.4 x f
       per volt at the top of the window, so heating from 40 to 105 C after a search at 40 C
       needs Vc 3 to 35 mV above the window on bands 0 to 3.
     - high
     - A fixed header mirrored from a reference that falls about 0.2%/C (a weak-inversion sense
       device and a follower over a resistor) cancels the ring's own rise, and the tuned header
       is a V-to-I stage (follower, degenerated transconductor, mirror), so its current falls in a
       straight line over the window. The base load and bank keep the step at the fast end at or
       below 8%.
     - Model bench at every corner: ring_drift (0.026, 0.043 and 0.032%/C at tt, ss and ff)
       and ring_gain_spread at 40 C, 105 C and the corner temperature; ring bench: ring_gain_flatness,
       ring_step_fast and ring_step_max; the model's lock_window and thermal rows.
   * - 11
     - With code 18 and the measured gains the bandwidth is 14.2 MHz at ff and 1.8 MHz at ss near
       the top of the window; no pump law in N alone holds 2 to 12 MHz over a tenfold gain spread.
     - high
     - The tuning gain is flattened (case 10), and the pump code follows the divide ratio and the
       selected band's gain, icp = round(ICP_K x N / KBAND), with a per-band gain register.
     - Model bench over every band that the search selects at every corner: bandwidth_min,
       bandwidth_max and phase_margin (6.0 to 7.3 MHz, at least 56.5 degrees); the short
       ``model_gain`` bench holds the same limits at ss for the planted filter fault.
   * - 12
     - The sink reaches 90% of its current 53 ns after a code write or enable at ss, because the
       replica amplifier's 2.5 uA tail slews 0.6 pF from ground, so the loop cannot answer a
       leading reference for about 55 ns.
     - high
     - A diode-connected copy of the sink stack, fed by a copy of the source stack, pre-biases
       the replica amplifier's output, so the amplifier only trims; the 0.5 pF capacitor is gone.
     - Pump bench at every corner, row pump_settling: the sink and source within 0.16% of their final
       current 4 ns after an enable or a code change (0 to 18, 14 to 22), against 100% before.
       Loop bench row loop_pump_answer: Vc answers within one reference cycle of the step.
   * - 13
     - Starting the loop with ``uic`` kicks Vc 0.9 mV above its lock point, so the aimed 40 ps step
       becomes a 133 to 239 ps excursion, which no model given a 40 ps step can match.
     - high
     - The loop bench settles the core for 10 ns, picks an instant when the detector is idle,
       and starts the loop from every node of that state without ``uic``; the phase step is a shift
       of the reference edges through the same 200 ohm source.
     - Loop bench rows loop_step_start (skew at the first edge pair less the 40 ps step: 0.07 ps
       at tt, 0.13 ps at ss) and loop_pump_answer. The loop bench trims the preset to the whole
       deck's free-running ring (it ran 206 to 553 ppm slow at the ring-alone lock point) and
       compares its step response with the model's from a step-scope parameter file
       (model_agreement): 11.5% of the step at tt, 9.4% at ss and 12.1% at ff with the model's start matched
       by DTC codes (hand runs, schematic against model).
   * - 14
     - A free-running ring 150 ppm fast with the pump off, or a ratio of 16.19, still scores
       under 20 ps on the lock figure.
     - high
     - The loop bench records clk_vco, counts VCO edges between the first and last clk_div edges
       of the lock window against 512 plus the carries, and limits the drift of the mean skew.
     - Loop bench rows lock_count and lock_drift (at most 4 ps). The behavioural loop at tt
       (``make cases``) gives a skew drift of 10.2 ps with the pump at code 0 and a 150 ppm
       preset, and 12 miscounted edges at N.F = 16.19, both failing, against 1.6 ps and 0 locked.
       Unit tests use synthetic edges (a 0.6 ps a cycle ramp, a ratio of 16.19).
   * - 15
     - The modulator testbench passed a code registered on the rising edge of ref_d and a
       truncated code, since G = 130 made every product an integer and the expectation copied the
       RTL's alignment.
     - medium
     - The testbench samples dtc_code between the rise and fall of ref_d and after the fall, uses
       G = 127, F = 12345 and integer words 10 and 18, and computes round((1 - A(m-2)) x G) itself.
     - ``tests/test_modulator.py`` applies both mutants (``tests/mutants/``) to a copy of the RTL;
       each fails (41 and 36 failures) and the clean RTL passes.
   * - 16
     - CI took 45 minutes on 8 cores with the loop bench alone at 24 to 28 CPU minutes a corner,
       and a late "timestep too small" reran 320 ns twice more.
     - medium
     - The loop needs 200 ns from the settled start and retries at most once; the divider bench
       was cut from 14.5 to about 10 CPU minutes a corner and the DTC bench sweeps 256 codes in
       about 3; faults aim at short benches (pump, clock gate, model gain, logic, reset).
     - Every bench prints ``cpu_minutes``; ``scripts/cpu_minutes.py`` prints each bench run's
       figure and their sum after ``signoff run`` in ``make test``. The loop runs at a 4 ps step
       at tt and ss (2 ps at ff, where larger steps stop), the ring tables, the pump and the
       detector's offset search were cut by about a half, and ``make signoff`` runs two benches
       at a time, as on the two-core machine. The clean-clone run on commit dff3756 took 108.9
       CPU minutes over 37 bench runs and 60 minutes on eight cores; the loop took 13.6, 13.0
       and 21.8 CPU minutes at tt, ss and ff, over its aim of 20 at ff (``signoff/pending``,
       loop_cpu).
   * - 17
     - Pump gain was taken at Vc = 0.35 V only and against the bench's own measured current, so a
       dead zone at one end of the window or a pump at half current would pass.
     - medium
     - The pump bench takes the gain at 0.25, 0.35 and 0.45 V and holds Icp to 1.25 uA x code
       within 15%.
     - Pump bench at every corner: pump_gain_window (5.1 to 6.8%) and pump_current (2.8 to
       11.3%). The first pump missed pump_current with 22 to 26% at high codes, which the NMOS bit
       switches and the pump reference's falling share mended.
   * - 18
     - With en low the output buffer's feedback resistor holds its input at threshold, so clk_vco
       and clk_out may sit near mid-rail with crowbar current or random edges.
     - medium
     - en opens a header over the first inverter and a pull-down holds its output low, so clk_vco
       idles high and clk_out low; a flop sampling clk_gate on the falling clock edge gates
       clk_out only.
     - Bench ``clock_gate`` at every corner: rows clock_gate_idle, clock_gate_runts,
       clock_gate_action, clock_gate_start and clock_gate_count.
   * - 19
     - The DTC step rises 2.6% at tt and 3.7% at ss from 40 to 105 C, and DNL covered 65 of the
       255 steps with no INL.
     - medium
     - The LMS update follows the gain through the thermal ramp, and the model takes the DTC table
       at 40 and 105 C. The DTC bench sweeps all 256 codes, one DTC copy a code.
     - DTC bench at every corner prints dnl_lsb and inl_lsb (at most 0.46 and 1.84 LSB); the model
       bench's thermal rows run with the DTC tables at both temperatures.
   * - 20
     - The divider was tested only up to 4.95 GHz, while band search visits up to 7.3 GHz at ff.
     - low
     - The divider bench adds the highest frequency band search can visit at each corner (7.5, 6.0
       and 10 GHz at tt, ss and ff) with ratios 10 and 19 alternating.
     - Divider bench row divider_top at every corner: no wrong period.
   * - 21
     - benches/power.py set the loop bench's module globals, and three retry ladders, netlist
       scanners and supply integrals were written separately.
     - low
     - One module, ``benches/core.py``, holds the analog-core deck helpers with the corner and
       target passed in; the loop, power and model benches call it.
     - ``duplicates`` finds no same-shape helpers across the loop, power and core modules.
   * - 22
     - The ring's noise, 97% white, came from its references: the bias diode and resistor behind
       the fixed header (8.1 ps at ss) and the tuning path's mirrors (6.1 ps), near the loop
       bandwidth where the loop does not suppress it. The jitter estimate was 10.32 ps at ss against
       5. A plain low-pass misses the filter resistor's own noise, and a MOS filter capacitor leaks
       about 12 mV across 200 kOhm at 125 C.
     - high
     - The fixed header's gate is filtered by 200 kOhm and an ideal 32 pF to the ring's supply, with
       a bypass across the resistor while preset and en are high, so that the bias cell charges it
       in the bias wait. The ring reference runs at four times its current, the tuning path at
       eight and the level-shift follower at four. Stage 1's footer gate has its own tapered driver
       (its swing above the supply was 160 to 206 mV).
     - Noise bench at ss (``jitter``) and at tt and ff (``jitter_typical``, ``jitter_fast``); ring
       bench row ``ring_start`` (ring within 1% of its final frequency at the end of the 256-cycle
       bias wait) and ``ring_enable_hold`` at every corner and crossing; every ring, model and
       loop row at every corner.
   * - 23
     - The noise bench gave no figure at tt, where the DTC's 8.2 ps stage windows need noise to
       1e14 Hz against a grid to 1e13, nor at ff, where all 48 operating points of the ring noise
       deck failed after 14.5 CPU minutes.
     - medium
     - The DTC grid runs to 1e14 Hz and is checked against every stage window before the run. Each
       ring phase is its own run from a node set cut from the kicked run and checked against it;
       the output buffer, whose operating point has no Newton solution at ff, is left out of the
       held ring's noise deck.
     - Unit test of the grid rule on an 8 ps window (1e13 Hz refused, 1e14 Hz taken); noise bench at
       tt, ss and ff in CI; ``make flicker`` gives the jitter at ss with ten times the flicker power.
   * - 24
     - The pump reference goes as T/R, so Icp × R1 is flat over the resistor spread but rises 1.62
       to 1.65 times from -40 to 125 C, while the loop needs about 1.25. The corner set pairs ss
       with hot and R +20% and ff with cold and R -20%, so only the crossings show it:
       static_offset_max 13.84 ps and pump_settling 11% at ff with R and C +20%.
     - high
     - The beta multiplier runs at 40 µA on long devices; iref is a 6.4 µA copy of it (rising as
       the thermal voltage) plus 3.6 µA from the gate voltage of a device in weak inversion over a
       resistor (falling), both over a resistor, with no per-corner value.
     - Bias bench (``make sim BENCH=bias CORNER=tt``, schematic, on 9544dca): Icp × R1 (iref × R)
       rises 1.246, 1.237 and 1.255 times from -40 to 125 C at tt, ss and ff (1.661, 1.622 and
       1.683 before), within 0.6% of its law at each corner's process and passives. Pump row
       ``pump_temperature_law`` at every corner; ``make crossings`` results in the datasheet.
   * - 25
     - The absolute pump current row (±15% of 1.25 uA × code) cannot hold over the resistor spread
       with a reference that follows 1/R, as the loop needs.
     - medium
     - Project rows ``pump_reference_ratio`` (±5% of 1.25 µA × code × iref / 10 µA) and
       ``pump_temperature_law`` (Icp × R1 within 10% of 22.5 µA × R1 × (1 + 1.379e-3 (T - 25 C)))
       beside the absolute row, at every corner and in ``make crossings``.
     - Pump bench on 4d38839 (schematic): ratio 3.41, 12.57 and 2.20% and law 0.54, 0.92 and 0.59%
       at tt, ss and ff; pump_current 3.54, 17.55 and 15.79%. With the self-cascode source and the
       cascoded DAC (finding 27), on 4701f51: ratio 0.52, 4.16 and 0.31%, pump_current 0.59, 9.66
       and 13.62%, all met; ``make crossings`` results in the datasheet.
   * - 26
     - The mismatch run draws no threshold offsets on the bias cell, whose spread (sigma of iref
       about 28% at tt) is the largest on the pump current and the bandwidth.
     - high
     - The bias cell is drawn in the pfd_cp mismatch run; its references and copies are long
       devices (mirrors 96 fins at 320 nm, diodes of 512 and 2048 fins) for sigma(iref) under 5%.
     - Model gain mode with the pump current at iref -+ 3 sigma (sigma at the row's 5%): project
       rows bandwidth_min_spread, bandwidth_max_spread and phase_margin_spread at every corner,
       4.80 to 7.72 MHz and at least 54.7 deg over tt, ss and ff on 65c7c5f. Bias bench, 20 fixed
       seeds, row ``bias_sigma``: sigma(iref) 1.435, 1.095 and 1.792% at tt, ss and ff (35.0, 22.4
       and 47.9% before); pfd_cp with the bias cell drawn: static offset +4.58/-3.61 ps at tt and
       +6.02/-2.50 ps at ff (schematic, on 4d38839).
   * - 27
     - At 0.665 V and 125 C, Vc = 0.45 V, the pump's sink and source differ by 6.05% at code 18 and
       17.8% at code 30 at ss with R -20%; that imbalance, through the preset switches, stops the
       pump bench there.
     - medium
     - The flatter reference lowers iref there to 14.3 µA and the bench now runs through. Each
       source, its diode, its replica and the pre-bias source are self-cascode pairs (a 128-fin rvt
       device at the supply, a 128-fin slvt device below it on the same gate) in place of four-high
       rvt stacks of the same area; the DAC's bits and its reference carry slvt cascodes, so their
       current no longer follows pd; the replica amplifier runs at 5 µA and holds its midpoint at
       Vc while disabled. Three earlier attempts (wider stacks, wider source switches, wider source
       and sink switches) each broke settling or the static offset.
     - Pump bench on 4701f51 (schematic): at ss, code 30 and Vc = 0.45 V the source is 4.2% under
       its own reference (12.6% on 4d38839); at ss with R and C -20%, 10.96% (24% on 4d38839),
       pending as ``crossing_pump_reference_ratio``; failure note "Pump source short at ss with the
       reference on its law".
   * - 28
     - Band 15 reached only 2.524 GHz at ss with R and C at -20%, because the slow process with low
       resistors is the fastest bottom end and the corner set never pairs them.
     - medium
     - The bank's top bit is 9 Cu; the KBAND reset values are re-measured from the ring bench at tt.
     - ``make crossings``: ring bench at ss with R and C at -20% (range_low); ring bench rows at
       every corner; the model's gain mode with the new KBAND.
   * - 29
     - The loop bench's only settled instant had the pump's dump node at 92.7 mV against Vc at
       338 mV, so the start moved charge and the ring ran 85 to 115 ppm slow while the preset trim
       reported +11 ppm. That frequency error made most of the 9.9% model_agreement at tt.
     - high
     - The core settles with the pump off, the pump and buffer start from their operating point
       with the dump node at Vc, a snapshot with the dump node more than 2 mV from Vc is refused,
       and the pump-off trim runs 32 ns measured from 15 ns, to within 10 ppm. Each window is
       referred to the preset through a gain fitted to the oscillator runs within 25 mV of the lock
       point: the search's last secant was 15 to 18% high at tt.
     - Loop bench rows ``loop_start_frequency`` (at most 20 ppm) and ``loop_start_hold`` (Vc within
       5 uV with the pump off, on the open list: the steering switches move about 40 aC an event);
       unit tests of the snapshot refusal and of the fitted gain.
   * - 30
     - The transistor run placed edge 0 at zero skew and edge 1 at exactly the step, while the
       model's edges sat on its locked grid: 1.72 ps apart at cycle 1 before the loop acts.
     - medium
     - The edges before the step sit on the locked grid: the pump's balance point plus each edge's
       DTC residual from the bench's own DTC table, checked by a placing run.
     - Loop bench row ``loop_start_skew`` (at most 0.5 ps at cycle 1) and ``model_agreement`` at every
       corner; unit tests of the grid placement.
   * - 31
     - At ss the bench locked band 0 at code 18 (7.86 MHz), while the IP's search at the measured
       vmid picks band 1 and its pump law code 15 or 16.
     - medium
     - The loop bench takes its band from the logic's search at the measured vmid and its code from
       the pump law in the register source; the model comparison uses the same.
     - Loop bench at every corner prints ``band``, ``icp_code`` and ``vmid_v``; unit tests of the
       band and code choice.
   * - 32
     - The loop decks left ref_d, clk_div and ref_clk unloaded, and the oscillator deck loaded the
       bias cell with 40 kOhm resistors.
     - low
     - The three clock nets carry their wire load and a kit inverter's input in the loop, settling
       and DTC decks; the oscillator deck loads iref and vbias_buf with the pump's and buffer's
       input diodes.
     - Loop bench at tt before and after: DTC step 1.897 and 1.901 ps, divider delay 18.9 and
       21.3 ps, lock point 0.3386 and 0.3385 V.
   * - 33
     - A second HOP write that lands as a band search ends closes the loop on the old search's
       result and can lock outside the Vc window.
     - high
     - The search clears its done flag on start, and the sequencer takes search_done only while
       search_start is low, so a result comes only from the search it started last.
     - Logic bench case ``hop_at_search_end``: the second HOP swept over 447 to 454 cycles after the
       first; preset high at every band change and the nearest band locked (band 9 at 0.351 V with
       the synthetic set). It fails at 450 and 451 cycles on the logic before the fix.
   * - 34
     - The reset test samples four times within about six cycles of release and reads only STATUS,
       so copies of regs.sv without the reset of icp_k or mu pass.
     - medium
     - The test samples every output after each reference edge for 200 cycles after release and
       reads all 23 mapped words in that time.
     - Planted faults ``icp_k_unreset`` and ``mu_unreset`` fail row ``logic_reset`` (14 and 4
       unknown bits) and pass the old test; unit tests apply each to a copy.
   * - 35
     - CTRL = 0 while locked drops clk_gate and en on the same reference edge, which cuts the last
       clk_out pulse to a runt.
     - high
     - A stop state: from LOCKED or LOST a disable closes clk_gate and drops locked, holds en high
       two reference cycles, then goes to OFF.
     - Logic bench case ``disable``: clk_gate falls two reference cycles before en from LOCKED and
       from LOST (0 cycles before the fix). Clock_gate bench row ``clock_gate_disable``: en falls
       at 17 phases of clk_vco, 2 to 3 VCO periods after the gate closed, with no runt on clk_out
       at tt, ss and ff (schematic, ``make sim BENCH=clock_gate CORNER=tt``); a copy with en falling
       1 ps after the gate counted 2 runts at tt.
   * - 36
     - The model's thermal ramp holds the pump, filter and vmid at the corner's temperature while
       the ring and DTC follow the ramp.
     - medium
     - The model bench measures the pump's charge table (its current and offset) and vmid at 40
       and 105 C as well as at the corner, with the corner's process and supply, and the model
       interpolates both in temperature like the ring and the DTC; preset holds Vc at the present
       temperature's vmid.
     - Model bench at tt, ss and ff on 65c7c5f: thermal_phase_error 3.299, 3.731 and 4.855 ps
       (3.304, 3.861 and 6.193 with the pump and vmid at the corner temperature), no slips or band
       changes, lock_window unchanged at 77.34, 29.19 and 55.48 mV. Unit tests: the locked skew
       follows the pump's offset and preset follows vmid at a temperature between the tables.
   * - 37
     - .ci/run installs its packages with pip into whatever python3 comes first, which a
       distribution's Python refuses.
     - medium
     - .ci/run installs python3-venv, creates build/venv, installs pytest, numpy and matplotlib
       into it and puts it first on the path; ``make signoff`` runs a bench for every two cores
       present, at least two.
     - .ci/run with ``make lint unit`` in place of ``make test``, on a clean clone with PATH
       holding only the system directories and an empty HOME: a 3.13 environment, unit tests
       passed. The whole clean-clone run, with its wall time on eight cores and CPU sum, is in the
       datasheet's results section.

   * - 38
     - Loss of lock needs two consecutive 64-cycle windows that each miss 64 clk_div edges, so slips
       more than a window apart never count: one extra clk_div edge left LOCKED high and LOL low
       for 80 µs, and clk_div held 7800 ppm off slipped 156 times in 80 µs with LOCKED high.
     - high
     - From the moment of lock the detector halves clk_div, samples it on the falling reference
       edge and expects one toggle a cycle, so the count of edges less cycles since lock is exact.
       The first edge gained or lost drops lock and sets LOL and a sticky SLIP bit in STATUS.
     - Logic bench cases ``slipped_edge`` (one clk_div edge inserted, one removed) and
       ``frequency_offset`` (pump held at code 0, ring moved +0.5% and -0.5%): LOL and SLIP 3.5
       reference cycles after each slip (model). Planted fault ``lock_two_windows``, the old rule,
       fails row ``logic_bench`` in the sign-off.
   * - 39
     - The sequencer holds clk_gate open in LOST: with clk_div stopped, clk_out ran 4.3 µs longer
       while the pump drove Vc to the ring's fast end.
     - high
     - clk_gate closes on entry to LOST, on the same reference edge that drops ``locked``.
     - Logic bench case ``stopped_divider``: clk_gate falls within two reference cycles of LOL
       (1.0 cycle before LOL reads set; model). Case ``disable`` from LOST finds the gate closed.
   * - 40
     - LOCKED rises 4.17 to 4.43 µs after a HOP write, past the 4 µs hop budget, because every hop
       repeats the five-window trim search after four lock windows.
     - high
     - A hop keeps the trim that the offset monitor follows and skips the trim search. Lock still
       takes four exact windows: at two, LOCKED rose 1440 ppm off the new frequency at ss, since a
       window stays exact while the loop pulls in.
     - Project rows ``hop_locked`` (at most 4 µs) and ``hop_locked_frequency`` (at most 100 ppm
       from LOCKED on) from the model bench's hop from 2.5 to 4.5 GHz at every corner: 3.128,
       2.872 and 3.128 µs at tt, ss and ff, at most 0.23, 72.9 and 0.01 ppm off from then on
       (sign-off run on 4ec88f7, model); logic bench case ``hop_keeps_trim``.
   * - 41
     - The reset test watches 200 cycles, inside the 256-cycle bias wait, so the accumulator,
       search, lock detector, LMS and offset monitor never run; a copy of dtc_gain.sv without the
       reset of its running mean passes it.
     - medium
     - The reset test runs 3000 cycles with clk_div following ref_d: it waits for lock, writes a
       hop to 12.5 with LMS on, waits for the second lock and reads every mapped word before and
       after, sampling every output after each reference edge (6001 samples).
     - Planted fault ``dtc_gain_mean_unreset`` fails row ``logic_reset`` (16 unknown bits);
       ``icp_k_unreset``, ``mu_unreset`` and ``clock_gate_unreset`` still fail it (14, 20 and 1).
   * - 42
     - A DTC write two cycles after a HOP from 16.2 to 10.0 is lost: the rescale that finishes
       after it overwrites G (124 × 16.2 / 10 = 200 read where 150 was written).
     - medium
     - A DTC write cancels a rescale in progress, and the written G holds for the new word; a later
       hop rescales it.
     - Logic bench case ``load_in_rescale``: G reads 150 after the write and at lock, and 93 after
       the hop back to 16.2 (model). ``tests/test_dtc_gain.py`` writes G at eight points of a
       rescale.
   * - 43
     - The sampler misses ±3 ps at two crossings (4.155 ps at ss, -40 C; -3.504 ps at ff, 125 C,
       0.665 V), and its code 16 is not its centre.
     - high
     - A matched NAND2 stage sits in both paths (the auto-zero's select), the last stages' loads
       are matched, the bank's select drivers have one fin a bank fin, and the data path's fixed
       bit 4 has 100 fins; the input pair was not widened. Code 16 is the auto-zero's code at every
       case, and the nominal offset is within ±0.35 ps.
     - Sampler bench on cb84bdb (schematic), offset_max / offset_min / nominal: 1.392 / -1.933 /
       -0.028 ps at tt, 2.270 / -2.302 / 0.351 at ss, 0.703 / -1.622 / -0.217 at ff, 2.187 /
       -2.348 / 0.279 at ss, -40 C, 1.402 / -2.457 / -0.281 at ff, 125 C, 0.665 V, 1.832 / -2.750
       / -0.090 with R and C -20% at ss and 0.891 / -1.431 / -0.030 with R and C +20% at ff, each
       case run by hand as ``make crossings CROSSING_BENCHES=sampler`` runs it; failure notes
       "Sampler: the trim step was not uniform" and "Sampler: the first counted decision read
       late".
   * - 44
     - OFFSET mixes a non-uniform trim step with an upward rounding, so a loop offset of -11.57 ps
       at ff, 125 C would read about -7.3 ps.
     - high
     - An auto-zero drives both sampler inputs from ref_d for 845 reference cycles in the bias wait
       after each start and records the sampler's own code in half steps (OFFSET.ZERO); OFFSET
       reports the loop's trim mean less it, rounded to nearest with ties toward zero. The bank's
       select drivers have one fin a bank fin, so a select node holds its rail through the edge
       and each code's step is within 0.06 ps of the mean step of its case.
     - Sampler bench on cb84bdb (schematic): trim step 0.895 to 0.993 ps at tt, 0.935 to 1.032 at
       ss, 0.937 to 1.018 at ff and 0.80 to 1.12 over the four crossings (0.61 to 1.35 before).
       Model bench row offset_error (at most 1 step) against planted detector offsets of -10 to
       +10 ps at every corner, in the sign-off run (see the datasheet's Results). Logic bench cases
       auto_zero, offset_rounding and finding_7.
   * - 45
     - The sampler has about 0.3 ps of hysteresis, and its bench reads early about 1 ns before the
       logic captures it and reruns undecided decisions.
     - medium
     - The sampler bench reads early 0.97 ns after ref_d (2 ns, less the DTC's largest delay of 1.0
       ns, less a 30 ps setup), measures the threshold after an early and after a late decision,
       counts undecided decisions instead of rerunning them, and counts decisions only from a whole
       cycle after its warm-up.
     - Sampler bench on cb84bdb (schematic): hysteresis 0.34 to 0.47 ps and no undecided decision
       at the three corners and the four crossings; row sampler_undecided (at most 0).
   * - 46
     - The sampler, once in the core, doubles the load of the DTC's and divider's output stages on
       ref_d and clk_div.
     - high
     - The sampler is in ``duffel_clock_analog`` with trim0 to trim4 and sampler_zero in and early
       out, on ref_d and clk_div at the detector's inputs. The dtc and divider benches load their
       outputs with it (the DTC's sweep copies with its input cell), and the loop, power and model
       benches carry it.
     - At tt (schematic, hand runs): DTC step 1.898 ps before the sampler (on 918706b) and 1.901
       ps with it (on 5ec56b7); divider delay in the loop 21.25 ps on a copy of 5ec56b7 with the
       sampler taken out and 23.66 ps with it; power 2.736 and 2.743 mW on the same two trees as
       the DTC step. dtc, divider, loop, power and model benches at every corner in the sign-off
       run.
   * - 47
     - The loop's lock figure is the tail of its own 40 ps step (6.3 to 8.1 ps in cycles 28 to
       35), so the run never reaches the settled state at ss.
     - high
     - Not built yet (review_47).
     - Project row for the settled error (at most 2 ps) at every corner, model_agreement on the
       same step. Pending.
   * - 48
     - The model's pump has no compliance limit: with the divider stopped 300 cycles Vc reaches
       -6.76 V.
     - high
     - The model bench measures the pump's source and sink current at code 18 against Vc from 0 V
       to VDD (DC, 15 points, at 40 °C, 105 °C and the corner's temperature) into the parameter
       file. A pulse longer than the charge table's ±100 ps takes the table's charge at its end at
       the pulse's start, and the filter carries Vc and the C1 node through those currents to the
       pulse's end, so that Vc approaches a rail and stays within it. At a pump's own rail the
       model takes its current as zero or less. A pulse within the table keeps its charge.
     - Model tests ``test_locked_loop_restarts_after_a_stop`` (the 300-cycle stop relocks, no
       longer an expected failure), ``test_stop_holds_vc_within_the_rails`` (Vc down to 0.040 V,
       above ground), ``test_long_pulse_known_answer`` (an 80 ns pulse of 22.5 µA within 1% of
       the exact filter), ``test_long_pulse_stays_below_where_the_current_ends`` and
       ``test_current_tables_checked`` (synthetic block set, Verilator on 1fd72c1). Model bench
       at tt on 5767322 against 2683b58 (schematic against model): every printed figure equal but
       those that long pulses reach, hop_settle_us 2.448 against 2.472 and hop_locked_ppm 0.1793
       against 0.2282, and the lock_window lines of 3.325, 3.825 (search at 105 °C) and 4.225 GHz
       (search at 40 °C); vc_margin_mv 77.08 in both.
   * - 49
     - The phase-noise plot and the figure of merit do not name one run.
     - medium
     - Not built yet (review_49).
     - Datasheet figure of merit at each corner, each naming its run. Pending.
   * - 50
     - The noise budget leaves the detector, divider and output buffer out without saying so.
     - medium
     - Not built yet (review_50).
     - The datasheet's noise table lists the blocks left out or adds them. Pending.
   * - 51
     - The static-offset bench solves on a cycle that has not settled (about ±1.5 ps of error).
     - high
     - Not built yet (review_51): each trial skew held three cycles, solved on the last.
     - pfd_cp bench at every corner and make crossings on the mended bench. Pending.
   * - 52
     - The offset margin is thin (9.19 ps at ff with R and C +20%, seed 2), and no attempt has
       been aimed at it.
     - high
     - Partly built (review_52): the dump buffer's offset cut from σ 8.7 to 3.1 mV; the source
       pairs are not changed.
     - pfd_cp bench at every corner and make crossings, aim ±7 ps. Pending.
   * - 53
     - pump_settling judges the enable 4 ns after en, where the IP never uses the pump.
     - medium
     - Not built yet (review_53): the enable judged at the end of the bias wait in its own row.
     - Both pump rows at every corner and crossing. Pending.
   * - 54
     - The replica loop loses Vc at the low end of the window, and the source switch drops 94 mV
       of 0.215 V at Vc = 0.45 V, code 30.
     - medium
     - Not built yet (review_54).
     - Pump rows at every corner and crossing, crossing_pump_reference_ratio re-measured. Pending.
   * - 55
     - Open rows count attempts that were not run at their own case.
     - medium
     - Not built yet (review_55): each pending row restated with its best figure at its own case.
     - Reading signoff/pending. Pending.
   * - 56
     - The logic maps to about 10,600 ASAP7 cells after synthesis, most of them in a 28 × 21
       product recomputed on every falling edge for a division run once a hop, and every
       resettable flip-flop takes a tie cell; detailed routing took 27 of the flow's 34 CPU
       minutes.
     - medium
     - The rescale builds its product by shift-add in the register that then divides (56 cycles),
       datapath registers that are loaded before use have no reset, and every cell is padded by a
       site in placement, which cut pin access from 2.3 to 0.3 CPU minutes in each router.
     - The flow bench prints the cell count and each stage's CPU minutes: 7,568 cells after
       synthesis (10,571 before), not the 6,000 aimed at, and 20.78 CPU minutes for the whole flow,
       16.16 of them in detailed routing, in the sign-off run on 4ec88f7 (45.65 before, on
       bac9de1's logic).
   * - 57
     - Neither the flow nor its layout fault runs in CI, although the specification requires the
       flow there.
     - high
     - Bench ``flow`` is in the sign-off with its five rows, and a short bench ``flow_early`` runs
       the stock flow to global route and times both corners on global-route parasitics with the
       5% derate; the layout fault aims at its slow setup row, so the fault reruns the short bench.
     - Rows ``flow_*`` and ``flow_early_*`` in every ``signoff run``; fault
       ``dtc_code_rising_budget`` fails ``flow_early_setup_slow`` at -1.259 ns in the sign-off run on
       4ec88f7, where the clean rows are met with 0.035 ns of setup slack at slow after routing
       and 0.012 ns after global route.
   * - 58
     - In a clean clone with the distribution's python3 and an empty HOME, ``make test`` stops at
       "No module named pytest", because only .ci/run built the virtual environment.
     - medium
     - The Makefile creates build/venv with the pinned packages of requirements.txt when it is
       missing and puts it first on the path of every recipe; .ci/run calls ``make test`` alone.
     - .ci/run on a clean clone of 4ec88f7 with PATH holding only the system directories and an
       empty HOME: environment created, 786 unit tests passed, SIGNOFF OPEN. ``make loop`` in a
       clean clone of 6b4bfa0 set up the environment and locked at tt, then ended on the open row
       loop_start_hold.
   * - 59
     - The second-order mode's lateness and regressor have the wrong sign.
     - high
     - The second-order mode is not built; its plan is mended (review_59).
     - Model check of the code's lateness every cycle and a second-order LMS case in the logic
       bench. Pending.
   * - 60
     - With an integer G the second order leaves the rounding spur where it is (-42.0 dBc at ff).
     - medium
     - Not built yet (review_60): a fractional G and a requantized code.
     - Fractional spur rows in both orders at F = 1/1024, 1/64, 0.2 and 0.5. Pending.
   * - 61
     - The code path's timing was written for the wrong clock: ref_d's falling edge leaves 1.31 ns
       where the constraints allow 1.8 ns.
     - high
     - Not built yet (review_61): the code computed and registered on clk_div.
     - The flow's slack at both corners with clk_div bounded to ref_clk's falling edge at 0.7 ns.
       Pending.
   * - 62
     - The second-order rows would not fit the CI budget (about 225 CPU minutes with the flow).
     - medium
     - Not built yet (review_62).
     - CI prints each bench's CPU minutes within the budget. Pending.
   * - 63
     - The DTC span row at ff passes a DTC that fails cold at ss (445.7 ps at ss, -40 C against
       504.4 ps at ff).
     - medium
     - Not built yet (review_63).
     - dtc bench at every corner and make crossings. Pending.
   * - 64
     - A supply droop of 5% slips the loop at every corner: the ring pushes 1.1 to 1.6% of f per %
       of VDD.
     - high
     - Not built yet (review_64): tuning input and filter referred to the transconductor's supply.
     - Ring bench pushing row at every band and corner, model droop row. Pending.
   * - 65
     - The fixed header follows a slow split supply (4.4 to 6.7%/%).
     - medium
     - Not built yet (review_65).
     - Ring bench pushing row with the supplies split, printed. Pending.
   * - 66
     - make loop locks at tt in a clean clone and then exits with make's error, because
       loop_start_hold misses (59.91 µV against 5).
     - high
     - Not built yet (review_66, loop_start_hold).
     - make loop in a clean clone exits 0. Pending.
   * - 67
     - LMS drives G to a rail at 16 + 1/1024 and 16 + 1023/1024 at every corner while LOCKED stays
       high (spur -0.0 to -7.4 dBc).
     - high
     - Partly built. Confirmed: near an integer, early's mean against the residue about its mean has
       the wrong sign at G +-8 codes (+0.034 and -0.025 at 1/1024), and the wrap step carries the
       error. LMS now steps G by early times the residue's difference across the edge, so CAL_FAIL
       stays low at every fraction and corner. Near an integer G settles where codes 0 to G span
       one VCO period, a code or two under the mean step over all 255 codes, as the DTC's step
       falls along the chain (review_67).
     - Model bench rows lms_error (at most 2 codes: 0.80, 1.09 and 1.54 at tt, ss and ff, met) and
       frac_spur_worst (at most -40 dBc: -42.08, -42.90 and -38.98, missed at ff), model bench on
       42a4400 by hand (1.803, 2.603 and 1.864 codes and -40.16, -40.30 and -38.11 dBc on 09d4fdd,
       before the DTC sweep settled); failure notes "LMS learns the wrong sign near an integer" and
       "LMS settles under the steps per VCO period near an integer".
   * - 68
     - The fractional spur row measures 16.2 only, with LMS still moving during the record, and
       reads the fref/2 bin 6.02 dB high.
     - medium
     - The record clears LMS_EN after learning, refuses a record with CAL_FAIL or a G that moved,
       scales the fref/2 bin by 1/N, and the worst spur over F = 1/1024, 1/64, 0.2, 0.5 and
       1023/1024 is a row.
     - Unit tests in ``tests/test_spur.py``: tones on an interior bin and at fref/2 at -40.0 and
       -46.0 dBc, a step in the record, garbled records, a moved G and CAL_FAIL refused. Model bench
       row frac_spur_worst at every corner.
   * - 69
     - With the right G the DTC alone leaves about -40 dBc at in-band fractions.
     - medium
     - Partly built: the floor with G fixed at the measured steps per VCO period is printed; the
       DTC's nonlinearity that sets it is not reduced (review_69).
     - Model bench figure frac_spur_floor_dbc: -39.56, -38.23 and -39.61 dBc at tt, ss and ff (model
       bench on 42a4400 by hand; -38.74, -36.00 and -39.52 on 09d4fdd; -40.07, -36.57 and -39.96 on 8207781, before the sampler loaded the DTC).
   * - 70
     - One draw at ss, -40 °C, 0.665 V, code 15 read -11.20 ps (replica source pair, dump buffer).
     - medium
     - Dump buffer's first stage eight times wider.
     - pfd_cp fixed case, static_offset_case_min: -8.99 ps.
   * - 71
     - Seed 2 at ff, -40 °C, R and C +20%, code 13 read +11.01 ps (switch charge, pump mismatch).
     - medium
     - Open: three detector and pump changes left out (failure note).
     - pfd_cp passives case, static_offset_passives_max: +11.01 ps, missed.
   * - 4.1
     - With the ratio alternating 15 and 16 (N.F = 15.2) the bypassed fourth divider cell keeps
       counting, so its modulus output can end a ratio-16 period after about 8 VCO cycles.
     - high
     - The fourth cell is held in its start-of-count state while it is bypassed.
     - Divider bench runs alternating ratios (15/16 and others) and counts every wrong period
       into ``wrong_ratios``.
   * - 4.2
     - The overlap formula divides the top of one band by the bottom of the next in index order,
       but band 0 is the fastest, so it passes with a gap between bands.
     - high
     - The ring bench sorts the bands by rising frequency before it takes the overlap, so a gap
       gives a negative figure.
     - Unit tests of the overlap with a known gap, in both band orders.
   * - 4.3
     - The code register clocked by the falling edge of ref_clk switches DTC loads while that
       edge is still inside the chain, which can give ref_d an extra edge.
     - high
     - The DTC code is registered on the falling edge of ref_d, after the edge has left the chain.
     - DTC bench sweeps large code changes with the design's timing and counts ref_d edges.
   * - 4.4
     - Band search at a hop can drive clk_out far above both the old and the new frequency for
       160 ns while the tile's supply suits the lower one.
     - high
     - A glitch-free gate on clk_out only, closed with ``locked`` dropped before the band
       changes and reopened at lock.
     - Logic bench hop case: clk_gate low before the first band change and high again at lock;
       bench ``clock_gate`` shows the gate free of runt pulses at every phase.
