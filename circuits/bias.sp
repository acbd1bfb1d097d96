* Bias cell
.subckt bias en iref vbias_ring vmid vbias_buf vdd vss

* enable
Nen_p enb en vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nen_n enb en vss vss nmos_rvt nfin=1 l=20n $ logic only
Nenbuf_p enbuf enb vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nenbuf_n enbuf enb vss vss nmos_rvt nfin=1 l=20n $ logic only

* beta multiplier
Nmirror_a vbn vbp vdd vdd pmos_rvt nfin=8 l=40n $ 1:1 mirror, long for output resistance
Nmirror_b vbp vbp vdd vdd pmos_rvt nfin=8 l=40n $ diode of the mirror
Nref_a vbn vbn vss vss nmos_rvt nfin=4 l=40n $ unit diode, weak inversion at 10 uA
Nref_b vbp vbn source vss nmos_rvt nfin=16 l=40n $ K = 4, sets 10 uA with the resistor
Rdegen source vss {5.9k*rscale}

* disable
Ndis_p vbp enbuf vdd vdd pmos_rvt nfin=1 l=20n $ holds the mirror off
Ndis_n vbn enb vss vss nmos_rvt nfin=1 l=20n $ holds the diode off

* start-up
Nsense_pa sense_mid vbn vdd vdd pmos_rvt nfin=1 l=40n $ weak, so the trip sits low
Nsense_pb start enb sense_mid vdd pmos_rvt nfin=1 l=40n $ weak, so the trip sits low
Nsense_na start vbn vss vss nmos_rvt nfin=2 l=20n $ strong, so the trip sits low
Nsense_nb start enb vss vss nmos_rvt nfin=1 l=20n $ off while disabled
Nstart vbp start vbn vss nmos_rvt nfin=1 l=20n $ injects into the diode until it conducts

* outputs
Niref iref vbp vdd vdd pmos_rvt nfin=7 l=40n $ 7:8 copy, the falling part makes up the rest
Nbuf vbias_buf vbp vdd vdd pmos_rvt nfin=8 l=40n $ 1:1 copy, 10 uA
Niref_off iref enb vss vss nmos_rvt nfin=1 l=20n $ grounds the load diode while disabled
Nbuf_off vbias_buf enb vss vss nmos_rvt nfin=1 l=20n $ grounds the load diode while disabled

* ring header reference
* Hold the resistor at the gate voltage of a device in weak inversion. The current, about 68 uA
* at tt, then falls about 0.2%/C, which cancels the ring's own rise with temperature at a fixed
* header current. Run it at four times the first cut's current, with the follower and diode four
* times wider: it alone charges the ring's 32 pF header filter by its Vsg within the bias wait.
Nring_bias ctat_gate vbp vdd vdd pmos_rvt nfin=8 l=40n $ 1:1 copy, 10 uA into the sense device
Nring_sense ctat_gate ctat vss vss nmos_slvt nfin=64 l=40n $ weak inversion, gate voltage near 0.16 V
Nring_follow vbias_ring ctat_gate ctat vss nmos_slvt nfin=64 l=40n $ holds the resistor at the sense gate voltage
Rring ctat vss {2.275k*rscale} $ balances the drift of ss at Vc = 0.25 V and ff at Vc = 0.45 V
Nring_diode vbias_ring vbias_ring vdd vdd pmos_slvt nfin=64 l=40n $ reference diode, the fixed header mirrors it 15.5:1
Nring_off vbias_ring enbuf vdd vdd pmos_rvt nfin=1 l=20n $ turns the header off while disabled
Nctat_off ctat_gate enb vss vss nmos_rvt nfin=1 l=20n $ holds the follower off while disabled

* pump reference falling part
* Trim the reference at each corner's own temperature with a small current that falls with
* temperature. Cancelling the whole rise would leave the resistor spread, about 20%, at the
* slow and fast corners instead.
Npump_bias pump_gate vbp vdd vdd pmos_rvt nfin=1 l=40n $ 1:8 copy, ring density into the sense device
Npump_sense pump_gate pump_ctat vss vss nmos_slvt nfin=8 l=40n $ ring density, same gate voltage
Npump_follow pump_drain pump_gate pump_ctat vss nmos_slvt nfin=2 l=40n $ ring density at 2.4 uA
Rpump pump_ctat vss {65k*rscale} $ sets the falling share, 2.4 uA at 25 C
Npump_diode pump_drain pump_drain vdd vdd pmos_rvt nfin=4 l=40n $ mirror diode
Npump_copy iref pump_drain vdd vdd pmos_rvt nfin=1 l=40n $ 1:4, about 0.6 uA at 25 C
Npump_off pump_gate enb vss vss nmos_rvt nfin=1 l=20n $ holds the follower off while disabled

* midpoint divider
Nmid_p top enb vdd vdd pmos_rvt nfin=33 l=20n $ switch, wider to match the NMOS resistance
* Take 240 Ohm of each leg from its switch, for 1 kOhm Thevenin.
Rtop top vmid {1.76k*rscale}
Rbottom vmid bottom {1.76k*rscale}
Nmid_n bottom enbuf vss vss nmos_rvt nfin=24 l=20n $ switch, about 240 Ohm

* wire loads
Cw_enb enb vss {cwire*cscale}
Cw_enbuf enbuf vss {cwire*cscale}
Cw_vbp vbp vss {cwire*cscale}
Cw_vbn vbn vss {cwire*cscale}
Cw_source source vss {cwire*cscale}
Cw_sense_mid sense_mid vss {cwire*cscale}
Cw_start start vss {cwire*cscale}
Cw_top top vss {cwire*cscale}
Cw_bottom bottom vss {cwire*cscale}
Cw_ctat_gate ctat_gate vss {cwire*cscale}
Cw_ctat ctat vss {cwire*cscale}
Cw_pump_gate pump_gate vss {cwire*cscale}
Cw_pump_ctat pump_ctat vss {cwire*cscale}
Cw_pump_drain pump_drain vss {cwire*cscale}
.ends bias
