* Pump, buffer and filter noise at the lock point
.include header.spice
.include cells.spice
.include parents.spice
.include params.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* register outputs, the lock point's pump code
Ven en 0 {vdd}
Vicp0 icp0 0 {vdd*icp_bit0}
Vicp1 icp1 0 {vdd*icp_bit1}
Vicp2 icp2 0 {vdd*icp_bit2}
Vicp3 icp3 0 {vdd*icp_bit3}
Vicp4 icp4 0 {vdd*icp_bit4}
Vicp5 icp5 0 {vdd*icp_bit5}
Vpreset preset 0 0

* detector outputs, each through a kit inverter standing for the detector's driver
* The control block sets the steering state: into vc, as during the reset pulse, or to dump.
Vup up_source 0 0
Nup_p up up_source vdd vdd pmos_rvt nfin=12 l=20n
Nup_n up up_source vss vss nmos_rvt nfin=6 l=20n
Vupb upb_source 0 0
Nupb_p upb upb_source vdd vdd pmos_rvt nfin=12 l=20n
Nupb_n upb upb_source vss vss nmos_rvt nfin=6 l=20n
Vdn dn_source 0 0
Ndn_p dn dn_source vdd vdd pmos_rvt nfin=6 l=20n
Ndn_n dn dn_source vss vss nmos_rvt nfin=12 l=20n
Vdnb dnb_source 0 0
Ndnb_p dnb dnb_source vdd vdd pmos_rvt nfin=6 l=20n
Ndnb_n dnb dnb_source vss vss nmos_rvt nfin=12 l=20n

* bias, pump, buffer and filter
xbias en iref vbias_ring vmid vbias_buf vdd vss bias
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 en iref vc dump vdd vss charge_pump
xbuffer vc dump vbias_buf vdd vss cp_buffer
xfilter vc preset vmid vdd vss loop_filter

* Vc held at the lock point at DC alone
* Hold Vc through 1 MH: its impedance, 63 GOhm at 10 kHz, leaves the filter's alone, while
* a resistor large enough for that lets the pump's static mismatch move the operating point.
* The source's ac 1 is only the noise analysis's input reference.
Vhold hold 0 dc {vc_lock} ac 1
Lhold hold vc 1e6

* wire loads as in the analog core
Cw_iref iref vss {cwire*cscale}
Cw_vmid vmid vss {cwire*cscale}
Cw_vbias_buf vbias_buf vss {cwire*cscale}
Cw_vbias_ring vbias_ring vss {cwire*cscale}
Cw_up up vss {cwire*cscale}
Cw_upb upb vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_dnb dnb vss {cwire*cscale}
Cw_vc vc vss {cwire*cscale}
Cw_dump dump vss {cwire*cscale}

* Keep the default sparse solver: KLU breaks the noise analysis.
.csparam supply={vdd}
.csparam low_hz={low}
.csparam high_hz={high}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* steered into vc: up and dn high
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = 0
alter vdnb dc = $&supply
noise v(vc) vhold dec 10 $&low_hz $&high_hz 1
setplot noise1
wrdata pump_vc.txt all
destroy all

* steered to dump: up and dn low
alter vup dc = $&supply
alter vupb dc = 0
alter vdn dc = $&supply
alter vdnb dc = 0
noise v(vc) vhold dec 10 $&low_hz $&high_hz 1
setplot noise1
wrdata pump_dump.txt all
.endc
.end
