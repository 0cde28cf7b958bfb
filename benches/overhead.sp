Humshunt overhead: input current that reaches neither M4 nor the load, 4 mA in, no load
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

Vref vrs 0 0.9
Vin iset 0 PWL(0 0 1u 4)
Vload lset 0 0
x vin vout vrs iset lset en app_shunt

.control
save i(v.x.vpin) i(v.x.vpgnd)
tran 20n 50u
meas tran ipin avg i(v.x.vpin) from=40u to=50u
meas tran ishunt avg i(v.x.vpgnd) from=40u to=50u
let iq = (ipin - ishunt)*1e6
echo "iq_ua = $&iq"
.endc
.end
