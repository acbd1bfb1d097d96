* Current-steering charge pump
.subckt charge_pump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 en iref vc dump vdd vss

* enable
Nen_p enb en vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nen_n enb en vss vss nmos_rvt nfin=1 l=20n $ logic only
Nenbuf_p enbuf enb vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nenbuf_n enbuf enb vss vss nmos_rvt nfin=1 l=20n $ logic only
Niref_off iref enb vss vss nmos_rvt nfin=1 l=20n $ grounds the reference while disabled
Npd_off pd enbuf vdd vdd pmos_rvt nfin=1 l=20n $ holds the sources off while disabled
Nngate_off ngate enb vss vss nmos_rvt nfin=1 l=20n $ holds the sinks off while disabled

* reference diode
* Cascode the reference and every DAC bit with a low-threshold device whose gate shares iref: each
* mirror device then sits at the same drain voltage, whatever the code does to pd.
Niref_cascode iref iref iref_top vss nmos_slvt nfin=32 l=40n $ sets the mirror's drain, as each bit's cascode does
Niref iref_top iref iref_foot vss nmos_rvt nfin=32 l=40n $ eight 1.25 uA units from the 10 uA reference

* code buffers
Nicp0_p icpb0 icp0 vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nicp0_n icpb0 icp0 vss vss nmos_rvt nfin=1 l=20n $ logic only
Nicpd0_p icpd0 icpb0 vdd vdd pmos_rvt nfin=1 l=20n $ drives its switch gate
Nicpd0_n icpd0 icpb0 vss vss nmos_rvt nfin=1 l=20n $ drives its switch gate
Nicp1_p icpb1 icp1 vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nicp1_n icpb1 icp1 vss vss nmos_rvt nfin=1 l=20n $ logic only
Nicpd1_p icpd1 icpb1 vdd vdd pmos_rvt nfin=1 l=20n $ drives its switch gate
Nicpd1_n icpd1 icpb1 vss vss nmos_rvt nfin=1 l=20n $ drives its switch gate
Nicp2_p icpb2 icp2 vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nicp2_n icpb2 icp2 vss vss nmos_rvt nfin=1 l=20n $ logic only
Nicpd2_p icpd2 icpb2 vdd vdd pmos_rvt nfin=1 l=20n $ drives its switch gate
Nicpd2_n icpd2 icpb2 vss vss nmos_rvt nfin=1 l=20n $ drives its switch gate
Nicp3_p icpb3 icp3 vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nicp3_n icpb3 icp3 vss vss nmos_rvt nfin=1 l=20n $ logic only
Nicpd3_p icpd3 icpb3 vdd vdd pmos_rvt nfin=2 l=20n $ one fin for four switch fins
Nicpd3_n icpd3 icpb3 vss vss nmos_rvt nfin=2 l=20n $ one fin for four switch fins
Nicp4_p icpb4 icp4 vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nicp4_n icpb4 icp4 vss vss nmos_rvt nfin=1 l=20n $ logic only
Nicpd4_p icpd4 icpb4 vdd vdd pmos_rvt nfin=4 l=20n $ one fin for four switch fins
Nicpd4_n icpd4 icpb4 vss vss nmos_rvt nfin=4 l=20n $ one fin for four switch fins
Nicp5_p icpb5 icp5 vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nicp5_n icpb5 icp5 vss vss nmos_rvt nfin=1 l=20n $ logic only
Nicpd5_p icpd5 icpb5 vdd vdd pmos_rvt nfin=8 l=20n $ one fin for four switch fins
Nicpd5_n icpd5 icpb5 vss vss nmos_rvt nfin=8 l=20n $ one fin for four switch fins

