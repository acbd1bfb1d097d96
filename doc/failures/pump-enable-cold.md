# Pump sink late after en at -40 C

**Seen.** At the crossing of ss with -40 C, the pump bench's enable step left the sink 25.85% off its final current 4 ns after en, and 11.99% at ff with R and C +20% (`make crossings` on 4701f51, schematic), where the corners settle within 0.33%.

**Cause.** The bias cell's iref arrives about 1.5 ns after en at -40 C, pd then takes 0.5 ns to fall from the supply through the source pairs' gates, and ngate, charged by the pre-bias copy through the gates of three sink stacks, turns the replica sink on about 0.4 ns after the replica source. The replica source lifts mid meanwhile, the amplifier drives ngate past its final value, and the sink is still 25% high 4 ns after en (hand run of the bench's step deck at ss, -40 C).

**Attempts, none kept.** On copies of 4701f51, the step deck at ss and -40 C:

| Attempt | Sink 4 to 6 ns after en |
|---|---|
| 4701f51 as it stands: amplifier at 5 µA, mid held at vc while disabled | 25.85% |
| Hold released only once ngate has risen, through a NAND on en and ngate (slvt, rvt or lvt sensing device) | 25.3, 26.6, 27.4% |
| Pre-bias source pair and diode sink two, three or four times wider, same density | 10.3, 4.1, 8.3% |

The wider pre-bias charges ngate faster, but at four times its gates slow pd. The row stays open with its figures; the next step is a bias cell that starts faster at -40 C together with the threefold pre-bias.
