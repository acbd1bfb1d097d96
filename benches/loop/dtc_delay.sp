DTC delay at one code
.include header.spice
.include blocks.spice
.include parents.spice
.include params.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference: 250 MHz, 20 ps edges, 200 ohm source
Vref ref_source 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Rref ref_source ref_clk 200

* code from the register
Vcode0 code0_register 0 {code0*vdd}
Rcode0 code0_register dtc_code0 1k
Vcode1 code1_register 0 {code1*vdd}
Rcode1 code1_register dtc_code1 1k
Vcode2 code2_register 0 {code2*vdd}
Rcode2 code2_register dtc_code2 1k
Vcode3 code3_register 0 {code3*vdd}
Rcode3 code3_register dtc_code3 1k
Vcode4 code4_register 0 {code4*vdd}
Rcode4 code4_register dtc_code4 1k
Vcode5 code5_register 0 {code5*vdd}
Rcode5 code5_register dtc_code5 1k
Vcode6 code6_register 0 {code6*vdd}
Rcode6 code6_register dtc_code6 1k
Vcode7 code7_register 0 {code7*vdd}
Rcode7 code7_register dtc_code7 1k

* logic clock inputs
* Load each clock net that the logic takes with its wire and a kit inverter, which stands
* for the logic's clock input.
.include kit.spice
Cw_ref_clk ref_clk vss {cwire*cscale}
Cw_ref_d ref_d vss {cwire*cscale}
xref_clk_load ref_clk vdd vss ref_clk_inverted INVx1_ASAP7_75t_R
Cw_ref_clk_inverted ref_clk_inverted vss {cwire*cscale}
xref_d_load ref_d vdd vss ref_d_inverted INVx1_ASAP7_75t_R
Cw_ref_d_inverted ref_d_inverted vss {cwire*cscale}

* delay line into the detector
xdtc ref_clk dtc_code0 dtc_code1 dtc_code2 dtc_code3 dtc_code4 dtc_code5 dtc_code6 dtc_code7
+ ref_d vdd vss dtc
Vlow low 0 0
xpfd ref_d low up upb dn dnb vdd vss pfd

* sampler on the same nets, auto-zero low and trim at code 16 from the register
Vtrim_high trim_high 0 {vdd}
Rtrim0 low trim0 1k
Rtrim1 low trim1 1k
Rtrim2 low trim2 1k
Rtrim3 low trim3 1k
Rtrim4 trim_high trim4 1k
xsampler ref_d low low trim0 trim1 trim2 trim3 trim4 early vdd vss sampler
Cw_early early vss {cwire*cscale}
xearly_load early vdd vss early_inverted INVx1_ASAP7_75t_R
Cw_early_inverted early_inverted vss {cwire*cscale}

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p 6n 0 1p uic
wrdata dtc_delay.dat v(ref_clk) v(ref_d)
.endc
.end
