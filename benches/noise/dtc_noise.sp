* DTC edge and device noise at a middle code
.include header.spice
.include cells.spice
.include parents.spice
.include params.spice

* supplies
Vdtc vdd_dtc 0 {vdd}
Vdd vdd 0 {vdd}

* reference edge, 20 ps, into a 200 ohm source for each copy
Vref ref_source 0 pwl(0 0 {start} 0 {start+20p} {vdd})

* DTC copies at one code, with their code drivers and detector input stand-ins
.include copies.spice

* held stages
* Copy i holds the input of stage i + 1, and the next stage's output so that no chain at high
* gain follows it. The sweep moves every held input at once from its level before a rising
* edge; the noise run holds each at its switching point. The edge run holds nothing.
.include holds.spice

* analyses
* Keep the default sparse solver: KLU breaks the noise analysis.
.include analysis.spice
.end
