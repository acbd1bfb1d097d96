Pump current from rail to rail
.include header.spice
.include cells.spice
.include parents.spice
.include params.spice
.option method=trap chgtol=1e-18 rshunt=1e9

* The 1 GOhm shunts let the operating point converge, as in the pump's current deck.

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* register outputs
* The register block is not in this deck, so its outputs are driven through 1 kOhm, the output
* resistance of a small register driver.
Ven en_register 0 {vdd}
Ren en_register en {1k*rscale}
Vicp0 icp0_register 0 {icp0*vdd}
Ricp0 icp0_register icp0 {1k*rscale}
Vicp1 icp1_register 0 {icp1*vdd}
Ricp1 icp1_register icp1 {1k*rscale}
Vicp2 icp2_register 0 {icp2*vdd}
Ricp2 icp2_register icp2 {1k*rscale}
Vicp3 icp3_register 0 {icp3*vdd}
Ricp3 icp3_register icp3 {1k*rscale}
Vicp4 icp4_register 0 {icp4*vdd}
Ricp4 icp4_register icp4 {1k*rscale}
Vicp5 icp5_register 0 {icp5*vdd}
Ricp5 icp5_register icp5 {1k*rscale}

* detector outputs, held by inverters
* One pump sinks from vc and sources into dump, the other sinks from dump and
* sources into vc, so that the dump carries no net current.
Vhigh level_high 0 {vdd}
Vlow level_low 0 0
Non_p drive_on level_low vdd vdd pmos_rvt nfin=4 l=20n $ holds two switch gates at a rail, as a detector output
Non_n drive_on level_low vss vss nmos_rvt nfin=4 l=20n $ holds two switch gates at a rail, as a detector output
Noff_p drive_off level_high vdd vdd pmos_rvt nfin=4 l=20n $ holds two switch gates at a rail, as a detector output
Noff_n drive_off level_high vss vss nmos_rvt nfin=4 l=20n $ holds two switch gates at a rail, as a detector output

* sink pump and source pump, each with its own bias cell
xbias_sink en iref_bias vbias_ring_sink vmid_sink vbias_buf vdd vss bias
xpump_sink drive_on drive_off drive_off drive_on icp0 icp1 icp2 icp3 icp4 icp5 en iref_sink
+ vc_sink dump vdd vss charge_pump
xbias_source en iref_source vbias_ring_source vmid_source vbias_spare vdd vss bias
xpump_source drive_off drive_on drive_on drive_off icp0 icp1 icp2 icp3 icp4 icp5 en
+ iref_source vc_source dump vdd vss charge_pump
xbuffer vc dump vbias_buf vdd vss cp_buffer
Nspare_load vbias_spare vbias_spare vss vss nmos_rvt nfin=16 l=40n $ stands for a second buffer's bias diode

* current meters between each pump and Vc, and on the sink pump's reference
Vsink_meter vc_sink vc 0
Vsource_meter vc_source vc 0
Viref_meter iref_bias iref_sink 0

* Vc held by the bench from rail to rail
* Hold Vc at the source rather than through the filter's preset switch: at the rails one pump
* carries its whole current, which would move Vc across the switch.
Vhold vc 0 0

* wire loads as in the analog core
Cw_iref_sink iref_sink vss {cwire*cscale}
Cw_iref_bias iref_bias vss {cwire*cscale}
Cw_iref_source iref_source vss {cwire*cscale}
Cw_vbias_buf vbias_buf vss {cwire*cscale}
Cw_vbias_spare vbias_spare vss {cwire*cscale}
Cw_vmid_sink vmid_sink vss {cwire*cscale}
Cw_vmid_source vmid_source vss {cwire*cscale}
Cw_drive_on drive_on vss {cwire*cscale}
Cw_drive_off drive_off vss {cwire*cscale}
Cw_vc_sink vc_sink vss {cwire*cscale}
Cw_vc_source vc_source vss {cwire*cscale}
Cw_vc vc vss {cwire*cscale}
Cw_dump dump vss {cwire*cscale}

* Sweep Vc from rail to rail in equal steps, the stop half a step past the
* supply so that rounding neither drops nor adds the last point. Each point starts from the last
* one's solution, which spares the gmin stepping.
.dc Vhold 0 {vdd + 0.5 * vc_step} {vc_step}

.control
run
let sink_current = -i(Vsink_meter)
let source_current = i(Vsource_meter)
let vc_level = v(vc)
let points = length(sink_current)
print points
let k = 0
while k < points
  let sink_current_{$&k} = sink_current[k]
  let source_current_{$&k} = source_current[k]
  let vc_level_{$&k} = vc_level[k]
  print sink_current_{$&k} source_current_{$&k} vc_level_{$&k}
  let k = k + 1
end
.endc
.end
