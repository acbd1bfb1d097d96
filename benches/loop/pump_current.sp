Pump current at the lock point
.include header.spice
.include blocks.spice
.include parents.spice
.include params.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* static detector outputs
Vup up_source 0 {up_level*vdd}
Rup up_source up 1k
Vupb upb_source 0 {(1-up_level)*vdd}
Rupb upb_source upb 1k
Vdn dn_source 0 {dn_level*vdd}
Rdn dn_source dn 1k
Vdnb dnb_source 0 {(1-dn_level)*vdd}
Rdnb dnb_source dnb 1k

* register outputs
Ven en_register 0 {vdd}
Ren en_register en 1k
Vicp0 icp0_register 0 {icp0*vdd}
Ricp0 icp0_register icp0 1k
Vicp1 icp1_register 0 {icp1*vdd}
Ricp1 icp1_register icp1 1k
Vicp2 icp2_register 0 {icp2*vdd}
Ricp2 icp2_register icp2 1k
Vicp3 icp3_register 0 {icp3*vdd}
Ricp3 icp3_register icp3 1k
Vicp4 icp4_register 0 {icp4*vdd}
Ricp4 icp4_register icp4 1k
Vicp5 icp5_register 0 {icp5*vdd}
Ricp5 icp5_register icp5 1k

* pump with its bias and buffer; Vc held by a meter source
xbias en iref vbias_ring vmid vbias_buf vdd vss bias
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 en iref vc dump vdd vss charge_pump
xbuffer vc dump vbias_buf vdd vss cp_buffer
Vhold vc 0 {vc_test}

.control
op
* every node, which the loop's preset takes
print all
print i(Vhold)
let pump_current = i(Vhold)
print pump_current
.endc
.end
