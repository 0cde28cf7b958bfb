Humshunt output: Vout over input current 2.5 to 4 mA and load 0 to 2 mA
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

* input steps 2.5, 3.25 and 4 mA, 20 us each after start-up; loads 0, 1 and 2 mA
Vref vrs 0 0.9
Vin iset 0 PWL(0 0 1u 2.5 40u 2.5 41u 3.25 60u 3.25 61u 4)
Vload0 lset0 0 0
Vload1 lset1 0 1
Vload2 lset2 0 2
x0 vin0 vout0 vrs iset lset0 en0 app_shunt
x1 vin1 vout1 vrs iset lset1 en1 app_shunt
x2 vin2 vout2 vrs iset lset2 en2 app_shunt

.control
save v(vout0) v(vout1) v(vout2)
tran 20n 80u
foreach load 0 1 2
  meas tran v25 avg v(vout{$load}) from=35u to=40u
  meas tran v325 avg v(vout{$load}) from=55u to=60u
  meas tran v40 avg v(vout{$load}) from=75u to=80u
  echo "vout_v = $&v25"
  echo "vout_v = $&v325"
  echo "vout_v = $&v40"
end
.endc
.end
