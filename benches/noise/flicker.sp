* Flicker scaling check, one device a model
.include header.spice
.include params.spice

* supply
Vdd vdd 0 {vdd}

* devices under their loads, and their noise analyses
* Keep the default sparse solver: KLU breaks the noise analysis.
.include devices.spice
.end
