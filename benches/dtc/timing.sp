* DTC code update timing
.include header.spice
.include cells.spice
.include parents.spice
.include params.spice
.include codes.spice
.option method=trap

* supplies
Vdtc vdd_dtc 0 {vdd}
Vdd vdd 0 {vdd}

* reference: 250 MHz, 200 ohm source, 20 ps edges
Vref ref_source 0 pulse(0 {vdd} {start} 20p 20p {period/2-20p} {period})
Rref ref_source ref_clk 200
Cw_ref_clk ref_clk 0 {cwire*cscale}

* device under test
Xdtc ref_clk code0 code1 code2 code3 code4 code5 code6 code7 ref_d vdd_dtc 0 dtc
Cw_ref_d ref_d 0 {cwire*cscale}

* detector load
* clk_div rises 300 ps after ref_clk, inside the DTC span, so the detector resets every cycle.
Vdiv div_source 0 pulse(0 {vdd} {start+300p} 20p 20p {period/2-20p} {period})
Rdiv div_source clk_div 200
Xpfd ref_d clk_div up upb dn dnb vdd 0 pfd
Cw_clk_div clk_div 0 {cwire*cscale}
* pump switch gates, stand-in
* Give every node a capacitance: a node with device capacitance alone stops ngspice.
Cup up 0 {1f*cscale}
Cupb upb 0 {1f*cscale}
Cdn dn 0 {1f*cscale}
Cdnb dnb 0 {1f*cscale}

* sampler on ref_d and clk_div as in the core, trim at code 16, early into the logic's input
.include sampler.spice

* Keep the step at 3 ps or less: the step alone sets the accuracy here (3 ps stays within 0.35 ps
* of a 0.5 ps run), and longer steps can stop ASAP7 with a step too small. Start from uic: the
* operating point of these models warns of a singular matrix, which voids the run.
.tran 1p {stop} 0 {max_step} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata timing.txt v(ref_clk) v(ref_d) i(vdtc)
.endc
.end
