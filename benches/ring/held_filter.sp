Ring with its header filter held
.include header.spice
.include cells.spice
.include params.spice

* supplies
Vdd vdd 0 {vdd}

* register outputs
Vhigh register_high 0 {vdd}
Vlow register_low 0 0
Ren register_high en 1k
Rpreset register_high preset 1k
Rband0 register_low band0 1k
Rband1 register_low band1 1k
Rband2 register_low band2 1k
Rband3 register_low band3 1k

* control voltage at vmid
Vcontrol vc_source 0 {vc}
Rcontrol vc_source vc {100*rscale}
Ccontrol vc 0 {4p*cscale}
.ic v(vc)={vc}

* bias, loaded by the receiving blocks' NMOS diodes
Xbias en iref vbias_ring vmid vbias_buf vdd 0 bias
Niref_load iref iref 0 0 nmos_rvt nfin=4 l=40n $ pump input diode
Nbuf_load vbias_buf vbias_buf 0 0 nmos_rvt nfin=4 l=40n $ dump buffer input diode

* ring and buffer
* Hold the header filter at each voltage in turn and start ring_p low, so that the ring starts at once.
Xring vc band0 band1 band2 band3 en preset vbias_ring ring_p ring_n vdd 0 ring_vco
Vfilter xring.fixed_gate 0 {filter_wait}
Xbuffer ring_p en en clk_vco clk_out vdd 0 output_buffer
.ic v(ring_p)=0

* loads
* clk_vco drives the divider's first 2/3 cell, about four TSPC clock inputs, taken as 3 fF.
Cdivider clk_vco 0 {3f*cscale}
Cclock_root clk_out 0 {20f*cscale}
Cw_ring_p ring_p 0 {cwire*cscale}
Cw_ring_n ring_n 0 {cwire*cscale}
Cw_clk_vco clk_vco 0 {cwire*cscale}
Cw_vbias_ring vbias_ring 0 {cwire*cscale}
Cw_vc vc 0 {cwire*cscale}

.option method=trap
.csparam stop_time={stop}
.csparam step_limit={max_step}
.csparam final_voltage={filter_final}
.control
set wr_singlescale
set wr_vecnames
tran 0.5p $&stop_time 0 $&step_limit uic
wrdata held_wait.txt v(clk_vco)
destroy all
alter vfilter dc = $&final_voltage
tran 0.5p $&stop_time 0 $&step_limit uic
wrdata held_final.txt v(clk_vco)
.endc
.end
