* Sampling flop with trim delay

* input gates: select and merge, the load on ref_d and clk_div
* Pin the inner nets so that node sets and probes name them as xsampler.NET.
.subckt sampler_input ref_d clk_div zero zero_n clock1 clock_spare clock2 data1 data_zero data2 vdd vss
* Each input pin (ref_d, clk_div) sees two NAND2 inputs, 8 fins each (6 n, 2 p): 16 fins a pin.
* While zero is high the data path takes ref_d in place of clk_div. Both paths pass the same two
* gates: a NAND2 select and a NAND2 merge whose two inputs are split top and bottom, so that the
* data path's delay through ref_d under zero equals its delay through clk_div without it.

* zero select
Nzero_p zero_n zero vdd vdd pmos_rvt nfin=4 l=20n $ holds the data select high
Nzero_n zero_n zero vss vss nmos_rvt nfin=2 l=20n $ holds the data select high

* clock path select, always ref_d
Nclock1_pa clock1 ref_d vdd vdd pmos_rvt nfin=2 l=20n $ nand2 input
Nclock1_pb clock1 vdd vdd vdd pmos_rvt nfin=2 l=20n $ nand2 select, tied off
Nclock1_na clock1 ref_d clock1_s vss nmos_rvt nfin=6 l=20n $ nand2 input, top of the stack
Nclock1_nb clock1_s vdd vss vss nmos_rvt nfin=6 l=20n $ nand2 select, tied on
Nspare_pa clock_spare clk_div vdd vdd pmos_rvt nfin=2 l=20n $ matches the data path's idle select
Nspare_pb clock_spare vss vdd vdd pmos_rvt nfin=2 l=20n $ nand2 select, tied on
Nspare_na clock_spare clk_div spare_s vss nmos_rvt nfin=6 l=20n $ nand2 input, top of the stack
Nspare_nb spare_s vss vss vss nmos_rvt nfin=6 l=20n $ nand2 select, tied off

* clock path merge
Nclock2_pa clock2 clock1 vdd vdd pmos_rvt nfin=12 l=20n $ drives the wide bank stage
Nclock2_pb clock2 clock_spare vdd vdd pmos_rvt nfin=12 l=20n $ drives the wide bank stage
Nclock2_na1 clock2 clock1 clock2_s1 vss nmos_rvt nfin=6 l=20n $ first input on top
Nclock2_nb1 clock2_s1 clock_spare vss vss nmos_rvt nfin=6 l=20n $ second input below
Nclock2_nb2 clock2 clock_spare clock2_s2 vss nmos_rvt nfin=6 l=20n $ second input on top
Nclock2_na2 clock2_s2 clock1 vss vss nmos_rvt nfin=6 l=20n $ first input below

* data path select
Ndata1_pa data1 clk_div vdd vdd pmos_rvt nfin=2 l=20n $ nand2 input
Ndata1_pb data1 zero_n vdd vdd pmos_rvt nfin=2 l=20n $ nand2 select
Ndata1_na data1 clk_div data1_s vss nmos_rvt nfin=6 l=20n $ nand2 input, top of the stack
Ndata1_nb data1_s zero_n vss vss nmos_rvt nfin=6 l=20n $ nand2 select
Nzeroed_pa data_zero ref_d vdd vdd pmos_rvt nfin=2 l=20n $ nand2 input
Nzeroed_pb data_zero zero vdd vdd pmos_rvt nfin=2 l=20n $ nand2 select
Nzeroed_na data_zero ref_d zeroed_s vss nmos_rvt nfin=6 l=20n $ nand2 input, top of the stack
Nzeroed_nb zeroed_s zero vss vss nmos_rvt nfin=6 l=20n $ nand2 select

* data path merge
Ndata2_pa data2 data1 vdd vdd pmos_rvt nfin=12 l=20n $ matched to the clock path
Ndata2_pb data2 data_zero vdd vdd pmos_rvt nfin=12 l=20n $ matched to the clock path
Ndata2_na1 data2 data1 data2_s1 vss nmos_rvt nfin=6 l=20n $ first input on top
Ndata2_nb1 data2_s1 data_zero vss vss nmos_rvt nfin=6 l=20n $ second input below
Ndata2_nb2 data2 data_zero data2_s2 vss nmos_rvt nfin=6 l=20n $ second input on top
Ndata2_na2 data2_s2 data1 vss vss nmos_rvt nfin=6 l=20n $ first input below

* wire loads
Cw_zero_n zero_n vss {cwire*cscale}
Cw_clock1 clock1 vss {cwire*cscale}
Cw_clock_spare clock_spare vss {cwire*cscale}
Cw_clock2 clock2 vss {cwire*cscale}
Cw_data1 data1 vss {cwire*cscale}
Cw_data_zero data_zero vss {cwire*cscale}
Cw_data2 data2 vss {cwire*cscale}
.ends sampler_input

