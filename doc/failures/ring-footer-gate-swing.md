# Ring stage 1 footer gate swinging with the ring

**Seen.** In the noise bench's kicked ring run (`signoff sim signoff/duffel_clock.toml noise --corner ff` on commit e69785e, schematic) the ring's enable node enbuf swung from 0.538 to 0.919 V on a 0.735 V supply, and from 0.519 to 0.866 V on 0.7 V at tt. The ring bench, given a figure for the node's largest distance from the supply while the ring runs (`signoff sim signoff/duffel_clock.toml ring --corner CORNER` on commit 2c77d98, the same ring), put it at 190.2 mV at tt, 160.4 mV at ss and 205.8 mV at ff, and 177.0 mV at ss with R and C at -20%.

**Cause.** enbuf was the gate of stage 1's 1600-fin footer and was driven by an 8-fin inverter. With its gate high the footer's channel follows the stage, so its gate capacitance couples the ring's swing straight into a node that the small driver cannot hold. The replicas in stages 2 and 3 have their gates on vdd, so stage 1 was not their copy: its footer's gate load hardly loaded its output, which made stage 1 faster than the others. The same node turned the shift, tuning and bypass paths off, so the swing also reached the ring's off devices and the filter's bypass logic.

**Fix.** The footer's gate has its own driver, a taper from enb of 6, 24/48 and 512/16 fins, whose 512-fin pull-up holds the gate to vdd as the replicas' gates are held. The off devices take their enable from a 2-fin inverter on the taper's last stage, so that they switch with the footer. Runs of the ring bench's tuning deck at band 0 (schematic, before commit 02ce012) set the sizes: the gate swung 121 mV from the supply at ff with a 64-fin pull-up, 38 mV with 256 fins and 19 mV with 512. Holding the gate cost 6.1% of band 0 at ss (4.409 against 4.696 GHz at Vc = 0.25 V) and 2.8% of band 15, since the footer's gate capacitance now loads stage 1 as it loads the replicas, so range_high missed at ss. The base load of every stage falls from 1650 to 1290 fins, which brings the tuning table back within 1.7% of its gains at tt, so the KBAND reset values stay.

With the fix (commit 108acf3, schematic), the ring bench puts the footer's gate at most 17.1 mV from the supply at tt, 14.1 mV at ss, 20.7 mV at ff and 18.3 mV at ss with R and C at -20%, and enbuf within 0.5 mV. The ring_enable_hold row holds the larger of the two to 30 mV at every corner. In the kicked runs of the noise bench the footer's gate stays within 0.6533 to 0.6744 V at ss, 0.6870 to 0.7084 V at tt and 0.7213 to 0.7427 V at ff. The ring's first clk_vco pulse after en in the clock gate bench at tt is now 49 ps wide against 76 ps before, where the runt limit is 43 ps, because the ring starts about 50 ps sooner after en. Hand runs of the clock gate deck to 7.5 ns at other Vc, band 0, put that pulse at 36 ps at tt with Vc = 0.33 V with this ring, and at 21.6 ps at ss with Vc = 0.45 V with the ring before it. The output buffer's coupled input recovers from ground after en, and the first pulse that crosses its threshold is as wide as the ring's phase at that moment allows, so the bench's single Vc does not cover it.
