* Bias cell
.subckt bias en iref vbias_ring vmid vbias_buf vdd vss

* enable
Nen_p enb en vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nen_n enb en vss vss nmos_rvt nfin=1 l=20n $ logic only
Nenbuf_p enbuf enb vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nenbuf_n enbuf enb vss vss nmos_rvt nfin=1 l=20n $ logic only

* beta multiplier
* Run it at 40 uA, four times its outputs: the long mirror devices that hold iref's spread under
* 5% load vbp with about 0.2 pF, and only a diode at four times the current settles them within
* 3.5 ns of en, as the pump's enable step needs. Use long devices, not stacks of 40 nm ones:
* ngspice found no operating point at -40 C with eight-high stacks.
Nmirror_a vbn vbp vdd vdd pmos_rvt nfin=96 l=320n $ 1:1 mirror, long for sigma 0.8 mV, Vsg 0.43 V at tt
Nmirror_b vbp vbp vdd vdd pmos_rvt nfin=96 l=320n $ diode of the mirror and of every copy, sigma 0.8 mV
Nref_a vbn vbn vss vss nmos_rvt nfin=512 l=80n $ unit diode, weak inversion at 40 uA, sigma 0.7 mV
Nref_b vbp vbn source vss nmos_rvt nfin=2048 l=40n $ K = 8, 53 mV on the resistor at 25 C, sigma 0.5 mV
Rdegen source vss {1.26k*rscale} $ sets 40 uA at 25 C, as the thermal voltage over R

* disable
Ndis_p vbp enbuf vdd vdd pmos_rvt nfin=1 l=20n $ holds the mirror off
Ndis_n vbn enb vss vss nmos_rvt nfin=1 l=20n $ holds the diode off

* start-up
* Sense the running core by its current, not by the level of vbn: a copy from vbp outruns a copy
* from vbn four to one once the core runs, at every corner and temperature, and neither conducts
* while it is off. A level sense on vbn stayed on at -40 C with the weak-inversion diode.
Nsense_p sense vbp vdd vdd pmos_rvt nfin=2 l=320n $ 0.8 uA copy of the mirror
Nsense_n sense vbn vss vss nmos_rvt nfin=4 l=80n $ 0.3 uA copy of the diode
Nsense_off sense enb vss vss nmos_rvt nfin=1 l=20n $ holds sense low while disabled
Nstart_pa start_mid enb vdd vdd pmos_rvt nfin=2 l=20n $ logic, start = en and not sense
Nstart_pb start sense start_mid vdd pmos_rvt nfin=2 l=20n $ logic, start = en and not sense
Nstart_na start enb vss vss nmos_rvt nfin=1 l=20n $ logic
Nstart_nb start sense vss vss nmos_rvt nfin=1 l=20n $ logic
Nstart vbp start vbn vss nmos_rvt nfin=4 l=20n $ pulls vbp down and vbn up within 0.5 ns

* outputs
Niref_a iref_1 vbp vdd vdd pmos_rvt nfin=29 l=320n $ 14.5:96 copy, 6.4 uA, stacked for sigma 1.05 mV
Niref_b iref vbp iref_1 vdd pmos_rvt nfin=29 l=320n $ 14.5:96 copy, 6.4 uA, stacked for sigma 1.05 mV
Nbuf vbias_buf vbp vdd vdd pmos_rvt nfin=24 l=320n $ 1:4 copy, 10 uA
Niref_off iref enb vss vss nmos_rvt nfin=1 l=20n $ grounds the load diode while disabled
Nbuf_off vbias_buf enb vss vss nmos_rvt nfin=1 l=20n $ grounds the load diode while disabled

* ring header reference
* Hold the resistor at the gate voltage of a device in weak inversion. The current, about 68 uA
* at tt, then falls about 0.2%/C, which cancels the ring's own rise with temperature at a fixed
* header current. Run it at four times the first cut's current, with the follower and diode four
* times wider: it alone charges the ring's 32 pF header filter by its Vsg within the bias wait.
Nring_bias ctat_gate vbp vdd vdd pmos_rvt nfin=24 l=320n $ 1:4 copy, 10 uA into the sense device
Nring_sense ctat_gate ctat vss vss nmos_slvt nfin=64 l=40n $ weak inversion, gate voltage near 0.16 V
Nring_follow vbias_ring ctat_gate ctat vss nmos_slvt nfin=64 l=40n $ holds the resistor at the sense gate voltage
Rring ctat vss {2.275k*rscale} $ balances the drift of ss at Vc = 0.25 V and ff at Vc = 0.45 V
Nring_diode vbias_ring vbias_ring vdd vdd pmos_slvt nfin=64 l=40n $ reference diode, the fixed header mirrors it 15.5:1
Nring_off vbias_ring enbuf vdd vdd pmos_rvt nfin=1 l=20n $ turns the header off while disabled
Nctat_off ctat_gate enb vss vss nmos_rvt nfin=1 l=20n $ holds the follower off while disabled

* pump reference falling part
* Add a current that falls with temperature, the gate voltage of a device in weak inversion over a
* resistor, to the beta multiplier's copy, which rises as the thermal voltage: 3.6 uA and 6.4 uA
* at 25 C give iref a rise of 1.25 times from -40 to 125 C, and both go as 1/R. The sense
* device's gate voltage moves about 12 mV from tt to ss or ff, 3% of iref.
Npump_bias pump_gate vbp vdd vdd pmos_rvt nfin=3 l=320n $ 1.3 uA into the sense device
Npump_sense pump_gate pump_ctat vss vss nmos_slvt nfin=32 l=160n $ weak inversion near 0.15 V, sigma 2.0 mV
Npump_follow pump_drain pump_gate pump_ctat vss nmos_slvt nfin=64 l=40n $ 14.5 uA, wide for headroom at -40 C
Rpump pump_ctat vss {9.83k*rscale} $ sets the falling share
Npump_diode pump_drain pump_drain vdd vdd pmos_rvt nfin=40 l=320n $ mirror diode at four times the share, settles fast
Npump_copy_a pump_copy_1 pump_drain vdd vdd pmos_rvt nfin=20 l=320n $ 1:4, stacked for sigma 1.3 mV
Npump_copy_b iref pump_drain pump_copy_1 vdd pmos_rvt nfin=20 l=320n $ 1:4, stacked for sigma 1.3 mV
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
Cw_sense sense vss {cwire*cscale}
Cw_start_mid start_mid vss {cwire*cscale}
Cw_start start vss {cwire*cscale}
Cw_iref_1 iref_1 vss {cwire*cscale}
Cw_top top vss {cwire*cscale}
Cw_bottom bottom vss {cwire*cscale}
Cw_ctat_gate ctat_gate vss {cwire*cscale}
Cw_ctat ctat vss {cwire*cscale}
Cw_pump_gate pump_gate vss {cwire*cscale}
Cw_pump_ctat pump_ctat vss {cwire*cscale}
Cw_pump_drain pump_drain vss {cwire*cscale}
Cw_pump_copy_1 pump_copy_1 vss {cwire*cscale}
.ends bias
