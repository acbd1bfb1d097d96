* Ring oscillator
.subckt ring_vco vc band0 band1 band2 band3 en preset vbias_ring ring_p ring_n vdd vss

* enable
Nen_p enb en vdd vdd pmos_rvt nfin=1 l=20n $ logic
Nen_n enb en vss vss nmos_rvt nfin=1 l=20n $ logic

* footer gate
* Hold the stage 1 footer's gate at vdd as stiffly as the replicas' gates. Its channel swings with
* the stage and drags a weakly driven gate above and below the supply every cycle, which skews the
* stage and stresses the gate. Keep the off devices on their own enable, away from that swing.
Nfooter_drive1_p footer_drive1 enb vdd vdd pmos_rvt nfin=6 l=20n $ taper, fanout near 6
Nfooter_drive1_n footer_drive1 enb vss vss nmos_rvt nfin=6 l=20n $ taper, fanout near 6
Nfooter_drive2_p footer_drive2 footer_drive1 vdd vdd pmos_rvt nfin=24 l=20n $ taper, turns the gate's pull-down on at stop
Nfooter_drive2_n footer_drive2 footer_drive1 vss vss nmos_rvt nfin=48 l=20n $ taper, turns the gate's pull-up on at start
Nfooter_gate_p footer_gate footer_drive2 vdd vdd pmos_rvt nfin=512 l=20n $ holds the gate within 25 mV of vdd while running
Nfooter_gate_n footer_gate footer_drive2 vss vss nmos_rvt nfin=16 l=20n $ turns the footer off within 0.25 ns; the off devices stop the ring first

* off devices' enable
* Take it from the taper's last stage, so that the off devices release and stop the ring as the
* footer turns on and off.
Nenbuf_p enbuf footer_drive2 vdd vdd pmos_rvt nfin=2 l=20n $ drives the off devices, 14 fins
Nenbuf_n enbuf footer_drive2 vss vss nmos_rvt nfin=2 l=20n $ drives the off devices, 14 fins

* shift Vc down
* Vc sees only this gate. The follower lowers Vc by about 0.17 V, so that the transconductor below
* keeps 0.4 to 0.5 V from gate to source over the whole window instead of sitting near threshold.
Nshift vdd vc shift vss nmos_slvt nfin=128 l=40n $ four times the current at the same density, a quarter of the noise power
Rshift shift shift_off {5k*rscale}
Nshift_off shift_off enbuf vss vss nmos_rvt nfin=8 l=20n $ opens the follower while stopped, scaled with it
Nshift_up shift enbuf vdd vdd pmos_rvt nfin=1 l=20n $ turns the transconductor off while stopped

* convert Vc to current
* Degenerate the transconductor, so that its gain stays within a few percent over the window.
* Mirror the branch into the header 2.6:1 at eight times the first cut's current. Its noise reaches
* the ring near the loop bandwidth, and no filter can take it out without a pole in the loop.
Rtune vdd degen {156*rscale}
Ntransconductor tune_n shift degen vdd pmos_rvt nfin=128 l=40n $ falls to a third over the window
Ntune_n tune_n tune_n vss vss nmos_slvt nfin=128 l=40n $ mirror input
Ntune_copy tune_p tune_n vss vss nmos_slvt nfin=128 l=40n $ 1:1 copy
Ntune_p tune_p tune_p vdd vdd pmos_slvt nfin=512 l=40n $ header reference, 2.6:1
Ntune_off tune_p enbuf vdd vdd pmos_rvt nfin=1 l=20n $ turns the tuned header off while stopped
Ntune_n_off tune_n enb vss vss nmos_rvt nfin=1 l=20n $ turns the copy off while stopped

