Closed loop at the reference point
.include header.spice
.include blocks.spice
.include parents.spice
.include params.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference: 250 MHz, 20 ps edges, 200 ohm source
* The bench writes the source as a PWL whose edges after a chosen cycle move by the phase step.
.include reference.spice
Rref ref_source ref_clk 200

* register outputs
* The register block is not in this deck, so its outputs are driven through 1 kOhm, the output
* resistance of a small register driver.
Vhigh register_high 0 {vdd}
Vlow register_low 0 0
Ren register_high en 1k
Rpreset register_low preset 1k
Rclk_gate register_high clk_gate 1k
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
Vband0 band0_register 0 {band0*vdd}
Rband0 band0_register band0 1k
Vband1 band1_register 0 {band1*vdd}
Rband1 band1_register band1 1k
Vband2 band2_register 0 {band2*vdd}
Rband2 band2_register band2 1k
Vband3 band3_register 0 {band3*vdd}
Rband3 band3_register band3 1k

* sampler trim and auto-zero
* The offset monitor's register holds trim at code 16 and the auto-zero low in this deck.
Rtrim0 register_low trim0 1k
Rtrim1 register_low trim1 1k
Rtrim2 register_low trim2 1k
Rtrim3 register_low trim3 1k
Rtrim4 register_high trim4 1k
Rsampler_zero register_low sampler_zero 1k

* modulator
* clk_div and ref_d only clock the logic here, so the bridge's time-step jitter is harmless.
Vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release+20p} {vdd})
Rreset reset_source reset_n 1k
alogic_in [clk_div ref_d reset_n] [clk_div_logic ref_d_logic reset_n_logic] logic_in
alogic [clk_div_logic ref_d_logic reset_n_logic]
+ [div4 div3 div2 div1 div0 code7 code6 code5 code4 code3 code2 code1 code0] modulator
alogic_high [div4] [div4_out] logic_out_high
alogic_low [div3 div2 div1 div0 code7 code6 code5 code4 code3 code2 code1 code0]
+ [div3_out div2_out div1_out div0_out code7_out code6_out code5_out code4_out
+ code3_out code2_out code1_out code0_out] logic_out_low
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
* Give each co-simulation its own irreversible value: two with the same value crash ngspice.
.model modulator d_cosim simulation="ivlng" sim_args=["modulator"] delay=50p irreversible=2
* Give each output its reset level before the logic first runs, so that the operating point
* does not change when the logic's outputs settle.
.model logic_out_high dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=20p t_fall=20p
.model logic_out_low dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p
Rdiv0 div0_out div_ctrl0 1k
Rdiv1 div1_out div_ctrl1 1k
Rdiv2 div2_out div_ctrl2 1k
Rdiv3 div3_out div_ctrl3 1k
Rdiv4 div4_out div_ctrl4 1k
Rcode0 code0_out dtc_code0 1k
Rcode1 code1_out dtc_code1 1k
Rcode2 code2_out dtc_code2 1k
Rcode3 code3_out dtc_code3 1k
Rcode4 code4_out dtc_code4 1k
Rcode5 code5_out dtc_code5 1k
Rcode6 code6_out dtc_code6 1k
Rcode7 code7_out dtc_code7 1k

* analog core
xdut ref_clk dtc_code0 dtc_code1 dtc_code2 dtc_code3 dtc_code4 dtc_code5 dtc_code6 dtc_code7
+ div_ctrl0 div_ctrl1 div_ctrl2 div_ctrl3 div_ctrl4
+ icp0 icp1 icp2 icp3 icp4 icp5 band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 sampler_zero
+ en preset clk_gate ref_d clk_div early clk_out vdd vss duffel_clock_analog

* logic clock inputs
* Load each clock net that the logic takes with its wire and a kit inverter, which stands
* for the logic's clock input; the modulator's bridges take no current.
.include kit.spice
Cw_ref_clk ref_clk vss {cwire*cscale}
Cw_ref_d ref_d vss {cwire*cscale}
Cw_clk_div clk_div vss {cwire*cscale}
xref_clk_load ref_clk vdd vss ref_clk_inverted INVx1_ASAP7_75t_R
Cw_ref_clk_inverted ref_clk_inverted vss {cwire*cscale}
xref_d_load ref_d vdd vss ref_d_inverted INVx1_ASAP7_75t_R
Cw_ref_d_inverted ref_d_inverted vss {cwire*cscale}
xclk_div_load clk_div vdd vss clk_div_inverted INVx1_ASAP7_75t_R
Cw_clk_div_inverted clk_div_inverted vss {cwire*cscale}

* logic data input
* Load early with its wire and the same kit inverter: its 3 and 3 fins are the gate load of the
* D pin of the kit's flop that captures it.
Cw_early early vss {cwire*cscale}
xearly_load early vdd vss early_inverted INVx1_ASAP7_75t_R
Cw_early_inverted early_inverted vss {cwire*cscale}

* tile clock root
Cload clk_out vss {20f*cscale}

* settled core
* Start every node of the core from the settling run, so that the operating point converges.
.include state.spice

* Solve with KLU: its solution matched the default sparse solver's to the printed digits over
* 2 ns of the ff deck, and device evaluation, not the solve, sets most of the cost.
.option method=trap klu
.csparam stop_time={stop_time}
.csparam max_step={max_step}
.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop_time 0 $&max_step
wrdata loop.dat v(ref_d) v(clk_div) v(xdut.vc) v(xdut.clk_vco) v(dtc_code0) v(dtc_code1) v(dtc_code2) v(dtc_code3) v(dtc_code4) v(dtc_code5) v(dtc_code6) v(dtc_code7)
.endc
.end
