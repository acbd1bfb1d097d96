# Ring tuning tables cost most of the model bench

**Seen.** The model bench took 19.9 CPU minutes at tt (schematic, `signoff sim` of the model bench at tt on a copy of `signoff/duffel_clock.toml`, on a machine shared with other runs), and its 48 ring runs (16 bands at the corner's temperature, 40 °C and 105 °C) took about 13 of them. The ring bench took 4.4. Every band ran 10.9 ns at a 3 ps step: 59 steps a cycle on the fastest band and up to 164 on the slowest, and 1.7 ns windows sized for the slowest point of every corner. Against a 2 ps run held 3 ns at each Vc, those tables were 0.08% slow to 0.16% fast at tt (bands 0, 7 and 15) and 0.27% slow to 0.68% fast at ss (bands 7 and 15): a Vc step settles with a time constant near 0.2 ns at tt, slower at ss, and each window opened 0.3 ns after its step.

A single transient that switched bands at a fixed Vc, to pay one start-up for several bands, did not hold: after a switch from band 8 to band 15 the ring ran 0.38% fast 1.5 ns later against its own start-up run.

The first timed runs at ff stopped with "timestep too small" at 5.6 to 7.1 ps, 0.45 ns into the start-up at the bias cell's enable (`xbias.enb`), on bands 8 to 14. The same band ran at 5 and 4.5 ps.

**Cause.** The step and the windows were set for the worst band and corner, and each band paid them in full. The short settling left the Vc step's tail in each window.

**Fix.** Each band runs as its own ngspice process, the slowest band first, and its step and windows come from the band run just before it: a step of 40 a cycle of its fastest period less 10%, and windows of three of its periods plus 5%, each opening 0.5 ns after its Vc step (1.8 ns after the start-up for the first). The tables at 40 °C and 105 °C are timed from the nearest table already measured, with 3% and 0.1%/°C of margin. The first band of a chain takes the 1.7 ns windows at 6 ps. A run that stops on a step too small runs again at 5 ps, then 3 ps, and a band whose timing fails (too few edges in a window, or fewer than 36 steps a cycle) runs again with the 1.7 ns windows at 3 ps. Against the same 2 ps runs the tables are now 0.10% slow to 0.11% fast at tt and 0.24% slow to 0.16% fast at ss; at ff two runs of the same table differ by 0.10% (one standard deviation), from the interpolated crossings of clk_vco at the longer step. The ring bench took 2.0 CPU minutes at tt and the model bench 10.5 on the same shared machine, and 0.89 and 4.44 in the clean-clone run on commit dff3756, with two benches at a time. The divider delay of the model bench is the mean of three periods instead of five: at tt both gave 20.125 ps.

**Later.** The model bench still took 9.2, 9.4 and 9.9 CPU minutes at tt, ss and ff (model bench on 5ec56b7, schematic, on a shared machine), 3.9 to 4.3 of them in the ring's 48 runs and 1.0 to 1.2 in the DTC sweeps. The ratio of a table at 40 or 105 °C to the corner's table is smooth in band and in code, so the tables at 40 and 105 °C now run bands 0, 5, 10 and 15 and DTC codes 0, 8, 41, 82, 123, 165, 206 and 255, and the corner's table, scaled by that ratio interpolated between them, stands for the rest. Against all sixteen bands run, the scaled ones were within 0.09%, 0.06% and 0.13% rms (0.24%, 0.21% and 0.32% at most) at tt, ss and ff, and the scaled DTC codes within 0.07, 0.11 and 0.25 ps. The divider delay comes from one period: every clk_div rise after the first clk_vco edge lay within 0.001 ps of the others. On d6592ec the model bench took 6.5, 6.4 and 8.9 CPU minutes at tt, ss and ff against 9.2, 9.4 and 12.3 on 5ec56b7 run beside it, every printed figure the same but for those that read the tables at 40 and 105 °C: ring_drift 0.0275, 0.0403 and 0.0327 %/C against 0.0318, 0.0403 and 0.0338 (the largest band of sixteen is itself 0.004 above its neighbours at tt), vc_margin 77.08, 29.33 and 56.94 mV against 77.22, 29.33 and 56.38, and thermal_phase_error 3.14, 4.33 and 4.79 ps against 3.34, 4.34 and 5.43, where 0.1 ps of random error on the full DTC tables at 40 and 105 °C alone moved it by 0.3 ps at tt and over 4.6 to 5.4 ps at ff (model, three seeds).
