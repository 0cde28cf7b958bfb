Humshunt line step: input 2.5 to 4 to 2.5 mA with 1 us edges, and the LDO-mode supply 2.5 to 4.5 to 2.5 V
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

* up at 60 us, down at 100 us; the instances have settled at 2.5 mA or 2.5 V by then
Vin iset 0 PWL(0 0 1u 2.5 60u 2.5 61u 4 100u 4 101u 2.5)
Vsup sup 0 PWL(0 0 1u 2.5 60u 2.5 61u 4.5 100u 4.5 101u 2.5)
Vref vrs 0 0.9
Vload0 lset0 0 0
Vload2 lset2 0 2

xshunt0 vinshunt0 voutshunt0 vrs iset lset0 0 app_shunt
xshunt2 vinshunt2 voutshunt2 vrs iset lset2 0 app_shunt
xldo0 sup vinldo0 voutldo0 vrs lset0 app_ldo
xldo2 sup vinldo2 voutldo2 vrs lset2 app_ldo

.control
save v(vinshunt0) v(voutshunt0) v(vinshunt2) v(voutshunt2) v(voutldo0) v(voutldo2)
tran 10n 140u

* Vout's extremes from just before the rising edge to the end, both edges included
foreach case shunt0 shunt2
  meas tran peak max v(vout{$case}) from=55u to=140u
  meas tran least min v(vout{$case}) from=55u to=140u
  echo "peak_v = $&peak"
  echo "least_v = $&least"
end
foreach case ldo0 ldo2
  meas tran peak max v(vout{$case}) from=55u to=140u
  meas tran least min v(vout{$case}) from=55u to=140u
  echo "ldo_peak_v = $&peak"
  echo "ldo_least_v = $&least"
end

* the input must have moved along its line, or the step did not happen
foreach case shunt0 shunt2
  meas tran vlow avg v(vin{$case}) from=55u to=60u
  meas tran vhigh avg v(vin{$case}) from=95u to=100u
  let move = vhigh - vlow
  echo "vin_move_v = $&move"
end

set wr_singlescale
set wr_vecnames
wrdata linestep_curves.dat v(vinshunt0) v(voutshunt0) v(vinshunt2) v(voutshunt2)
.endc
.end
