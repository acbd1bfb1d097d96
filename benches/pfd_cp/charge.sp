PFD and pump charge per reference cycle
.include header.spice
.include cells.spice
.include parents.spice
.include params.spice
.include nodeset.spice
.option method=trap chgtol=1e-18 rshunt=1e9 reltol={reltol}

* Lower chgtol so that ngspice can take long steps between the edges: at the
* default the BSIM-CMG charges stall the step at a few ps or abort the run.
* The 1 GOhm shunts let the operating point converge. At the pump output
* they carry 0.45 nA, 1.8 aC a cycle, under a tenth of 1 ps times Icp.
* The bench's nodeset, the nominal operating point, spares the gmin stepping.
* The offset search runs at reltol 3e-3, where a zero scatters by about 0.2 ps
* from run to run, as it did at 1.5e-3. At ff half its runs stall at the first
* falling edge and rerun at 1.5e-3; at a 200 ps step most did.
* The gain sweep differences charges 5 ps apart and keeps 1e-3 and 50 ps: at
* 2e-3 its error moved by 3% at tt, and at 100 ps by 2 to 4% at ff. Keep
* chgtol at 1e-18: at 1e-17 a zero moved by 0.3 ps.

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* register outputs, the bench's pump code in icp0 to icp5
* Static levels drive the pins directly: a resistor into bare gates is a
* femtosecond-scale node that makes the trapezoidal rule ring.
Ven en 0 {vdd}
Vicp0 icp0 0 {icp0*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp3 icp3 0 {icp3*vdd}
Vicp4 icp4 0 {icp4*vdd}
Vicp5 icp5 0 {icp5*vdd}
Vpreset preset 0 {vdd}

* Both inputs step together at twarm, which resets the detector from whatever
* latch state the operating point chose; the measured cycles start at tfirst.
* Keep this edge: with one mismatch seed the first pulse after the operating
* point carried 320 aC more than the next and moved the offset by 8 ps.

* reference, through a kit inverter standing for the last DTC stage
Vref ref_source 0 PWL(0 {vdd}
+ {twarm-10p} {vdd} {twarm+10p} 0 {twarm+0.49n} 0 {twarm+0.51n} {vdd}
+ {tfirst-10p} {vdd} {tfirst+10p} 0 {tfirst+1.99n} 0 {tfirst+2.01n} {vdd}
+ {tfirst+4n-10p} {vdd} {tfirst+4n+10p} 0 {tfirst+4n+1.99n} 0 {tfirst+4n+2.01n} {vdd}
+ {tfirst+8n-10p} {vdd} {tfirst+8n+10p} 0 {tfirst+8n+1.99n} 0 {tfirst+8n+2.01n} {vdd}
+ {tfirst+12n-10p} {vdd} {tfirst+12n+10p} 0 {tfirst+12n+1.99n} 0 {tfirst+12n+2.01n} {vdd}
+ {tfirst+16n-10p} {vdd} {tfirst+16n+10p} 0 {tfirst+16n+1.99n} 0 {tfirst+16n+2.01n} {vdd}
+ {tfirst+20n-10p} {vdd} {tfirst+20n+10p} 0 {tfirst+20n+1.99n} 0 {tfirst+20n+2.01n} {vdd}
+ {tfirst+24n-10p} {vdd} {tfirst+24n+10p} 0 {tfirst+24n+1.99n} 0 {tfirst+24n+2.01n} {vdd}
+ {tfirst+28n-10p} {vdd} {tfirst+28n+10p} 0 {tfirst+28n+1.99n} 0 {tfirst+28n+2.01n} {vdd}
+ {tfirst+32n-10p} {vdd} {tfirst+32n+10p} 0 {tfirst+32n+1.99n} 0 {tfirst+32n+2.01n} {vdd}
+ {tfirst+36n-10p} {vdd} {tfirst+36n+10p} 0 {tfirst+36n+1.99n} 0 {tfirst+36n+2.01n} {vdd}
+ {tfirst+40n-10p} {vdd} {tfirst+40n+10p} 0 {tfirst+40n+1.99n} 0 {tfirst+40n+2.01n} {vdd}
+ {tfirst+44n-10p} {vdd} {tfirst+44n+10p} 0 {tfirst+44n+1.99n} 0 {tfirst+44n+2.01n} {vdd}
+ {tfirst+48n-10p} {vdd} {tfirst+48n+10p} 0 {tfirst+48n+1.99n} 0 {tfirst+48n+2.01n} {vdd}
+ {tfirst+52n-10p} {vdd} {tfirst+52n+10p} 0 {tfirst+52n+1.99n} 0 {tfirst+52n+2.01n} {vdd})
Nref_p ref_d ref_source vdd vdd pmos_rvt nfin=4 l=20n
Nref_n ref_d ref_source vss vss nmos_rvt nfin=4 l=20n

* feedback, through a kit inverter standing for the divider retiming stage
* Cycle k (0 to 13) has its own skew sk, clk_div edge minus ref_d edge.
Vdiv div_source 0 PWL(0 {vdd}
+ {twarm-10p} {vdd} {twarm+10p} 0 {twarm+0.49n} 0 {twarm+0.51n} {vdd}
+ {tfirst+s0-10p} {vdd} {tfirst+s0+10p} 0 {tfirst+s0+1.99n} 0 {tfirst+s0+2.01n} {vdd}
+ {tfirst+4n+s1-10p} {vdd} {tfirst+4n+s1+10p} 0 {tfirst+4n+s1+1.99n} 0 {tfirst+4n+s1+2.01n} {vdd}
+ {tfirst+8n+s2-10p} {vdd} {tfirst+8n+s2+10p} 0 {tfirst+8n+s2+1.99n} 0 {tfirst+8n+s2+2.01n} {vdd}
+ {tfirst+12n+s3-10p} {vdd} {tfirst+12n+s3+10p} 0 {tfirst+12n+s3+1.99n} 0 {tfirst+12n+s3+2.01n} {vdd}
+ {tfirst+16n+s4-10p} {vdd} {tfirst+16n+s4+10p} 0 {tfirst+16n+s4+1.99n} 0 {tfirst+16n+s4+2.01n} {vdd}
+ {tfirst+20n+s5-10p} {vdd} {tfirst+20n+s5+10p} 0 {tfirst+20n+s5+1.99n} 0 {tfirst+20n+s5+2.01n} {vdd}
+ {tfirst+24n+s6-10p} {vdd} {tfirst+24n+s6+10p} 0 {tfirst+24n+s6+1.99n} 0 {tfirst+24n+s6+2.01n} {vdd}
+ {tfirst+28n+s7-10p} {vdd} {tfirst+28n+s7+10p} 0 {tfirst+28n+s7+1.99n} 0 {tfirst+28n+s7+2.01n} {vdd}
+ {tfirst+32n+s8-10p} {vdd} {tfirst+32n+s8+10p} 0 {tfirst+32n+s8+1.99n} 0 {tfirst+32n+s8+2.01n} {vdd}
+ {tfirst+36n+s9-10p} {vdd} {tfirst+36n+s9+10p} 0 {tfirst+36n+s9+1.99n} 0 {tfirst+36n+s9+2.01n} {vdd}
+ {tfirst+40n+s10-10p} {vdd} {tfirst+40n+s10+10p} 0 {tfirst+40n+s10+1.99n} 0 {tfirst+40n+s10+2.01n} {vdd}
+ {tfirst+44n+s11-10p} {vdd} {tfirst+44n+s11+10p} 0 {tfirst+44n+s11+1.99n} 0 {tfirst+44n+s11+2.01n} {vdd}
+ {tfirst+48n+s12-10p} {vdd} {tfirst+48n+s12+10p} 0 {tfirst+48n+s12+1.99n} 0 {tfirst+48n+s12+2.01n} {vdd}
+ {tfirst+52n+s13-10p} {vdd} {tfirst+52n+s13+10p} 0 {tfirst+52n+s13+1.99n} 0 {tfirst+52n+s13+2.01n} {vdd})
Ndiv_p clk_div div_source vdd vdd pmos_rvt nfin=4 l=20n
Ndiv_n clk_div div_source vss vss nmos_rvt nfin=4 l=20n

* detector, pump, buffer, bias
xbias en iref vbias_ring vmid_bias vbias_buf vdd vss bias
xpfd ref_d clk_div up upb dn dnb vdd vss pfd
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 en iref vc_pump dump vdd vss charge_pump
xbuffer vc dump vbias_buf vdd vss cp_buffer

* charge meter between the pump and the filter
Vmeter vc_pump vc 0

* filter preset to the test point, which holds Vc
xfilter vc preset vmid vdd vss loop_filter
Vmid vmid 0 {vc_test}

* wire loads as in the analog core
Cw_iref iref vss {cwire*cscale}
Cw_vmid_bias vmid_bias vss {cwire*cscale}
Cw_vbias_buf vbias_buf vss {cwire*cscale}
Cw_up up vss {cwire*cscale}
Cw_upb upb vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_dnb dnb vss {cwire*cscale}
Cw_vc vc vss {cwire*cscale}
Cw_dump dump vss {cwire*cscale}
Cw_ref_d ref_d vss {cwire*cscale}
Cw_clk_div clk_div vss {cwire*cscale}

.tran {tstep} {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata charge.dat i(Vmeter) v(ref_d) v(clk_div) v(up) v(dn) v(upb) v(dnb) v(dump) v(vc)
let charge_points = length(time)
print charge_points
.endc
.end
