Ring header filter through the bias wait
.include header.spice
.include cells.spice
.include params.spice

* supplies
* Ramp the supply from zero and start with uic: with en low the stopped ring's operating point
* fails at ff. The filter capacitor then starts at the supply, as after any long stop.
Vdd vdd 0 pwl(0 0 100p {vdd})

* register outputs
* Hold the sequencer's OFF state, with en low and preset high, and raise en. preset stays high
* through the whole bias wait, so the bypass is closed.
Ven en_register 0 pwl(0 0 {en_time} 0 {en_time+20p} {vdd})
Ren en_register en 1k
Vpreset preset_register 0 pwl(0 0 100p {vdd})
Rpreset preset_register preset 1k
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 0

* control voltage at vmid
Vcontrol vc_source 0 {vc}
Rcontrol vc_source vc {100*rscale}
Ccontrol vc 0 {4p*cscale}

* bias, loaded by the receiving blocks' NMOS diodes
Xbias en iref vbias_ring vmid vbias_buf vdd 0 bias
Niref_load iref iref 0 0 nmos_rvt nfin=4 l=40n $ pump input diode
Nbuf_load vbias_buf vbias_buf 0 0 nmos_rvt nfin=4 l=40n $ dump buffer input diode

* ring, held
* Hold ring_p low, so that the run can take nanosecond steps. Running, the ring moved the filter
* by under 0.03 mV over the first 300 ns at tt, at a hundred and seventy times the cost.
Xring vc band0 band1 band2 band3 en preset vbias_ring ring_p ring_n vdd 0 ring_vco
Vhold ring_p 0 0

* wire loads
Cw_en en 0 {cwire*cscale}
Cw_preset preset 0 {cwire*cscale}
Cw_vbias_ring vbias_ring 0 {cwire*cscale}
Cw_vmid vmid 0 {cwire*cscale}
Cw_vc vc 0 {cwire*cscale}

* Tighten chgtol: at ff and at ss cold the bias cell's start stopped on a step too small with the
* default, at any maximum step from 0.1 to 2 ns.
.option method=trap chgtol=1e-16
.csparam stop_time={stop}
.csparam step_limit={max_step}
.control
set wr_singlescale
set wr_vecnames
tran 0.1n $&stop_time 0 $&step_limit uic
wrdata bias_wait.txt v(en) v(xring.fixed_gate) v(vbias_ring) v(vmid)
.endc
.end
