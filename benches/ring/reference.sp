Ring header reference at its operating point
.include header.spice
.include cells.spice
.include params.spice

* supplies
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* bias, loaded by the receiving blocks' NMOS diodes
Xbias en iref vbias_ring vmid vbias_buf vdd 0 bias
Niref_load iref iref 0 0 nmos_rvt nfin=4 l=40n $ pump input diode
Nbuf_load vbias_buf vbias_buf 0 0 nmos_rvt nfin=4 l=40n $ dump buffer input diode
Cw_vbias_ring vbias_ring 0 {cwire*cscale}

.control
op
let filter_v = v(vbias_ring)
let supply_v = v(vdd)
print filter_v supply_v
.endc
.end
