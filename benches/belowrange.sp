Humshunt below the range: constant input currents of 0.5 to 2.0 mA, no load
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

* one instance a current, input rising in 1 us, no load
Vref vrs 0 0.9
Vload lset 0 0
Vin05 iset05 0 PWL(0 0 1u 0.5)
Vin10 iset10 0 PWL(0 0 1u 1.0)
Vin15 iset15 0 PWL(0 0 1u 1.5)
Vin20 iset20 0 PWL(0 0 1u 2.0)
x05 vin05 vout05 vrs iset05 lset en05 app_shunt
x10 vin10 vout10 vrs iset10 lset en10 app_shunt
x15 vin15 vout15 vrs iset15 lset en15 app_shunt
x20 vin20 vout20 vrs iset20 lset en20 app_shunt

* 0.5 mA, little more than the quiescent current, is printed apart as ripple_light_mv.
* Vin over the last 20 us, more than one period of the relaxation seen at 1.0 and 1.5 mA (about 16 us).
* Each measure is preset, so a failed one prints a ripple of 2e6 mV and a mean of -1 V instead of the last case's.
.control
save v(vin05) v(vin10) v(vin15) v(vin20) v(vout05) v(vout10) v(vout15) v(vout20)
tran 10n 80u
foreach current 05 10 15 20
  let vhigh = 1e3
  let vlow = -1e3
  let vmean = -1
  meas tran vhigh max v(vin{$current}) from=60u to=80u
  meas tran vlow min v(vin{$current}) from=60u to=80u
  meas tran vmean avg v(vin{$current}) from=60u to=80u
  let ripple = (vhigh - vlow)*1000
  strcmp light $current 05
  if $light = 0
    echo "ripple_light_mv = $&ripple"
  else
    echo "ripple_mv = $&ripple"
  end
  echo "vin_mean_v = $&vmean"

  let peak = vecmax(v(vout{$current}))
  echo "vout_peak_v = $&peak"
end
.endc
.end
