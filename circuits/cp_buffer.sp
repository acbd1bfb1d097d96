* Pump dump buffer
.subckt cp_buffer vc dump vbias_buf vdd vss

* bias
Nbias vbias_buf vbias_buf vss vss nmos_rvt nfin=16 l=40n $ 10 uA from the bias cell
Nbias_mirror pbias vbias_buf vss vss nmos_rvt nfin=8 l=40n $ 5 uA into the PMOS diode
Nbias_diode pbias pbias vdd vdd pmos_rvt nfin=8 l=40n $ PMOS diode
Ntail tail pbias vdd vdd pmos_rvt nfin=64 l=40n $ 40 uA tail, eight times the diode

* input stage
* Scale the input pair, load mirror and tail together by eight: each device keeps its current
* density, and so its headroom from Vc = 0.25 V at 125 C to 0.45 V at -40 C, while dump's offset
* from vc falls with the area, sigma 3.1 mV against 8.7 mV unscaled (hand dc runs at ss, -40 C).
* A long load mirror in strong inversion took the input pair out of saturation at 125 C.
Nin_dump first_load dump tail vdd pmos_slvt nfin=512 l=40n $ PMOS input, tail fits above 0.45 V, sigma Vth 1.0 mV
Nin_vc first vc tail vdd pmos_slvt nfin=512 l=40n $ PMOS input, tail fits above 0.45 V, sigma Vth 1.0 mV
Nload first_load first_load vss vss nmos_rvt nfin=128 l=40n $ same current density as the output device, sigma Vth 2.0 mV
Nload_out first first_load vss vss nmos_rvt nfin=128 l=40n $ same current density as the output device, sigma Vth 2.0 mV

* output stage
Nout dump first vss vss nmos_rvt nfin=192 l=40n $ 30 uA at the loads' density, sinks the pump current
Nout_source dump pbias vdd vdd pmos_rvt nfin=48 l=40n $ 30 uA, sources the pump current
Rzero dump zero {2k*rscale} $ cancels the right-half-plane zero
Cmiller zero first {2.4p*cscale} $ Miller compensation, eight times with the input pair's gm
Cdump dump vss {1p*cscale} $ absorbs each steered pulse

* wire loads
Cw_pbias pbias vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_first_load first_load vss {cwire*cscale}
Cw_first first vss {cwire*cscale}
Cw_zero zero vss {cwire*cscale}
.ends cp_buffer
