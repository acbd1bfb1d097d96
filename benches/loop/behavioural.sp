* Behavioural stand-ins for the loop
* Each subcircuit has the ports of the block it stands for. They close the loop before the
* transistor blocks exist and are swapped out one at a time; they never enter the IP.

* detector
.subckt pfd ref_d clk_div up upb dn dnb vdd vss
aref [ref_d clk_div] [ref_digital div_digital] bridge_in
ahigh high pullup
alow low pulldown
aup high ref_digital low reset up_digital upb_digital flop
adn high div_digital low reset dn_digital dnb_digital flop
aand [up_digital dn_digital] reset_early gate_and
adelay reset_early reset buffer_reset
aout [up_digital upb_digital dn_digital dnb_digital] [up upb dn dnb] bridge_out
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
.model pullup d_pullup
.model pulldown d_pulldown
.model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p
.model gate_and d_and rise_delay=10p fall_delay=10p
.model buffer_reset d_buffer rise_delay=30p fall_delay=10p
.ends pfd

* pump into the filter
.subckt charge_pump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 en iref vc dump vdd vss
Bpump vc vss I = 1.25u*(v(icp0)+2*v(icp1)+4*v(icp2)+8*v(icp3)+16*v(icp4)+32*v(icp5))/vdd*(v(up)-v(dn))/vdd
Riref iref vss 10k
Rdump dump vss 1meg
.ends charge_pump

.subckt cp_buffer vc dump vbias_buf vdd vss
Rbias vbias_buf vss 10k
.ends cp_buffer

* second-order filter
.subckt loop_filter vc preset vmid vdd vss
R1 vc zero {2.7k*rscale}
C1 zero vss {60p*cscale}
C2 vc vss {4p*cscale}
.ends loop_filter

* oscillator and its buffer
* The phase node counts VCO cycles; the gain falls with Vc like the ring's.
.subckt ring_vco vc band0 band1 band2 band3 en preset vbias_ring ring_p ring_n vdd vss
.param f_centre=4.05g gain=7g v_centre=0.35
Bphase vss phase I = time > 0 ? 1p*(f_centre + gain*(v_centre - v(vc))) : 0
Cphase phase vss 1p
Rphase phase vss 1e12
Bout ring_p vss V = 0.5*vdd*(1 + tanh(3*sin(6.283185307*v(phase))))
Bbar ring_n vss V = vdd - v(ring_p)
Rvbias vbias_ring vss 10k
.ends ring_vco

.subckt output_buffer ring_p en clk_gate clk_vco clk_out vdd vss
Rvco ring_p clk_vco 200
Cout clk_out vss 20f
Rout ring_p clk_out 200
.ends output_buffer

* delay line
* A ramp started by the reference's rise is compared with a threshold set by the code.
.subckt dtc ref_clk dtc_code0 dtc_code1 dtc_code2 dtc_code3 dtc_code4 dtc_code5 dtc_code6 dtc_code7 ref_d vdd vss
.param step=2p intrinsic=100p slope=1g
Bgate high vss V = 0.5*(1 + tanh((v(ref_clk) - 0.5*vdd)/10m))
Bramp vss ramp I = 1m*v(high) - v(ramp)*(1 - v(high))
Cramp ramp vss 1p
Rramp ramp vss 1e9
Bcode code vss V = (v(dtc_code0)+2*v(dtc_code1)+4*v(dtc_code2)+8*v(dtc_code3)+16*v(dtc_code4)+32*v(dtc_code5)+64*v(dtc_code6)+128*v(dtc_code7))/vdd
Bout ref_d vss V = 0.5*vdd*(1 + tanh((v(ramp) - slope*(intrinsic + step*v(code)))/2m))
.ends dtc

.subckt bias en iref vbias_ring vmid vbias_buf vdd vss
Rtop vdd vmid 2k
Rbottom vmid vss 2k
.ends bias

* counter divider
* The counter runs in Verilator, because one ngspice run holds only one Icarus simulation, and
* it is clocked through a bridge, so its edges carry up to one time step of jitter. It serves
* only until the transistor divider is swapped in.
.subckt divider clk_vco div_ctrl0 div_ctrl1 div_ctrl2 div_ctrl3 div_ctrl4 clk_div vdd vss
ain [clk_vco div_ctrl4 div_ctrl3 div_ctrl2 div_ctrl1 div_ctrl0] [clock d4 d3 d2 d1 d0] divider_in
acount [clock d4 d3 d2 d1 d0] [divided] counter
aout [divided] [clk_div] divider_out
.model divider_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model counter d_cosim simulation="./divider_model.so" delay=20p
.model divider_out dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
.ends divider
