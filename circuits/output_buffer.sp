* Output buffer
.subckt output_buffer ring_p en clk_gate clk_vco clk_out vdd vss

* enable
Nenb_p enb en vdd vdd pmos_rvt nfin=2 l=20n $ drives the 12-fin header
Nenb_n enb en vss vss nmos_rvt nfin=2 l=20n $ drives the 12-fin header
Nenbuf_p enbuf enb vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nenbuf_n enbuf enb vss vss nmos_rvt nfin=1 l=20n $ logic only

* self-biased input
* Couple the ring's reduced swing onto an inverter held at its own threshold, so that the duty cycle
* stays near 50% whatever the ring's rail voltage. While disabled the header opens and the pull-down
* holds first and, through the resistor, the input at ground, so no current flows and clk_vco
* stays high, where the divider's flops drive their outputs.
Ccouple ring_p input {20f*cscale}
Rfeedback input first {20k*rscale}
Nhead head enb vdd vdd pmos_rvt nfin=12 l=20n $ three times the pull-up, costs a quarter of its drive
Ninput_p first input head vdd pmos_rvt nfin=4 l=20n $ under 1% of the ring node load
Ninput_n first input vss vss nmos_rvt nfin=3 l=20n $ threshold near VDD/2
Nhold_n first enb vss vss nmos_rvt nfin=1 l=20n $ holds first low while disabled, little load
Nrestore_p second first vdd vdd pmos_rvt nfin=6 l=20n $ full swing restore, drives both branches and the gate
Nrestore_n second first vss vss nmos_rvt nfin=4 l=20n $ full swing restore, drives both branches and the gate

* divider branch
Ndivider1_p divider_drive second vdd vdd pmos_rvt nfin=4 l=20n $ fanout stage
Ndivider1_n divider_drive second vss vss nmos_rvt nfin=3 l=20n $ fanout stage
Ndivider2_p clk_vco divider_drive vdd vdd pmos_rvt nfin=6 l=20n $ drives 3 fF
Ndivider2_n clk_vco divider_drive vss vss nmos_rvt nfin=4 l=20n $ drives 3 fF

* gate input
Ngate_p gateb clk_gate vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Ngate_n gateb clk_gate vss vss nmos_rvt nfin=1 l=20n $ logic only

* gate flop clock
Nclockb_p clockb second vdd vdd pmos_rvt nfin=2 l=20n $ drives four one-fin gates
Nclockb_n clockb second vss vss nmos_rvt nfin=2 l=20n $ drives four one-fin gates

* Sample the gate on the falling clock edge, so that its output moves only while the clock is
* low and a late decision has half a period to settle before the clock rises again.
* master, open while the clock is high
Nmaster_pd master_up gateb vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nmaster_pc master clockb master_up vdd pmos_rvt nfin=1 l=20n $ clocked, next to master against charge sharing
Nmaster_nc master second master_down vss nmos_rvt nfin=1 l=20n $ clocked, next to master against charge sharing
Nmaster_nd master_down gateb vss vss nmos_rvt nfin=1 l=20n $ logic only
Nmasterb_p masterb master vdd vdd pmos_rvt nfin=1 l=20n $ keeper loop
Nmasterb_n masterb master vss vss nmos_rvt nfin=1 l=20n $ keeper loop
Nmkeep_pd mkeep_up masterb vdd vdd pmos_rvt nfin=1 l=20n $ keeper, clocked so that it never fights
Nmkeep_pc master second mkeep_up vdd pmos_rvt nfin=1 l=20n $ keeper, clocked so that it never fights
Nmkeep_nc master clockb mkeep_down vss nmos_rvt nfin=1 l=20n $ keeper, clocked so that it never fights
Nmkeep_nd mkeep_down masterb vss vss nmos_rvt nfin=1 l=20n $ keeper, clocked so that it never fights

* slave, open while the clock is low
Nslave_pd slave_up master vdd vdd pmos_rvt nfin=1 l=20n $ logic only
Nslave_pc slave second slave_up vdd pmos_rvt nfin=1 l=20n $ clocked, next to slave against charge sharing
Nslave_nc slave clockb slave_down vss nmos_rvt nfin=1 l=20n $ clocked, next to slave against charge sharing
Nslave_nd slave_down master vss vss nmos_rvt nfin=1 l=20n $ logic only
Nreset slave enbuf vdd vdd pmos_rvt nfin=2 l=20n $ closes the gate while disabled, outdrives the keeper
Nopen_p open slave vdd vdd pmos_rvt nfin=2 l=20n $ drives the 10-fin gate input
Nopen_n open slave vss vss nmos_rvt nfin=2 l=20n $ drives the 10-fin gate input
Nskeep_pd skeep_up open vdd vdd pmos_rvt nfin=1 l=20n $ keeper, clocked so that it never fights
Nskeep_pc slave clockb skeep_up vdd pmos_rvt nfin=1 l=20n $ keeper, clocked so that it never fights
Nskeep_nc slave second skeep_down vss nmos_rvt nfin=1 l=20n $ keeper, clocked so that it never fights
Nskeep_nd skeep_down open vss vss nmos_rvt nfin=1 l=20n $ keeper, clocked so that it never fights

* clock root branch, gated
Nroot1_pc root_drive second vdd vdd pmos_rvt nfin=6 l=20n $ fanout stage
Nroot1_po root_drive open vdd vdd pmos_rvt nfin=2 l=20n $ holds root_drive high while closed
Nroot1_nc root_drive second root_stack vss nmos_rvt nfin=7 l=20n $ stacked pair, clock next to the output
Nroot1_no root_stack open vss vss nmos_rvt nfin=7 l=20n $ stacked pair, static input
Nroot2_p clk_out root_drive vdd vdd pmos_rvt nfin=24 l=20n $ drives 20 fF, fanout about 4
Nroot2_n clk_out root_drive vss vss nmos_rvt nfin=16 l=20n $ drives 20 fF, fanout about 4

* wire loads
Cw_enb enb vss {cwire*cscale}
Cw_enbuf enbuf vss {cwire*cscale}
Cw_input input vss {cwire*cscale}
Cw_first first vss {cwire*cscale}
Cw_head head vss {cwire*cscale}
Cw_second second vss {cwire*cscale}
Cw_divider_drive divider_drive vss {cwire*cscale}
Cw_gateb gateb vss {cwire*cscale}
Cw_clockb clockb vss {cwire*cscale}
Cw_master master vss {cwire*cscale}
Cw_master_up master_up vss {cwire*cscale}
Cw_master_down master_down vss {cwire*cscale}
Cw_masterb masterb vss {cwire*cscale}
Cw_mkeep_up mkeep_up vss {cwire*cscale}
Cw_mkeep_down mkeep_down vss {cwire*cscale}
Cw_slave slave vss {cwire*cscale}
Cw_slave_up slave_up vss {cwire*cscale}
Cw_slave_down slave_down vss {cwire*cscale}
Cw_open open vss {cwire*cscale}
Cw_skeep_up skeep_up vss {cwire*cscale}
Cw_skeep_down skeep_down vss {cwire*cscale}
Cw_root_drive root_drive vss {cwire*cscale}
Cw_root_stack root_stack vss {cwire*cscale}
.ends output_buffer
