Humshunt start-up: 0 to 3 mA input step with 1 us edges, a dropout and its return, and LDO mode from a 1 us supply ramp
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

* inputs and references
Vin iset 0 PWL(0 0 1u 3)
Vdrop isetdrop 0 PWL(0 0 1u 3 50u 3 51u 0 56u 0 57u 3)
Vref vrs 0 0.9
Vref12 vrs12 0 0.6
Vreflate vrslate 0 PWL(0 0 10u 0 11u 0.9)
Vload0 lset0 0 0
Vload2 lset2 0 2

* current-fed cases: ldo_en low at 0 and 2 mA; reference 10 us late; ldo_en open; 1.2 V; dropout
xlow0 vinlow0 voutlow0 vrs iset lset0 0 app_shunt
xlow2 vinlow2 voutlow2 vrs iset lset2 0 app_shunt
xlate vinlate voutlate vrslate iset lset0 enlate app_shunt
xopen vinopen voutopen vrs iset lset0 enopen app_shunt
xlow12 vinlow12 voutlow12 vrs12 iset lset0 0 app_shunt vknee=0.6
xdrop vindrop voutdrop vrs isetdrop lset0 0 app_shunt

* LDO mode: vin ramps to vdd in 1 us, no load
Vsup sup 0 PWL(0 0 1u {vdd})
xldo sup vinldo voutldo vrs lset0 app_ldo

.control
save v(vinlow0) v(voutlow0) v(vinlow2) v(voutlow2) v(vinlate) v(voutlate) v(vinopen) v(voutopen)
+ v(vinlow12) v(voutlow12) v(vindrop) v(voutdrop) v(voutldo)
tran 10n 100u

* Settling against 2*Vref, counted from each case's own step: the late reference from its rise and
* the dropout from the return of its input. An output that never reaches the band reads the run's end.
compose targets values 1.8 1.8 1.8 1.8 1.8 1.2 1.8
compose starts values 0 0 10u 0 0 0 56u
let index = 0
foreach case low0 low2 late open ldo low12 drop
  let target = targets[$&index]
  let start = starts[$&index]
  let outside = (abs(v(vout{$case}) - target) gt 0.02*target) and (time ge start)
  let settle = (vecmax(time*outside) - start)*1e6
  if settle < 0
    let settle = 0
  end
  echo "settle_us = $&settle"

  let vfinal = 0
  meas tran vfinal avg v(vout{$case}) from=90u to=100u
  strcmp is12 $case low12
  if $is12 = 0
    echo "vout_final_1v2_v = $&vfinal"
  else
    echo "vout_final_v = $&vfinal"
  end
  strcmp islate $case late
  if $islate = 0
    echo "vout_late_v = $&vfinal"
  end
  let index = index + 1
end

* start-up peaks of the 1.8 V outputs
foreach case low0 low2 late open ldo
  let peak = vecmax(v(vout{$case}))
  echo "vout_peak_v = $&peak"
end

* 1.2 V output, no load: peak over its final value
let peak = vecmax(v(voutlow12))
let final12 = 0
meas tran final12 avg v(voutlow12) from=90u to=100u
let overshoot = 1000
if final12 > 0
  let overshoot = 100*(peak - final12)/final12
end
echo "overshoot_1v2_pct = $&overshoot"

* dropout: Vout from the return of the input current to the end
let peakdrop = 0
meas tran peakdrop max v(voutdrop) from=56u to=100u
echo "dropout_peak_v = $&peakdrop"

foreach case low0 low2 late open low12 drop
  let vinpeak = vecmax(v(vin{$case}))
  echo "vin_peak_v = $&vinpeak"
end

* the datasheet's start-up curves
set wr_singlescale
set wr_vecnames
wrdata startup_curves.dat v(vinlow0) v(voutlow0) v(vinlow2) v(voutlow2) v(voutlow12)
.endc
.end