* fixed header gate filter
* Filter the bias cell's reference at the fixed header's gate: its white noise near the loop
* bandwidth would pass to the ring unsuppressed. Take the capacitor to the header's own source,
* so that supply ripple reaches gate and source alike.
Rfilter vbias_ring fixed_gate {200k*rscale} $ corner near 25 kHz, its own noise 0.7 ps at ss
Cfilter fixed_gate vdd {32p*cscale} $ ideal: a MOS capacitor's gate leakage would shift the header
* Short the resistor while preset and en are both high (bias wait, band search), so that the bias
* cell charges the capacitor within the bias wait. Open it when the loop closes, with the
* capacitor already at the reference's voltage, and while the ring is stopped, so that the
* capacitor keeps its bias through a short stop.
Nbypass_pa bypass_gate preset vdd vdd pmos_rvt nfin=1 l=20n $ logic
Nbypass_pb bypass_gate enbuf vdd vdd pmos_rvt nfin=1 l=20n $ logic
Nbypass_na bypass_gate preset bypass_stack vss nmos_rvt nfin=2 l=20n $ logic
Nbypass_nb bypass_stack enbuf vss vss nmos_rvt nfin=2 l=20n $ logic
Nbypass fixed_gate bypass_gate vbias_ring vdd pmos_slvt nfin=8 l=20n $ 1.2 kOhm at tt, 1.7 kOhm at ss, near the diode's 1/gm

* header
* The fixed part mirrors the bias cell's falling current, which cancels the ring's own rise with
* temperature at a fixed header current.
Nfixed rail fixed_gate vdd vdd pmos_slvt nfin=990 l=40n $ 1.1 mA at tt, half the total at mid-window
Ntune rail tune_p vdd vdd pmos_slvt nfin=1310 l=40n $ 1.9 to 0.7 mA over the window, a span near 45%

* stages
* Place each footer above its pull-down, so that no node floats while the ring is stopped.
Np1 ring_n ring_p rail vdd pmos_slvt nfin=1200 l=40n $ low threshold, the rail sits near 0.33 V
Nfoot1 ring_n footer_gate foot1 vss nmos_slvt nfin=1600 l=20n $ footer, stops the ring
Nn1 foot1 ring_p vss vss nmos_slvt nfin=800 l=40n $ low threshold, the rail sits near 0.33 V
Np2 stage2 ring_n rail vdd pmos_slvt nfin=1200 l=40n $ low threshold, the rail sits near 0.33 V
Nfoot2 stage2 vdd foot2 vss nmos_slvt nfin=1600 l=20n $ footer replica, keeps the stages equal
Nn2 foot2 ring_n vss vss nmos_slvt nfin=800 l=40n $ low threshold, the rail sits near 0.33 V
Np3 ring_p stage2 rail vdd pmos_slvt nfin=1200 l=40n $ low threshold, the rail sits near 0.33 V
Nfoot3 ring_p vdd foot3 vss nmos_slvt nfin=1600 l=20n $ footer replica, keeps the stages equal
Nn3 foot3 stage2 vss vss nmos_slvt nfin=800 l=40n $ low threshold, the rail sits near 0.33 V
* Source the hold device from vdd, not the rail: the stopped operating point then converges at ff.
Nhold ring_n enbuf vdd vdd pmos_rvt nfin=1 l=20n $ holds stage 1 high while stopped

* base load
* Tie the base load's gate to vdd like the bank's, so that both stay inverted over the swing and
* their ratio, the band step, holds at every corner.
Nbase1 ring_n vdd ring_n vss nmos_rvt nfin=1290 l=40n $ about 11 Cu beside the footer's gate load, keeps the step from band 0 under 8%
Nbase2 stage2 vdd stage2 vss nmos_rvt nfin=1290 l=40n $ about 11 Cu beside the footer's gate load, keeps the step from band 0 under 8%
Nbase3 ring_p vdd ring_p vss nmos_rvt nfin=1290 l=40n $ about 11 Cu beside the footer's gate load, keeps the step from band 0 under 8%

