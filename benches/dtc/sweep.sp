* DTC code sweep, one edge a copy
.include header.spice
.include cells.spice
.include parents.spice
.include params.spice
.option method=trap

* supplies
Vdtc vdd_dtc 0 {vdd}
Vdd vdd 0 {vdd}

* reference edge, 20 ps, into a 200 ohm source for each copy
Vref ref_source 0 pwl(0 {level_before} {start} {level_before} {start+20p} {level_after})

* DTC copies, one code each, with their code drivers and detector input stand-ins
* copies.spice also saves each copy's ref_clk and ref_d, and nothing else.
.include copies.spice

* Start from the levels that copies.spice sets, without an operating point: with the samplers
* Newton failed there for some codes after minutes of gmin stepping. Keep the step at 3 ps or
* less: the step alone sets the accuracy here (3 ps stays within 0.35 ps of a 0.5 ps run, and
* 0.16 ps between neighbouring codes), and 6 ps is four times worse.
.tran 1p {stop} 0 {max_step} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata sweep.txt all
.endc
.end