.subckt sampler ref_d clk_div zero trim0 trim1 trim2 trim3 trim4 early vdd vss

* input gates
Xinput ref_d clk_div zero zero_n clock1 clock_spare clock2 data1 data_zero data2 vdd vss sampler_input

* clock path, trimmed
Nclock3_p clock3 clock2 vdd vdd pmos_rvt nfin=12 l=20n $ precharge edge only, half the pull-down
Nclock3_n clock3 clock2 vss vss nmos_rvt nfin=24 l=20n $ sets the step with the bank, sigma Vth 6.5 mV
Nclock4_p clock clock3 vdd vdd pmos_rvt nfin=12 l=20n $ drives the tail and four precharge gates
Nclock4_n clock clock3 vss vss nmos_rvt nfin=12 l=20n $ drives the tail and four precharge gates
* Load the clock as the data input is loaded: a copy of the complement stage and the pair's gate.
* With 14 fins here against 32 on data the nominal offset ran from +1.55 to -2.83 ps over temperature.
Nclock5_p clock_n clock vdd vdd pmos_rvt nfin=12 l=20n $ copy of the data complement stage
Nclock5_n clock_n clock vss vss nmos_rvt nfin=12 l=20n $ copy of the data complement stage
Nclock_load vss clock_n vss vss nmos_rvt nfin=8 l=20n $ stands for the pair's gate on data_n

* data path, matched to the clock path at code 16
* Drive both pair inputs from sharp stages after the bank: with the bank node on one input the
* latch stayed undecided for over 100 ps near balance as the slow input crossed mid-evaluation.
Ndata3_p data3 data2 vdd vdd pmos_rvt nfin=12 l=20n $ matched to the clock path
Ndata3_n data3 data2 vss vss nmos_rvt nfin=24 l=20n $ matched to the clock path
* Delay the data input by the tail's turn-on: the clock decides once it passes the tail's threshold,
* early on its edge, while data and data_n must cross near mid-supply.
Ndata4_p data data3 vdd vdd pmos_rvt nfin=6 l=20n $ half the clock's, for the tail's turn-on
Ndata4_n data data3 vss vss nmos_rvt nfin=6 l=20n $ half the clock's, for the tail's turn-on
Ndata5_p data_n data vdd vdd pmos_rvt nfin=12 l=20n $ sharp complement, as fast as the true input
Ndata5_n data_n data vss vss nmos_rvt nfin=12 l=20n $ sharp complement, as fast as the true input
Ndata_load_n vss data vss vss nmos_rvt nfin=8 l=20n $ stands for the tail's gate on clock
Ndata_load_p vdd data vdd vdd pmos_rvt nfin=6 l=20n $ stands for the precharge gates on clock

* trim select drivers
* Size each driver at one fin a bank fin: the bank's channel charge flows through it on every
* clock edge. At four bank fins a driver fin the select node left its rail during the edge, the
* bank held clock3's tail, and the step ran from 0.61 to 1.35 ps a code at ff, 125 C, 0.665 V.
Nselect0_p select0 trim0 vdd vdd pmos_rvt nfin=6 l=20n $ one bank fin a driver fin
Nselect0_n select0 trim0 vss vss nmos_rvt nfin=6 l=20n $ one bank fin a driver fin
Nselect1_p select1 trim1 vdd vdd pmos_rvt nfin=12 l=20n $ one bank fin a driver fin
Nselect1_n select1 trim1 vss vss nmos_rvt nfin=12 l=20n $ one bank fin a driver fin
Nselect2_p select2 trim2 vdd vdd pmos_rvt nfin=24 l=20n $ one bank fin a driver fin
Nselect2_n select2 trim2 vss vss nmos_rvt nfin=24 l=20n $ one bank fin a driver fin
Nselect3_p select3 trim3 vdd vdd pmos_rvt nfin=48 l=20n $ one bank fin a driver fin
Nselect3_n select3 trim3 vss vss nmos_rvt nfin=48 l=20n $ one bank fin a driver fin
Nselect4_p select4 trim4 vdd vdd pmos_rvt nfin=96 l=20n $ one bank fin a driver fin
Nselect4_n select4 trim4 vss vss nmos_rvt nfin=96 l=20n $ one bank fin a driver fin

