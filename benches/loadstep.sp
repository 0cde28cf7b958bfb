Humshunt load step: 0.2 to 2.0 mA with 1 us edges at 2.5 and 4 mA input and in LDO mode
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

Vref vrs 0 0.9
Vin25 iset25 0 PWL(0 0 1u 2.5)
Vin40 iset40 0 PWL(0 0 1u 4)
Vload lset 0 PWL(0 0.2 60u 0.2 61u 2.0)
x25 vin25 vout25 vrs iset25 lset en25 app_shunt
x40 vin40 vout40 vrs iset40 lset en40 app_shunt

* the same step in LDO mode, vin from vdd
Vsup sup 0 PWL(0 0 10u {vdd})
xldo sup vinldo voutldo vrs lset app_ldo

.control
save v(vout25) v(vout40) v(voutldo)
tran 10n 90u
foreach input 25 40 ldo
  meas tran vbefore avg v(vout{$input}) from=55u to=60u
  meas tran vlow min v(vout{$input}) from=60u to=90u
  let undershoot = (vbefore - vlow)*1000
  echo "undershoot_mv = $&undershoot"
end
.endc
.end
