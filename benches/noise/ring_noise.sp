* Ring device noise at the phases of one cycle
.include header.spice
.include cells.spice
.include parents.spice
.include params.spice

* supplies
Vring_supply vdd_ring 0 {vdd}
Vsupply vdd 0 {vdd}

* bias, loaded by the receiving blocks' NMOS diodes
Vbias_en bias_en 0 {vdd}
Xbias bias_en iref vbias_ring vmid vbias_buf vdd 0 bias
Niref_load iref iref 0 0 nmos_rvt nfin=4 l=40n $ pump input diode
Nbuf_load vbias_buf vbias_buf 0 0 nmos_rvt nfin=4 l=40n $ dump buffer input diode

* band word and enable
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband3 band3 0 {vdd*floor(band/8)}
Ven en 0 {vdd}
Vpreset preset 0 0

* control voltage at the lock point, through 10 Ohm into the filter's C2
* The source's ac 1 is only the noise analysis's input reference.
Vcontrol vc_source 0 dc {vc_lock} ac 1
Rcontrol vc_source vc {10*rscale}
Ccontrol vc 0 {4p*cscale}

* ring
* Leave the output buffer out: ring_p is held here, so the buffer's input takes no current, and
* its own noise reaches ring_p only through its 20 fF coupling capacitor. Its operating point has
* no Newton solution at ff (-40 C), alone or from its settled transient state.
Xring vc band0 band1 band2 band3 en preset vbias_ring ring_p ring_n vdd_ring 0 ring_vco

* ring nodes and rail held at one phase of the cycle
* Each node's noise current flows through its holding source, which a meter turns into the
* noise analysis's output voltage, 1 V per A. Hold the rail too: left free, the stages' operating
* point stands in for its capacitance, and the header's noise leaks back through its own output
* resistance at the phases where no stage conducts, which halved the header's part.
Vhold_ring_n ring_n 0 0
Vhold_stage2 xring.stage2 0 0
Vhold_ring_p ring_p 0 0
Vhold_rail xring.rail 0 0
Hmeter_ring_n meter_ring_n 0 Vhold_ring_n 1
Hmeter_stage2 meter_stage2 0 Vhold_stage2 1
Hmeter_ring_p meter_ring_p 0 Vhold_ring_p 1
Hmeter_rail meter_rail 0 Vhold_rail 1

* one phase: the node set of every other node from the kicked run, the holding sources, then one
* noise analysis a node
* Start each operating point from the node set: from the ring's balanced point alone, Newton
* failed at every phase at ff. Keep the default sparse solver: KLU breaks the noise analysis.
.include phase.spice
.end
