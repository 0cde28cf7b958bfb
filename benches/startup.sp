Humshunt start-up: 0 to 3 mA input step with 1 us edges, and LDO mode from a 1 us supply ramp
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

* current-fed cases: ldo_en low at 0 and 2 mA; reference 10 us late; ldo_en open
Vin iset 0 PWL(0 0 1u 3)
Vref vrs 0 0.9
Vreflate vrslate 0 PWL(0 0 10u 0 11u 0.9)
Vload0 lset0 0 0
Vload2 lset2 0 2
xlow0 vinlow0 voutlow0 vrs iset lset0 0 app_shunt
xlow2 vinlow2 voutlow2 vrs iset lset2 0 app_shunt
xlate vinlate voutlate vrslate iset lset0 enlate app_shunt
xopen vinopen voutopen vrs iset lset0 enopen app_shunt

* LDO mode: vin ramps to vdd in 1 us, no load
Vsup sup 0 PWL(0 0 1u {vdd})
xldo sup vinldo voutldo vrs lset0 app_ldo

* settling: the last time Vout is outside 2 % of its final value, from the step (late reference: from its rise)
.control
save v(vinlow0) v(voutlow0) v(vinlow2) v(voutlow2) v(vinlate) v(voutlate) v(vinopen) v(voutopen) v(voutldo)
tran 10n 100u
foreach case low0 low2 late ldo
  meas tran vfinal avg v(vout{$case}) from=90u to=100u
  let outside = abs(v(vout{$case}) - vfinal) gt (0.02*vfinal)
  let settle = vecmax(time*outside)*1e6
  strcmp islate $case late
  if $islate = 0
    let settle = settle - 10
    echo "vout_late_v = $&vfinal"
  end
  echo "settle_us = $&settle"
end
foreach case low0 low2 late open
  meas tran vinpeak max v(vin{$case})
  echo "vin_peak_v = $&vinpeak"
end
.endc
.end
