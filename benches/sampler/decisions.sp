Sampling flop decisions at set skews
.include header.spice
.include cells.spice
.include params.spice
.option method=gear maxord=2 chgtol=1e-18 reltol={reltol}

* Integrate by second-order gear: with the trapezoidal rule the step collapsed
* whenever the data inputs switched under a latch that had already decided
* late, at any step limit and tolerance. Keep chgtol at 1e-18, as the
* detector's charge deck does: at the default the step stalls at the first edge.

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* trim code, static register outputs
Vtrim0 trim0 0 {trim0}
Vtrim1 trim1 0 {trim1}
Vtrim2 trim2 0 {trim2}
Vtrim3 trim3 0 {trim3}
Vtrim4 trim4 0 {trim4}

* auto-zero select, through a kit inverter
* zero holds one level through the run: low when zsource is high, high when it is low.
Vzero zero_source 0 {zsource}
Nzero_p zero zero_source vdd vdd pmos_rvt nfin=2 l=20n
Nzero_n zero zero_source vss vss nmos_rvt nfin=2 l=20n

* A warm-up reference edge at twarm sets the latch from whatever state the
* start chose: clk_div is already high there when wsource is low (early) and
* stays low until both fall when wsource is high (late). The counted decisions
* start at tfirst, one period later. Hold clk_div still through the warm-up
* edge, not skewed against it: a separate clk_div edge pair cost a third of a
* short run. Give the warm-up a whole cycle: after a 0.5 ns pulse and 0.3 ns of
* precharge the first counted decision read late 0.2 ps below the later ones.

* reference, through a kit inverter standing for the last DTC stage
Vref ref_source 0 PWL(0 {vdd}
+ {twarm-10p} {vdd} {twarm+10p} 0 {twarm+1.99n} 0 {twarm+2.01n} {vdd}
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
+ {tfirst+44n-10p} {vdd} {tfirst+44n+10p} 0 {tfirst+44n+1.99n} 0 {tfirst+44n+2.01n} {vdd})
Nref_p ref_d ref_source vdd vdd pmos_rvt nfin=4 l=20n
Nref_n ref_d ref_source vss vss nmos_rvt nfin=4 l=20n

* feedback, through a kit inverter standing for the divider retiming stage
* Cycle k (0 to 11) has its own skew sk, clk_div edge minus ref_d edge.
Vdiv div_source 0 PWL(0 {wsource}
+ {twarm+1.99n} {wsource} {twarm+2.01n} {vdd}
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
+ {tfirst+44n+s11-10p} {vdd} {tfirst+44n+s11+10p} 0 {tfirst+44n+s11+1.99n} 0 {tfirst+44n+s11+2.01n} {vdd})
Ndiv_p clk_div div_source vdd vdd pmos_rvt nfin=4 l=20n
Ndiv_n clk_div div_source vss vss nmos_rvt nfin=4 l=20n

* initial state with both inputs low
* Start the transient from these voltages without an operating point (uic): at ss, -40 C, with
* mismatch seeds, the operating point failed in gmin and source stepping even with them as
* nodesets. The warm-up edge sets every node before the counted decisions.
* dstart is the data path's level: clk_div's when zero is low, ref_d's (low) when it is high.
.ic v(ref_d)=0 v(clk_div)={vdd-wsource} v(zero_source)={zsource} v(zero)={vdd-zsource}
.ic v(xsampler.zero_n)={zsource}
.ic v(xsampler.clock1)={vdd} v(xsampler.clock_spare)={vdd} v(xsampler.clock2)=0
.ic v(xsampler.clock3)={vdd} v(xsampler.clock)=0 v(xsampler.clock_n)={vdd}
.ic v(xsampler.data1)={vdd-dstart} v(xsampler.data_zero)={vdd} v(xsampler.data2)={dstart}
.ic v(xsampler.data3)={vdd-dstart} v(xsampler.data)={dstart} v(xsampler.data_n)={vdd-dstart}
.ic v(xsampler.out_n)={vdd} v(xsampler.out_p)={vdd} v(xsampler.left)={vdd} v(xsampler.right)={vdd}
.ic v(early)=0 v(xsampler.late)={vdd} v(early_n)={vdd}
.ic v(xsampler.select0)={vdd-trim0} v(xsampler.select1)={vdd-trim1}
.ic v(xsampler.select2)={vdd-trim2} v(xsampler.select3)={vdd-trim3}
.ic v(xsampler.select4)={vdd-trim4}

* sampler supply meter
Vmeter vdd vdd_sampler 0

* sampler, its output into a logic input
xsampler ref_d clk_div zero trim0 trim1 trim2 trim3 trim4 early vdd_sampler vss sampler
Nload_p early_n early vdd vdd pmos_rvt nfin=2 l=20n
Nload_n early_n early vss vss nmos_rvt nfin=2 l=20n

* wire loads
Cw_ref_d ref_d vss {cwire*cscale}
Cw_clk_div clk_div vss {cwire*cscale}
Cw_zero zero vss {cwire*cscale}
Cw_early early vss {cwire*cscale}
Cw_early_n early_n vss {cwire*cscale}

.tran {tstep} {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata decisions.dat v(early) v(ref_d) v(clk_div) i(Vmeter)
let decision_points = length(time)
print decision_points
.endc
.end