* band inputs
Nband0_p bandb0 band0 vdd vdd pmos_rvt nfin=4 l=20n $ static input
Nband0_n bandb0 band0 vss vss nmos_rvt nfin=4 l=20n $ static input
Nband1_p bandb1 band1 vdd vdd pmos_rvt nfin=4 l=20n $ static input
Nband1_n bandb1 band1 vss vss nmos_rvt nfin=4 l=20n $ static input
Nband2_p bandb2 band2 vdd vdd pmos_rvt nfin=4 l=20n $ static input
Nband2_n bandb2 band2 vss vss nmos_rvt nfin=4 l=20n $ static input
Nband3_p bandb3 band3 vdd vdd pmos_rvt nfin=4 l=20n $ static input
Nband3_n bandb3 band3 vss vss nmos_rvt nfin=4 l=20n $ static input

* band bank
* Give each stage its own gate node, so that the bank adds no coupling between stages.
Nswitch10_p gate10 bandb0 vdd vdd pmos_rvt nfin=200 l=20n $ ties the gate to vdd, RC near 1.5 ps
Nswitch10_n gate10 bandb0 vss vss nmos_rvt nfin=8 l=20n $ holds the unused bit off
Ncap10 ring_n gate10 ring_n vss nmos_rvt nfin=425 l=40n $ 1 Cu, inverted over the swing
Nswitch11_p gate11 bandb1 vdd vdd pmos_rvt nfin=400 l=20n $ ties the gate to vdd, RC near 1.5 ps
Nswitch11_n gate11 bandb1 vss vss nmos_rvt nfin=16 l=20n $ holds the unused bit off
Ncap11 ring_n gate11 ring_n vss nmos_rvt nfin=850 l=40n $ 2 Cu, inverted over the swing
Nswitch12_p gate12 bandb2 vdd vdd pmos_rvt nfin=800 l=20n $ ties the gate to vdd, RC near 1.5 ps
Nswitch12_n gate12 bandb2 vss vss nmos_rvt nfin=32 l=20n $ holds the unused bit off
Ncap12 ring_n gate12 ring_n vss nmos_rvt nfin=1700 l=40n $ 4 Cu, inverted over the swing
Nswitch13_p gate13 bandb3 vdd vdd pmos_rvt nfin=1800 l=20n $ ties the gate to vdd, RC near 1.5 ps
Nswitch13_n gate13 bandb3 vss vss nmos_rvt nfin=72 l=20n $ holds the unused bit off
Ncap13 ring_n gate13 ring_n vss nmos_rvt nfin=3825 l=40n $ 9 Cu, reaches 2.5 GHz with the resistors low at ss
Nswitch20_p gate20 bandb0 vdd vdd pmos_rvt nfin=200 l=20n $ ties the gate to vdd, RC near 1.5 ps
Nswitch20_n gate20 bandb0 vss vss nmos_rvt nfin=8 l=20n $ holds the unused bit off
Ncap20 stage2 gate20 stage2 vss nmos_rvt nfin=425 l=40n $ 1 Cu, inverted over the swing
Nswitch21_p gate21 bandb1 vdd vdd pmos_rvt nfin=400 l=20n $ ties the gate to vdd, RC near 1.5 ps
Nswitch21_n gate21 bandb1 vss vss nmos_rvt nfin=16 l=20n $ holds the unused bit off
Ncap21 stage2 gate21 stage2 vss nmos_rvt nfin=850 l=40n $ 2 Cu, inverted over the swing
Nswitch22_p gate22 bandb2 vdd vdd pmos_rvt nfin=800 l=20n $ ties the gate to vdd, RC near 1.5 ps
Nswitch22_n gate22 bandb2 vss vss nmos_rvt nfin=32 l=20n $ holds the unused bit off
Ncap22 stage2 gate22 stage2 vss nmos_rvt nfin=1700 l=40n $ 4 Cu, inverted over the swing
Nswitch23_p gate23 bandb3 vdd vdd pmos_rvt nfin=1800 l=20n $ ties the gate to vdd, RC near 1.5 ps
Nswitch23_n gate23 bandb3 vss vss nmos_rvt nfin=72 l=20n $ holds the unused bit off
Ncap23 stage2 gate23 stage2 vss nmos_rvt nfin=3825 l=40n $ 9 Cu, reaches 2.5 GHz with the resistors low at ss
Nswitch30_p gate30 bandb0 vdd vdd pmos_rvt nfin=200 l=20n $ ties the gate to vdd, RC near 1.5 ps
Nswitch30_n gate30 bandb0 vss vss nmos_rvt nfin=8 l=20n $ holds the unused bit off
Ncap30 ring_p gate30 ring_p vss nmos_rvt nfin=425 l=40n $ 1 Cu, inverted over the swing
Nswitch31_p gate31 bandb1 vdd vdd pmos_rvt nfin=400 l=20n $ ties the gate to vdd, RC near 1.5 ps
Nswitch31_n gate31 bandb1 vss vss nmos_rvt nfin=16 l=20n $ holds the unused bit off
Ncap31 ring_p gate31 ring_p vss nmos_rvt nfin=850 l=40n $ 2 Cu, inverted over the swing
Nswitch32_p gate32 bandb2 vdd vdd pmos_rvt nfin=800 l=20n $ ties the gate to vdd, RC near 1.5 ps
Nswitch32_n gate32 bandb2 vss vss nmos_rvt nfin=32 l=20n $ holds the unused bit off
Ncap32 ring_p gate32 ring_p vss nmos_rvt nfin=1700 l=40n $ 4 Cu, inverted over the swing
Nswitch33_p gate33 bandb3 vdd vdd pmos_rvt nfin=1800 l=20n $ ties the gate to vdd, RC near 1.5 ps
Nswitch33_n gate33 bandb3 vss vss nmos_rvt nfin=72 l=20n $ holds the unused bit off
Ncap33 ring_p gate33 ring_p vss nmos_rvt nfin=3825 l=40n $ 9 Cu, reaches 2.5 GHz with the resistors low at ss

