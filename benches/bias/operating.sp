Bias cell with its loads, at its operating point and over temperature
.include header.spice
.include cells.spice
.include params.spice
.option rshunt=1e9 chgtol=1e-18
.csparam sweep={sweep}

* The 1 GOhm shunts let the operating point converge, as in the pump's decks.

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* enable, from a register output through 1 kOhm, its driver's output resistance
Ven en_register 0 {vdd}
Ren en_register en {1k*rscale}

* bias cell
Xbias en iref vbias_ring vmid vbias_buf vdd vss bias

* pump reference diode and its enabled foot switch, as in the pump
Viref_meter iref iref_load 0
Niref_load iref_load iref_load iref_foot vss nmos_rvt nfin=32 l=40n $ the pump's 32-fin diode
Nfoot_load iref_foot vdd vss vss nmos_lvt nfin=8 l=20n $ the pump's reference switch, closed
Namp_load amp_bias iref_load vss vss nmos_rvt nfin=8 l=40n $ the pump amplifier's tail reference
Namp_diode amp_bias amp_bias vdd vdd pmos_rvt nfin=8 l=40n $ its diode

* dump buffer bias diode
Vbuf_meter vbias_buf vbias_buf_load 0
Nbuf_load vbias_buf_load vbias_buf_load vss vss nmos_rvt nfin=16 l=40n $ the buffer's 16-fin diode

* ring header gate behind its filter, loop closed (bypass open)
Rfilter vbias_ring fixed_gate {200k*rscale}
Cfilter fixed_gate vdd {32p*cscale}
Nfixed_load rail fixed_gate vdd vdd pmos_slvt nfin=990 l=40n $ the fixed header
Rrail rail vss {300*rscale} $ stands for the ring's stages, rail near 0.33 V

* midpoint into the filter's preset switches, open
Nmid_load vc_load vss vmid vss nmos_slvt nfin=64 l=20n $ the preset switch to C1, off
Cvc_load vc_load vss {1p*cscale}

* wire loads
Cw_en en vss {cwire*cscale}
Cw_iref iref vss {cwire*cscale}
Cw_iref_load iref_load vss {cwire*cscale}
Cw_iref_foot iref_foot vss {cwire*cscale}
Cw_amp_bias amp_bias vss {cwire*cscale}
Cw_vbias_buf vbias_buf vss {cwire*cscale}
Cw_vbias_buf_load vbias_buf_load vss {cwire*cscale}
Cw_vbias_ring vbias_ring vss {cwire*cscale}
Cw_fixed_gate fixed_gate vss {cwire*cscale}
Cw_rail rail vss {cwire*cscale}
Cw_vmid vmid vss {cwire*cscale}

.control
op
let iref_ua = i(Viref_meter) * 1e6
let buf_ua = i(Vbuf_meter) * 1e6
let ring_v = v(vbias_ring)
let mid_v = v(vmid)
let supply_v = v(vdd)
print iref_ua buf_ua ring_v mid_v supply_v
* temperature sweep of the nominal cell only
* Sweep down from 125 C: from -40 C the first point of some cells found no operating point.
if sweep > 0
  dc temp 125 -40 -5
  let temps = "temp-sweep"
  let currents = i(Viref_meter)
  let points = length(currents)
  print points
  let k = 0
  while k < points
    let temp_{$&k} = temps[k]
    let iref_{$&k} = currents[k] * 1e6
    print temp_{$&k} iref_{$&k}
    let k = k + 1
  end
end
.endc
.end
