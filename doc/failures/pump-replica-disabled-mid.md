# Pump sink slow after en with self-cascode sources

**Seen.** With the self-cascode sources, the pump bench at ss found the sink 5.85% off its final current 4 ns after the enable (0.73% before), while the code steps settled within 0.3% (`make sim BENCH=pump CORNER=ss`, uncommitted copy, schematic).

**Cause.** While disabled, pd sits at the supply and the replica's 128-fin source device leaks more than its four-high sink stack, so mid, the replica's midpoint, rose to 0.66 V (0.17 V with the old four-high source). After en the amplifier drove ngate high to pull mid back to Vc, and its 2.5 µA tail on 25 fF took about 6 ns to do so, with the sink overshooting meanwhile.

**Fix.** An NMOS switch holds mid at vc while the pump is disabled, and the amplifier runs at 5 µA, twice as fast. Holding mid alone left 3.4% and the faster amplifier alone 0.73%; both together give 0.19% (hand runs of the bench's step deck at ss). On 4701f51 pump_settling is 0.26, 0.33 and 0.11% at tt, ss and ff (`make sim BENCH=pump CORNER=tt`, and ss, ff). The switch is off in use, where mid sits at vc, so it carries no current into the filter.
