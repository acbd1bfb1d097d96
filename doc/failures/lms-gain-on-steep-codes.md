# LMS settles under the steps per VCO period near an integer

**Seen.** On commit 5ec56b7 the model bench's fraction study gave lms_error 2.11 codes at ss (G 118 against 120.11 steps per VCO period at 16 + 1023/1024) and 1.80 at tt (G 122 against 123.80 at the same fraction, -40.16 dBc), model bench at tt and ss. At ff, the runner on the parameters of a model bench run at ff with the same logic gave G 124 against 126.28 at 16 + 1/1024 (-36.55 dBc) and 117 against 118.86 at 1023/1024 (-38.11 dBc), both rows missed (model). A longer learning run did not help: at ss, 1023/1024, G read 117 or 118 at every 10,000 cycles from 10,000 to 500,000 (runner, model). With G fixed in the same case, 117, 118, 119 and 121 gave -36.68, -43.42, -45.37 and -33.64 dBc, so G settled a code under the best spur as well as two codes under the row's steps per VCO period.

**Cause.** The update converges to the wrong point; it does not run out of time. Near an integer LMS learns from the wraps, where the code jumps between 0 and G, so it sets the delay of codes 0 to G to one VCO period: the mean step of those codes. The DTC's step falls along the chain, from 2.03 ps a code over codes 0 to 8 to 1.87 ps over 247 to 255 (tt table at 40 °C; 2.04 to 1.89 ps at ss, 125 °C, model parameters of the runs above), so codes 0 to G step faster than the mean over the span that the row reads, and G settles 1.5 to 2.3 codes low. The steep low codes also bend the residual that sets the spur.

**Tried, not kept.** A modulator that adds a centre to every code (half the codes that G leaves spare, less G times the residue pattern's mean lateness past one half, at least 0), so that each pattern's mean code sits mid-chain, on commit 8f4fcd9: the model bench gave lms_error 0.59, 0.96 and 1.54 codes and frac_spur_worst -42.28, -40.53 and -42.65 dBc at tt, ss and ff (model). The loop bench at tt on the same commit then missed model_agreement, 24.51% against 6.13% on 5ec56b7 (schematic): the transistors' response to the 40 ps step undershot to -15.0 ps where the model's reached -6.8 ps, and lock_error rose from 6.32 to 15.0 ps and lock_drift from 0.11 to 2.79 ps. The loop bench at ss on 8f4fcd9 stopped in its settling run, which holds the DTC at code 0 and runs no modulator, with the dump node 3.05 mV from Vc at the settled instant against 2 mV (schematic), so it gave no figure. Offsets of a quarter of the spare codes, and of half of them without the pattern's mean, missed at F = 0.5 (G 130 against 127.55 at tt) and at ss, 1/64 (-39.12 dBc) in runner runs (model). Next: find why the transistor loop answers faster with the codes mid-chain before the centre goes in.

**Later.** Once the DTC bench's sweep let the bank's inner nodes settle before the edge (commit f6031fb), the model bench, which takes its DTC table from the same sweep, read lms_error 0.80, 1.09 and 1.54 codes at tt, ss and ff, within the row at every corner, and frac_spur_worst -42.08, -42.90 and -38.98 dBc (model bench on 42a4400, hand runs, model). The unsettled sweep had read the chain's low codes steeper than they are. frac_spur_worst still misses at ff, at 16 + 1023/1024.