* trim banks on the clock path
* A low select inverts the bank's channel under the falling stage and adds its gate capacitance,
* a high select leaves overlap only.
Nbank0 select0 clock3 select0 vss nmos_rvt nfin=6 l=200n $ bit 0, one step
Nbank1 select1 clock3 select1 vss nmos_rvt nfin=12 l=200n $ bit 1, two steps
Nbank2 select2 clock3 select2 vss nmos_rvt nfin=24 l=200n $ bit 2, four steps
Nbank3 select3 clock3 select3 vss nmos_rvt nfin=48 l=200n $ bit 3, eight steps
Nbank4 select4 clock3 select4 vss nmos_rvt nfin=96 l=200n $ bit 4, sixteen steps

* fixed banks on the data path, code 16
Ndummy0 vdd data3 vdd vss nmos_rvt nfin=6 l=200n $ bit 0 off
Ndummy1 vdd data3 vdd vss nmos_rvt nfin=12 l=200n $ bit 1 off
Ndummy2 vdd data3 vdd vss nmos_rvt nfin=24 l=200n $ bit 2 off
Ndummy3 vdd data3 vdd vss nmos_rvt nfin=48 l=200n $ bit 3 off
* Lengthen bit 4 by 4 fins, about 2 ps against the 88 fins before: with the rail-held selects the
* nominal offset at code 16 read +1.9 to +2.5 ps over the corners and crossings with 88 fins.
Ndummy4 vss data3 vss vss nmos_rvt nfin=100 l=200n $ bit 4 on, and 4 fins

* sense amplifier
Ntail tail clock vss vss nmos_rvt nfin=8 l=20n $ fast turn-on, so the aperture is short
Ninput_p left data tail vss nmos_rvt nfin=8 l=20n $ 8 fins give sigma Vth 11 mV, under 0.2 ps on the data slope
Ninput_n right data_n tail vss nmos_rvt nfin=8 l=20n $ 8 fins give sigma Vth 11 mV, under 0.2 ps on the data slope
* Bridge the pair's drains: once the latch has decided, the losing side still finds a path to
* the tail when the data input turns its own pair device off, so the flop does not hang.
Nbridge left vdd right vss nmos_rvt nfin=1 l=20n $ weak, the pair still sets the decision
Nlatch_left_n out_n out_p left vss nmos_rvt nfin=4 l=20n $ regenerates after the pair, half its width
Nlatch_right_n out_p out_n right vss nmos_rvt nfin=4 l=20n $ regenerates after the pair, half its width
Nlatch_left_p out_n out_p vdd vdd pmos_rvt nfin=4 l=20n $ restores the high output
Nlatch_right_p out_p out_n vdd vdd pmos_rvt nfin=4 l=20n $ restores the high output
Nreset_out_n out_n clock vdd vdd pmos_rvt nfin=2 l=20n $ precharge within the low half cycle
Nreset_out_p out_p clock vdd vdd pmos_rvt nfin=2 l=20n $ precharge within the low half cycle
Nreset_left left clock vdd vdd pmos_rvt nfin=1 l=20n $ clears the pair's drain charge
Nreset_right right clock vdd vdd pmos_rvt nfin=1 l=20n $ clears the pair's drain charge

* set-reset latch, set when out_n falls
Nset_pa early out_n vdd vdd pmos_rvt nfin=2 l=20n $ nand2, equal load on both outputs
Nset_pb early late vdd vdd pmos_rvt nfin=2 l=20n $ nand2
Nset_na early out_n set_s vss nmos_rvt nfin=2 l=20n $ nand2 stack
Nset_nb set_s late vss vss nmos_rvt nfin=2 l=20n $ nand2 stack
Nclear_pa late out_p vdd vdd pmos_rvt nfin=2 l=20n $ nand2, equal load on both outputs
Nclear_pb late early vdd vdd pmos_rvt nfin=2 l=20n $ nand2
Nclear_na late out_p clear_s vss nmos_rvt nfin=2 l=20n $ nand2 stack
Nclear_nb clear_s early vss vss nmos_rvt nfin=2 l=20n $ nand2 stack

* wire loads
Cw_clock3 clock3 vss {cwire*cscale}
Cw_clock clock vss {cwire*cscale}
Cw_clock_n clock_n vss {cwire*cscale}
Cw_data3 data3 vss {cwire*cscale}
Cw_data_n data_n vss {cwire*cscale}
Cw_data data vss {cwire*cscale}
Cw_select0 select0 vss {cwire*cscale}
Cw_select1 select1 vss {cwire*cscale}
Cw_select2 select2 vss {cwire*cscale}
Cw_select3 select3 vss {cwire*cscale}
Cw_select4 select4 vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_left left vss {cwire*cscale}
Cw_right right vss {cwire*cscale}
Cw_out_n out_n vss {cwire*cscale}
Cw_out_p out_p vss {cwire*cscale}
Cw_late late vss {cwire*cscale}
Cw_set_s set_s vss {cwire*cscale}
Cw_clear_s clear_s vss {cwire*cscale}
.ends sampler
