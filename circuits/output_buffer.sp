* Output buffer
.subckt output_buffer ring_p en clk_gate clk_vco clk_out vdd vss

* self-biased input
* Couple the ring's reduced swing onto an inverter held at its own threshold, so that the duty cycle
* stays near 50% whatever the ring's rail voltage.
Ccouple ring_p input {20f*cscale}
Rfeedback input first {20k*rscale}
Ninput_p first input vdd vdd pmos_rvt nfin=4 l=20n $ under 1% of the ring node load
Ninput_n first input vss vss nmos_rvt nfin=3 l=20n $ threshold near VDD/2
Nrestore_p second first vdd vdd pmos_rvt nfin=4 l=20n $ full swing restore
Nrestore_n second first vss vss nmos_rvt nfin=3 l=20n $ full swing restore

* divider branch
Ndivider1_p divider_drive second vdd vdd pmos_rvt nfin=4 l=20n $ fanout stage
Ndivider1_n divider_drive second vss vss nmos_rvt nfin=3 l=20n $ fanout stage
Ndivider2_p clk_vco divider_drive vdd vdd pmos_rvt nfin=6 l=20n $ drives 3 fF
Ndivider2_n clk_vco divider_drive vss vss nmos_rvt nfin=4 l=20n $ drives 3 fF

* clock root branch
Nroot1_p root_drive second vdd vdd pmos_rvt nfin=6 l=20n $ fanout stage
Nroot1_n root_drive second vss vss nmos_rvt nfin=4 l=20n $ fanout stage
Nroot2_p clk_out root_drive vdd vdd pmos_rvt nfin=24 l=20n $ drives 20 fF, fanout about 4
Nroot2_n clk_out root_drive vss vss nmos_rvt nfin=16 l=20n $ drives 20 fF, fanout about 4

* wire loads
Cw_input input vss {cwire*cscale}
Cw_first first vss {cwire*cscale}
Cw_second second vss {cwire*cscale}
Cw_divider_drive divider_drive vss {cwire*cscale}
Cw_root_drive root_drive vss {cwire*cscale}
.ends output_buffer
