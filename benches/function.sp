Humshunt function: Vout in shunt-LDO mode and in LDO mode
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

* shunt-LDO mode: 3 mA in, 1 mA load
Vref vrs 0 0.9
Vin iset 0 PWL(0 0 1u 3)
Vload lset 0 1
xshunt vin1 vout1 vrs iset lset en1 app_shunt

* LDO mode: vin from a source at vdd, ldo_en on vin, 1 mA load
Vsup sup 0 PWL(0 0 10u {vdd})
xldo sup vin2 vout2 vrs lset app_ldo

.control
save v(vout1) v(vout2)
tran 20n 60u
meas tran vout_shunt avg v(vout1) from=50u to=60u
meas tran vout_ldo avg v(vout2) from=50u to=60u
echo "vout_v = $&vout_shunt"
echo "vout_v = $&vout_ldo"
.endc
.end
