# DTC: the sweep read mid codes late after a 200 ps settle

**Symptom.** In the clean-clone sign-off run on 2a51a67 the dtc bench failed at ss: "timing run departs 1.47 ps from the sweep at the same code" (code 188: 499.03 ps in the timing run, 500.50 ps in the sweep), and at ff the falling sweep of codes 0 to 255 stopped 115 ps after the edge with a step too small at node sampler_zero (3 ps step). At tt the timing run stood 0.80 ps from the sweep, within the 1 ps check.

**Cause.** Each sweep run started from its set levels (`uic`) with the edge 200 ps in. The bank's inner nodes of the higher codes had not settled by then, so codes 184 to 191 read about 1.45 ps late at ss (hand runs of that run's sweep deck: 491.27 ps from the operating point and from a 600 ps settle, 492.72 ps from 200 ps, at code 184). The check on 8 low codes when the settle was chosen did not see it. The stop at ff is the kit's devices at a 3 ps step in the falling edge; it came at both settles and not at 2.5 ps. An operating-point start is no way out: it failed for codes 0 to 7 at ff ("Transient op failed"), and at tt it put code 250 0.46 ps before code 249.

**Fix.** The sweep's edge comes 600 ps after the start, and a run that stops at 3 ps runs once more at 2.5 ps. dtc bench at tt and ss (hand runs): the timing run within 0.063 and 0.078 ps of the sweep, DNL 0.30 and 0.23 LSB as before.

**Then at ff.** With the sweep mended, the timing run at ff, which carries the whole sampler on ref_d, stopped at 2.5 ps 21.4 ns in (node code0) and at 2 ps 1.1 ns in; 1.5 ps ran through in 1.6 CPU minutes (hand runs of that run's timing deck). The timing run now runs once more at 1.5 ps when 2.5 ps stops.