* current DAC into the source diode
* Switch each bit below its mirror device, with the full supply on its gate.
* A PMOS switch at pd had only pd to turn it on and starved the DAC at high codes.
Nref_sw iref_foot enbuf vss vss nmos_lvt nfin=8 l=20n $ one fin a unit, as the bit switches
Ndac0_cascode pd iref dac_top0 vss nmos_slvt nfin=4 l=40n $ same density as the reference's cascode
Ndac0 dac_top0 iref dac0 vss nmos_rvt nfin=4 l=40n $ one unit
Ndac0_sw dac0 icpd0 vss vss nmos_lvt nfin=1 l=20n $ one fin a unit, same drop as the reference
Ndac1_cascode pd iref dac_top1 vss nmos_slvt nfin=8 l=40n $ same density as the reference's cascode
Ndac1 dac_top1 iref dac1 vss nmos_rvt nfin=8 l=40n $ two units
Ndac1_sw dac1 icpd1 vss vss nmos_lvt nfin=2 l=20n $ one fin a unit, same drop as the reference
Ndac2_cascode pd iref dac_top2 vss nmos_slvt nfin=16 l=40n $ same density as the reference's cascode
Ndac2 dac_top2 iref dac2 vss nmos_rvt nfin=16 l=40n $ four units
Ndac2_sw dac2 icpd2 vss vss nmos_lvt nfin=4 l=20n $ one fin a unit, same drop as the reference
Ndac3_cascode pd iref dac_top3 vss nmos_slvt nfin=32 l=40n $ same density as the reference's cascode
Ndac3 dac_top3 iref dac3 vss nmos_rvt nfin=32 l=40n $ eight units
Ndac3_sw dac3 icpd3 vss vss nmos_lvt nfin=8 l=20n $ one fin a unit, same drop as the reference
Ndac4_cascode pd iref dac_top4 vss nmos_slvt nfin=64 l=40n $ same density as the reference's cascode
Ndac4 dac_top4 iref dac4 vss nmos_rvt nfin=64 l=40n $ sixteen units
Ndac4_sw dac4 icpd4 vss vss nmos_lvt nfin=16 l=20n $ one fin a unit, same drop as the reference
Ndac5_cascode pd iref dac_top5 vss nmos_slvt nfin=128 l=40n $ same density as the reference's cascode
Ndac5 dac_top5 iref dac5 vss nmos_rvt nfin=128 l=40n $ thirty-two units
Ndac5_sw dac5 icpd5 vss vss nmos_lvt nfin=32 l=20n $ one fin a unit, same drop as the reference
Npd_a pd_1 pd vdd vdd pmos_rvt nfin=128 l=40n $ diode pair, copy of the source pair
Npd_b pd pd pd_1 vdd pmos_slvt nfin=128 l=40n $ diode pair, copy of the source pair

* source and sink legs
* Build each source as a self-cascode pair, a wide rvt device at the supply and a low-threshold one
* below it on the same gate: at 0.665 V, 125 C and Vc = 0.45 V it keeps its current with 0.15 V across it, where a
* four-high rvt stack of the same area fell 12% short. Stack the sinks four high: an equal area in
* one 40 nm device puts four times the drain capacitance on y, which slows its settling.
Nsource_a source_1 pd vdd vdd pmos_rvt nfin=128 l=40n $ sets the current, low overdrive for headroom
Nsource_b x pd source_1 vdd pmos_slvt nfin=128 l=40n $ cascode by its lower threshold, holds source_1 steady
Nsource_vc vc dnb x vdd pmos_lvt nfin=8 l=20n $ steers to vc while dn is high
Nsource_dump dump dn x vdd pmos_lvt nfin=8 l=20n $ steers to dump otherwise
Nsink_vc vc up y vss nmos_lvt nfin=8 l=20n $ steers from vc while up is high
Nsink_dump dump upb y vss nmos_lvt nfin=8 l=20n $ steers from dump otherwise
Nsink_a sink_1 ngate vss vss nmos_rvt nfin=64 l=40n $ four in series, sigma Vth 1.4 mV, small drain
Nsink_b sink_2 ngate sink_1 vss nmos_rvt nfin=64 l=40n $ four in series, sigma Vth 1.4 mV, small drain
Nsink_c sink_3 ngate sink_2 vss nmos_rvt nfin=64 l=40n $ four in series, sigma Vth 1.4 mV, small drain
Nsink_d y ngate sink_3 vss nmos_rvt nfin=64 l=40n $ four in series, sigma Vth 1.4 mV, small drain

* replica leg
Nrep_source_a rep_source_1 pd vdd vdd pmos_rvt nfin=128 l=40n $ copy of the source pair
Nrep_source_b rep_x pd rep_source_1 vdd pmos_slvt nfin=128 l=40n $ copy of the source pair
Nrep_source_sw mid vss rep_x vdd pmos_lvt nfin=8 l=20n $ copy of the closed source switch
Nrep_sink_sw mid vdd rep_y vss nmos_lvt nfin=8 l=20n $ copy of the closed sink switch
Nrep_sink_a rep_sink_1 ngate vss vss nmos_rvt nfin=64 l=40n $ four in series, sigma Vth 1.4 mV, small drain
Nrep_sink_b rep_sink_2 ngate rep_sink_1 vss nmos_rvt nfin=64 l=40n $ four in series, sigma Vth 1.4 mV, small drain
Nrep_sink_c rep_sink_3 ngate rep_sink_2 vss nmos_rvt nfin=64 l=40n $ four in series, sigma Vth 1.4 mV, small drain
Nrep_sink_d rep_y ngate rep_sink_3 vss nmos_rvt nfin=64 l=40n $ four in series, sigma Vth 1.4 mV, small drain

* ngate pre-bias
* Feed a diode-connected copy of the sink from a copy of the source, so that
* ngate follows an enable or a code within about 3 ns and the amplifier only trims it.
Nprebias_source_a prebias_source_1 pd vdd vdd pmos_rvt nfin=128 l=40n $ full copy, charges ngate fast
Nprebias_source_b ngate pd prebias_source_1 vdd pmos_slvt nfin=128 l=40n $ full copy, charges ngate fast
Nprebias_sink_a prebias_sink_1 ngate vss vss nmos_rvt nfin=64 l=40n $ same density as the sink
Nprebias_sink_b prebias_sink_2 ngate prebias_sink_1 vss nmos_rvt nfin=64 l=40n $ same density as the sink
Nprebias_sink_c prebias_sink_3 ngate prebias_sink_2 vss nmos_rvt nfin=64 l=40n $ same density as the sink
Nprebias_sink_d ngate ngate prebias_sink_3 vss nmos_rvt nfin=64 l=40n $ same density as the sink

