* Clock gate and enable bench
.include header.spice
.include cells.spice
.include parents.spice
.include params.spice
.include stimulus.spice
.include load.spice
.option method=trap

* supplies
* Ramp the supplies from zero and skip the operating point: the divider's dynamic nodes have
* no DC solution that the solver finds. The buffer has its own source, for its power alone.
Vsupply vdd 0 pwl(0 0 100p {vdd})
Vbuffer vdd_buffer 0 pwl(0 0 100p {vdd})

* bias, loaded by the receiving blocks' input diodes
Xbias en iref vbias_ring vmid vbias_buf vdd 0 bias
Niref_load iref iref 0 0 nmos_rvt nfin=4 l=40n $ pump input diode
Nbuf_load vbias_buf vbias_buf 0 0 nmos_rvt nfin=4 l=40n $ dump buffer input diode

* control voltage
* Hold Vc through 100 Ohm into the filter's C2, starting at its value: charged from zero it
* took several nanoseconds to settle and moved the period by 0.3% at ss.
Vcontrol control 0 {vc}
Rcontrol control vc {100*rscale}
Cfilter vc 0 {4p*cscale}
.ic v(vc)={vc}

* band register
Vlow register_low 0 0
Vhigh register_high 0 pwl(0 0 100p {vdd})
Rband0 register_low band0 1k
Rband1 register_low band1 1k
Rband2 register_low band2 1k
Rband3 register_low band3 1k
* The command bench sets preset in stimulus.spice.

* ring and buffer
Xring vc band0 band1 band2 band3 en preset vbias_ring ring_p ring_n vdd 0 ring_vco
Xbuffer ring_p en clk_gate clk_vco clk_out vdd_buffer 0 output_buffer
* Start the header filter at its operating point, as after a short stop: from the supply it
* would take microseconds, which the start-up bench covers.
.include filter.spice

* loads and wire loads
Cclock_root clk_out 0 {20f*cscale}
Cw_ring_p ring_p 0 {cwire*cscale}
Cw_ring_n ring_n 0 {cwire*cscale}
Cw_clk_vco clk_vco 0 {cwire*cscale}
Cw_vc vc 0 {cwire*cscale}
Cw_band0 band0 0 {cwire*cscale}
Cw_band1 band1 0 {cwire*cscale}
Cw_band2 band2 0 {cwire*cscale}
Cw_band3 band3 0 {cwire*cscale}
Cw_iref iref 0 {cwire*cscale}
Cw_vbias_ring vbias_ring 0 {cwire*cscale}
Cw_vmid vmid 0 {cwire*cscale}
Cw_vbias_buf vbias_buf 0 {cwire*cscale}

.csparam stop_time={tstop}
.csparam max_step={tmax}
.control
set wr_singlescale
set wr_vecnames
save en clk_gate clk_vco clk_out clk_div vbuffer#branch
tran 0.5p $&stop_time 0 $&max_step uic
wrdata clock_gate.txt v(en) v(clk_gate) v(clk_vco) v(clk_out) v(clk_div) i(vbuffer)
.endc
.end
