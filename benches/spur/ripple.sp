Reference ripple on Vc at lock
.include header.spice
.include cells.spice
.include parents.spice
.include params.spice
.option method=trap chgtol=1e-18 rshunt=1e9 reltol={reltol}

* Keep chgtol and the 1 GOhm shunts of the charge deck, whose offset this deck
* runs at: without the shunts the net current into vc moved by about 3 nA at
* ss, 0.6 ps of pump current.

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* register outputs
* Static levels drive the pins directly, as in the charge deck.
Ven en 0 {vdd}
Vpreset preset 0 0
Vicp0 icp0 0 {icp0*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp3 icp3 0 {icp3*vdd}
Vicp4 icp4 0 {icp4*vdd}
Vicp5 icp5 0 {icp5*vdd}
Vband0 band0 0 {band0*vdd}
Vband1 band1 0 {band1*vdd}
Vband2 band2 0 {band2*vdd}
Vband3 band3 0 {band3*vdd}
Vring_en ring_en 0 0

* reference, through a kit inverter standing for the last DTC stage
Vref ref_source 0 PULSE({vdd} 0 {tfirst-10p} 20p 20p {period/2-20p} {period})
Nref_p ref_d ref_source vdd vdd pmos_rvt nfin=4 l=20n
Nref_n ref_d ref_source vss vss nmos_rvt nfin=4 l=20n

* feedback, through a kit inverter standing for the divider retiming stage
* Every clk_div edge comes the static offset after its ref_d edge.
Vdiv div_source 0 PULSE({vdd} 0 {tfirst+skew-10p} 20p 20p {period/2-20p} {period})
Ndiv_p clk_div div_source vdd vdd pmos_rvt nfin=4 l=20n
Ndiv_n clk_div div_source vss vss nmos_rvt nfin=4 l=20n

* detector, pump, buffer, filter, bias
xbias en iref vbias_ring vmid vbias_buf vdd vss bias
xpfd ref_d clk_div up upb dn dnb vdd vss pfd
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 en iref vc dump vdd vss charge_pump
xbuffer vc dump vbias_buf vdd vss cp_buffer
xfilter vc preset vmid vdd vss loop_filter

* oscillator, stopped
* Stop the ring: running at 4.2 GHz it took 1.6 CPU minutes against 0.6 at ss,
* and the ripple moved by 0.1%. Vc sees only its follower's gate either way.
xring vc band0 band1 band2 band3 ring_en preset vbias_ring ring_p ring_n vdd vss ring_vco

* wire loads as in the analog core
Cw_iref iref vss {cwire*cscale}
Cw_vbias_ring vbias_ring vss {cwire*cscale}
Cw_vmid vmid vss {cwire*cscale}
Cw_vbias_buf vbias_buf vss {cwire*cscale}
Cw_up up vss {cwire*cscale}
Cw_upb upb vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_dnb dnb vss {cwire*cscale}
Cw_vc vc vss {cwire*cscale}
Cw_dump dump vss {cwire*cscale}
Cw_ring_p ring_p vss {cwire*cscale}
Cw_ring_n ring_n vss {cwire*cscale}
Cw_ref_d ref_d vss {cwire*cscale}
Cw_clk_div clk_div vss {cwire*cscale}

* lock point
.ic v(vc)={vc_lock} v(xfilter.zero)={vc_lock}

.csparam vc_lock={vc_lock}
.tran 1p {tstop} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
* Write Vc less the lock point, so that its six printed digits resolve the ripple.
let vc_ripple = v(vc) - vc_lock
wrdata ripple.dat vc_ripple v(ref_d) v(clk_div)
let ripple_points = length(time)
print ripple_points
.endc
.end