* error amplifier
Namp_ref amp_bias iref vss vss nmos_rvt nfin=16 l=40n $ 5 uA from the reference, sets the loop's speed
Namp_diode amp_bias amp_bias vdd vdd pmos_rvt nfin=16 l=40n $ tail mirror diode
Namp_tail tail amp_bias vdd vdd pmos_rvt nfin=16 l=40n $ 5 uA tail, settles the sink within 4 ns of en
Namp_mid amp_load mid tail vdd pmos_slvt nfin=32 l=40n $ PMOS input, tail fits above 0.45 V
Namp_vc ngate vc tail vdd pmos_slvt nfin=32 l=40n $ PMOS input, tail fits above 0.45 V
Namp_load amp_load amp_load vss vss nmos_rvt nfin=8 l=40n $ mirror load near the sink's Vgs
Namp_out ngate amp_load vss vss nmos_rvt nfin=8 l=40n $ mirror load near the sink's Vgs
Cmid mid vss {25f*cscale} $ dominant pole of the replica loop
* Hold mid at vc while disabled: the replica source's leak otherwise lifts it near the supply,
* and the loop then takes 6 ns to pull it back after en.
Nmid_hold mid enb vc vss nmos_rvt nfin=2 l=20n $ off in use, where mid sits at vc and it carries no current

* wire loads
Cw_icpb0 icpb0 vss {cwire*cscale}
Cw_icpd0 icpd0 vss {cwire*cscale}
Cw_icpb1 icpb1 vss {cwire*cscale}
Cw_icpd1 icpd1 vss {cwire*cscale}
Cw_icpb2 icpb2 vss {cwire*cscale}
Cw_icpd2 icpd2 vss {cwire*cscale}
Cw_icpb3 icpb3 vss {cwire*cscale}
Cw_icpd3 icpd3 vss {cwire*cscale}
Cw_icpb4 icpb4 vss {cwire*cscale}
Cw_icpd4 icpd4 vss {cwire*cscale}
Cw_icpb5 icpb5 vss {cwire*cscale}
Cw_icpd5 icpd5 vss {cwire*cscale}
Cw_enb enb vss {cwire*cscale}
Cw_enbuf enbuf vss {cwire*cscale}
Cw_iref_top iref_top vss {cwire*cscale}
Cw_iref_foot iref_foot vss {cwire*cscale}
Cw_pd pd vss {cwire*cscale}
Cw_ngate ngate vss {cwire*cscale}
Cw_dac0 dac0 vss {cwire*cscale}
Cw_dac1 dac1 vss {cwire*cscale}
Cw_dac2 dac2 vss {cwire*cscale}
Cw_dac3 dac3 vss {cwire*cscale}
Cw_dac4 dac4 vss {cwire*cscale}
Cw_dac5 dac5 vss {cwire*cscale}
Cw_dac_top0 dac_top0 vss {cwire*cscale}
Cw_dac_top1 dac_top1 vss {cwire*cscale}
Cw_dac_top2 dac_top2 vss {cwire*cscale}
Cw_dac_top3 dac_top3 vss {cwire*cscale}
Cw_dac_top4 dac_top4 vss {cwire*cscale}
Cw_dac_top5 dac_top5 vss {cwire*cscale}
Cw_pd_1 pd_1 vss {cwire*cscale}
Cw_source_1 source_1 vss {cwire*cscale}
Cw_x x vss {cwire*cscale}
Cw_y y vss {cwire*cscale}
Cw_sink_1 sink_1 vss {cwire*cscale}
Cw_sink_2 sink_2 vss {cwire*cscale}
Cw_sink_3 sink_3 vss {cwire*cscale}
Cw_rep_source_1 rep_source_1 vss {cwire*cscale}
Cw_rep_x rep_x vss {cwire*cscale}
Cw_mid mid vss {cwire*cscale}
Cw_rep_y rep_y vss {cwire*cscale}
Cw_rep_sink_1 rep_sink_1 vss {cwire*cscale}
Cw_rep_sink_2 rep_sink_2 vss {cwire*cscale}
Cw_rep_sink_3 rep_sink_3 vss {cwire*cscale}
Cw_amp_bias amp_bias vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_amp_load amp_load vss {cwire*cscale}
Cw_prebias_source_1 prebias_source_1 vss {cwire*cscale}
Cw_prebias_sink_1 prebias_sink_1 vss {cwire*cscale}
Cw_prebias_sink_2 prebias_sink_2 vss {cwire*cscale}
Cw_prebias_sink_3 prebias_sink_3 vss {cwire*cscale}
.ends charge_pump
