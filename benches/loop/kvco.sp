Oscillator gain at the lock point
.include header.spice
.include blocks.spice
.include parents.spice
.include params.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* control voltage
* Hold Vc through 100 ohm: through the filter's 2.7 kOhm the header's gate coupling at start-up
* takes tens of nanoseconds to settle and biases the frequency by about 1%.
Vcontrol control 0 {vc_test}
Rcontrol control vc 100
Cfilter vc vss {4p*cscale}
.ic v(vc)={vc_test}

* register outputs
Ven en_register 0 {vdd}
Ren en_register en 1k
Vband0 band0_register 0 {band0*vdd}
Rband0 band0_register band0 1k
Vband1 band1_register 0 {band1*vdd}
Rband1 band1_register band1 1k
Vband2 band2_register 0 {band2*vdd}
Rband2 band2_register band2 1k
Vband3 band3_register 0 {band3*vdd}
Rband3 band3_register band3 1k
Vpreset preset_register 0 0
Rpreset preset_register preset 1k
Vratio4 ratio_high 0 {vdd}
Vratio0 ratio_low 0 0
Rdiv0 ratio_low div_ctrl0 1k
Rdiv1 ratio_low div_ctrl1 1k
Rdiv2 ratio_low div_ctrl2 1k
Rdiv3 ratio_low div_ctrl3 1k
Rdiv4 ratio_high div_ctrl4 1k

* oscillator, buffer and divider
xbias en iref vbias_ring vmid vbias_buf vdd vss bias
xring vc band0 band1 band2 band3 en preset vbias_ring ring_p ring_n vdd vss ring_vco
xout ring_p en en clk_vco clk_out vdd vss output_buffer
xdivider clk_vco div_ctrl0 div_ctrl1 div_ctrl2 div_ctrl3 div_ctrl4 clk_div vdd vss divider
Cload clk_out vss {20f*cscale}

* bias loads
* Load the bias cell's outputs with the diodes that take them in the core, so that its mirrors
* sit at the drain voltages they have there.
Niref_load iref iref iref_foot vss nmos_rvt nfin=32 l=40n $ the pump's reference diode
Niref_switch iref_foot vdd vss vss nmos_lvt nfin=8 l=20n $ the pump's enable switch below it, closed
Nbuf_load vbias_buf vbias_buf vss vss nmos_rvt nfin=16 l=40n $ the dump buffer's input diode
Cw_iref_foot iref_foot vss {cwire*cscale}

* wire loads as in the analog core
Cw_iref iref vss {cwire*cscale}
Cw_vbias_ring vbias_ring vss {cwire*cscale}
Cw_vmid vmid vss {cwire*cscale}
Cw_vbias_buf vbias_buf vss {cwire*cscale}
Cw_ring_p ring_p vss {cwire*cscale}
Cw_ring_n ring_n vss {cwire*cscale}
Cw_clk_vco clk_vco vss {cwire*cscale}

.include start.spice
* Start the header filter at its operating point: from the supply it would take microseconds.
.include filter_ring.spice

.option method=trap
.csparam stop_time={stop_time}
.csparam max_step={max_step}
.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop_time 0 $&max_step uic
wrdata kvco.dat v(clk_vco)
.endc
.end
