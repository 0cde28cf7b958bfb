Humshunt drift: Vout from -40 to 105 C, 3 mA in with 1 mA load, and in LDO mode at vdd
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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
Rsup sup vinldo 1
Rref vrs vrefldo 10k
Vpgnd pgnd 0 0
xldo vinldo voutldo vrefldo vinldo 0 pgnd humshunt
Bload voutldo 0 I = 1m*min(1, max(v(voutldo), 0)/1.0)

.control
dc temp -40 105 5
foreach node vout voutldo
  let span = vecmax(v({$node})) - vecmin(v({$node}))
  let tc = 1e6*span/(mean(v({$node}))*145)
  echo "tc_ppm = $&tc"
end
.endc
.end
