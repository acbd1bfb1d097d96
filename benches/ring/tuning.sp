* Ring oscillator tuning sweep
.include header.spice
.include cells.spice
.include parents.spice
.include params.spice

* supplies
* Ramp every source from zero and start with uic. The ring's balanced operating point is a poor
* Newton start at ff, so this deck computes none and powers up instead.
Vring_supply vdd_ring 0 pwl(0 0 100p {vdd})
Vsupply vdd 0 pwl(0 0 100p {vdd})

* bias, loaded by the receiving blocks' NMOS diodes
Vbias_en bias_en 0 pwl(0 0 100p {vdd})
Xbias bias_en iref vbias_ring vmid vbias_buf vdd 0 bias
Niref_load iref iref 0 0 nmos_rvt nfin=4 l=40n $ pump input diode
Nbuf_load vbias_buf vbias_buf 0 0 nmos_rvt nfin=4 l=40n $ dump buffer input diode

* band word
Vband0 band0 0 pwl(0 0 100p {vdd*(band-2*floor(band/2))})
Vband1 band1 0 pwl(0 0 100p {vdd*(floor(band/2)-2*floor(band/4))})
Vband2 band2 0 pwl(0 0 100p {vdd*(floor(band/4)-2*floor(band/8))})
Vband3 band3 0 pwl(0 0 100p {vdd*floor(band/8)})
Ven en 0 pwl(0 0 100p {vdd})
* Hold preset low, as with the loop closed: the header filter is in.
Vpreset preset 0 0

* control voltage
* Step Vc through 10 Ohm into the filter's C2, which settles within 0.3 ns of each step.
Vcontrol vc_source 0 pwl(0 0 100p {vc0} {t1} {vc0} {t1+20p} {vc1} {t2} {vc1} {t2+20p} {vc2}
+ {t3} {vc2} {t3+20p} {vc3} {t4} {vc3} {t4+20p} {vc4})
Rcontrol vc_source vc {10*rscale}
Ccontrol vc 0 {4p*cscale}

* ring and buffer
Xring vc band0 band1 band2 band3 en preset vbias_ring ring_p ring_n vdd_ring 0 ring_vco
Xbuffer ring_p en en clk_vco clk_out vdd 0 output_buffer
* Start the header filter at its operating point: from the supply it would take microseconds.
.include filter.spice

* loads
* clk_vco drives the divider's first 2/3 cell, about four TSPC clock inputs, taken as 3 fF.
Cdivider clk_vco 0 3f
Cclock_root clk_out 0 20f

.param band={first}
.csparam first_band={first}
.csparam band_count={count}
.csparam stop_time={tstop}
.csparam step_limit={max_step}

.option method=trap
.control
set wr_singlescale
set wr_vecnames
let band_index = first_band
while band_index < first_band + band_count
  alterparam band = $&band_index
  reset
  tran 0.5p $&stop_time 0 $&step_limit uic
  set file = band{$&band_index}.txt
  wrdata $file v(clk_vco) v(clk_out) v(vc) i(Vring_supply) v(xring.enbuf) v(xring.footer_gate)
  echo finished band $&band_index
  destroy all
  let band_index = band_index + 1
end
.endc
.end