* wire loads
Cw_enb enb vss {cwire*cscale}
Cw_enbuf enbuf vss {cwire*cscale}
Cw_footer_drive1 footer_drive1 vss {cwire*cscale}
Cw_footer_drive2 footer_drive2 vss {cwire*cscale}
Cw_footer_gate footer_gate vss {cwire*cscale}
Cw_shift shift vss {cwire*cscale}
Cw_shift_off shift_off vss {cwire*cscale}
Cw_degen degen vss {cwire*cscale}
Cw_tune_n tune_n vss {cwire*cscale}
Cw_tune_p tune_p vss {cwire*cscale}
Cw_fixed_gate fixed_gate vss {cwire*cscale}
Cw_bypass_gate bypass_gate vss {cwire*cscale}
Cw_bypass_stack bypass_stack vss {cwire*cscale}
Cw_rail rail vss {cwire*cscale}
Cw_stage2 stage2 vss {cwire*cscale}
Cw_foot1 foot1 vss {cwire*cscale}
Cw_foot2 foot2 vss {cwire*cscale}
Cw_foot3 foot3 vss {cwire*cscale}
Cw_bandb0 bandb0 vss {cwire*cscale}
Cw_bandb1 bandb1 vss {cwire*cscale}
Cw_bandb2 bandb2 vss {cwire*cscale}
Cw_bandb3 bandb3 vss {cwire*cscale}
Cw_gate10 gate10 vss {cwire*cscale}
Cw_gate11 gate11 vss {cwire*cscale}
Cw_gate12 gate12 vss {cwire*cscale}
Cw_gate13 gate13 vss {cwire*cscale}
Cw_gate20 gate20 vss {cwire*cscale}
Cw_gate21 gate21 vss {cwire*cscale}
Cw_gate22 gate22 vss {cwire*cscale}
Cw_gate23 gate23 vss {cwire*cscale}
Cw_gate30 gate30 vss {cwire*cscale}
Cw_gate31 gate31 vss {cwire*cscale}
Cw_gate32 gate32 vss {cwire*cscale}
Cw_gate33 gate33 vss {cwire*cscale}
.ends ring_vco
