* duffel-clock analog core
.subckt duffel_clock_analog ref_clk
+ dtc_code0 dtc_code1 dtc_code2 dtc_code3 dtc_code4 dtc_code5 dtc_code6 dtc_code7
+ div_ctrl0 div_ctrl1 div_ctrl2 div_ctrl3 div_ctrl4
+ icp0 icp1 icp2 icp3 icp4 icp5 band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 sampler_zero
+ en preset clk_gate ref_d clk_div early clk_out vdd vss

* bias
xbias en iref vbias_ring vmid vbias_buf vdd vss bias

* reference path
xdtc ref_clk dtc_code0 dtc_code1 dtc_code2 dtc_code3 dtc_code4 dtc_code5 dtc_code6 dtc_code7
+ ref_d vdd vss dtc

* detector and pump
xpfd ref_d clk_div up upb dn dnb vdd vss pfd
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 en iref vc dump vdd vss charge_pump
xbuffer vc dump vbias_buf vdd vss cp_buffer
xfilter vc preset vmid vdd vss loop_filter

* offset monitor
* Tap ref_d and clk_div at the detector's inputs, so that the sampler sees the skew that the
* detector sees.
xsampler ref_d clk_div sampler_zero trim0 trim1 trim2 trim3 trim4 early vdd vss sampler

* oscillator
xring vc band0 band1 band2 band3 en preset vbias_ring ring_p ring_n vdd vss ring_vco
xout ring_p en clk_gate clk_vco clk_out vdd vss output_buffer

* feedback divider
xdivider clk_vco div_ctrl0 div_ctrl1 div_ctrl2 div_ctrl3 div_ctrl4 clk_div vdd vss divider

* wire loads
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
Cw_clk_vco clk_vco vss {cwire*cscale}
.ends duffel_clock_analog
