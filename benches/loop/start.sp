Settling of the analog core
.include header.spice
.include blocks.spice
.include parents.spice
.include params.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference
* Hold the source high and start ref_clk low, so that the detector sees one reference edge at
* the start and is reset by the first clk_div edge.
Vref ref_source 0 {vdd}
.ic v(ref_clk)=0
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

* logic at its reset values
Vdiv0 div0_register 0 {div0*vdd}
Rdiv0 div0_register div_ctrl0 1k
Vdiv1 div1_register 0 {div1*vdd}
Rdiv1 div1_register div_ctrl1 1k
Vdiv2 div2_register 0 {div2*vdd}
Rdiv2 div2_register div_ctrl2 1k
Vdiv3 div3_register 0 {div3*vdd}
Rdiv3 div3_register div_ctrl3 1k
Vdiv4 div4_register 0 {div4*vdd}
Rdiv4 div4_register div_ctrl4 1k
Rcode0 register_low dtc_code0 1k
Rcode1 register_low dtc_code1 1k
Rcode2 register_low dtc_code2 1k
Rcode3 register_low dtc_code3 1k
Rcode4 register_low dtc_code4 1k
Rcode5 register_low dtc_code5 1k
Rcode6 register_low dtc_code6 1k
Rcode7 register_low dtc_code7 1k

* analog core
xdut ref_clk dtc_code0 dtc_code1 dtc_code2 dtc_code3 dtc_code4 dtc_code5 dtc_code6 dtc_code7
+ div_ctrl0 div_ctrl1 div_ctrl2 div_ctrl3 div_ctrl4
+ icp0 icp1 icp2 icp3 icp4 icp5 band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 sampler_zero
+ en preset clk_gate ref_d clk_div early clk_out vdd vss duffel_clock_analog

* logic clock inputs
* Load each clock net that the logic takes with its wire and a kit inverter, which stands
* for the logic's clock input.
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

.include preset.spice
* Start the header filter at its operating point: from the supply it would take microseconds.
.include filter_core.spice

* settling run
* Newton finds no operating point of the whole core, so the core settles in a transient from
* the preset nodes and the bench takes every node's value at one instant of it.
.option method=trap
.csparam settle_time={settle_time}
.control
set wr_singlescale
set wr_vecnames
tran 2p $&settle_time 0 2p uic
wrdata start.dat all
.endc
.end
