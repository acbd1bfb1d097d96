* Ring impulse sensitivity
.include header.spice
.include cells.spice
.include parents.spice
.include params.spice

* supplies
* Ramp every source from zero and start with uic, as the tuning sweep does.
Vring_supply vdd_ring 0 pwl(0 0 100p {vdd})
Vsupply vdd 0 pwl(0 0 100p {vdd})

* bias, loaded by the receiving blocks' NMOS diodes
Vbias_en bias_en 0 pwl(0 0 100p {vdd})
Xbias bias_en iref vbias_ring vmid vbias_buf vdd 0 bias
Niref_load iref iref 0 0 nmos_rvt nfin=4 l=40n $ pump input diode
Nbuf_load vbias_buf vbias_buf 0 0 nmos_rvt nfin=4 l=40n $ dump buffer input diode

* band word and enable
Vband0 band0 0 pwl(0 0 100p {vdd*(band-2*floor(band/2))})
Vband1 band1 0 pwl(0 0 100p {vdd*(floor(band/2)-2*floor(band/4))})
Vband2 band2 0 pwl(0 0 100p {vdd*(floor(band/4)-2*floor(band/8))})
Vband3 band3 0 pwl(0 0 100p {vdd*floor(band/8)})
Ven en 0 pwl(0 0 100p {vdd})
Vpreset preset 0 0

* control voltage at the lock point, through 10 Ohm into the filter's C2
Vcontrol vc_source 0 pwl(0 0 100p {vc_lock})
Rcontrol vc_source vc {10*rscale}
Ccontrol vc 0 {4p*cscale}

* ring and buffer
Xring vc band0 band1 band2 band3 en preset vbias_ring ring_p ring_n vdd_ring 0 ring_vco
Xbuffer ring_p en en clk_vco clk_out vdd 0 output_buffer
* Start the header filter at its operating point: from the supply it would take microseconds.
.include filter.spice

* loads
* clk_vco drives the divider's first 2/3 cell, about four TSPC clock inputs, taken as 3 fF.
Cdivider clk_vco 0 {3f*cscale}
Cclock_root clk_out 0 {20f*cscale}

* charge kicks, one short current pulse every few cycles on each ring node and the rail in turn
.include kicks.spice

* window of the node snapshot, the cycle before the first kick
.csparam cut_start={cut_start}
.csparam cut_stop={cut_stop}

* Keep the step at 200 a cycle: the kicks move an edge by under 1 ps.
.option method=trap
.tran 0.5p {stop} 0 {max_step} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata kicks.txt v(ring_n) v(xring.stage2) v(ring_p) v(xring.rail) i(vring_supply)
* node snapshot: every node over the window, the noise runs' node sets
let cut-tstart = cut_start
let cut-tstop = cut_stop
cutout
wrdata nodes.txt all
.endc
.end
