Humshunt drift: Vout from -40 to 105 C, 3 mA in with 1 mA load, and in LDO mode at vdd
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

Vref vrs 0 0.9
Vin iset 0 DC 3
Vload lset 0 1
x vin vout vrs iset lset en app_shunt

* LDO mode at vdd, 1 mA load
Vsup sup 0 DC {vdd}
xldo sup vinldo voutldo vrs lset app_ldo

.control
dc temp -40 105 14.5
foreach node vout voutldo
  let span = vecmax(v({$node})) - vecmin(v({$node}))
  let tc = 1e6*span/(mean(v({$node}))*145)
  echo "tc_ppm = $&tc"
end
.endc
.end
