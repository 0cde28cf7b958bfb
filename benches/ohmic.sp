Humshunt ohmic input: dVin/dIin over six 0.25 mA steps from 2.5 to 4 mA
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

* input 2.5 mA for 40 us, then six 0.25 mA steps of 15 us; loads 0, 1 and 2 mA
Vref vrs 0 0.9
Vin iset 0 PWL(0 0 1u 2.5 40u 2.5 41u 2.75 55u 2.75 56u 3.0 70u 3.0 71u 3.25 85u 3.25 86u 3.5 100u 3.5 101u 3.75 115u 3.75 116u 4.0)
Vload0 lset0 0 0
Vload1 lset1 0 1
Vload2 lset2 0 2
x0 vin0 vout0 vrs iset lset0 en0 app_shunt
x1 vin1 vout1 vrs iset lset1 en1 app_shunt
x2 vin2 vout2 vrs iset lset2 en2 app_shunt

* Vin and the pin current at the end of each level; the slope is taken at the pin
.control
save v(vin0) v(vin1) v(vin2) i(v.x0.vpin) i(v.x1.vpin) i(v.x2.vpin)
tran 20n 130u
foreach load 0 1 2
  let k = 0
  while k < 7
    let stop = 40u + 15u*k
    let start = stop - 3u
    meas tran vlevel avg v(vin{$load}) from=$&start to=$&stop
    meas tran ilevel avg i(v.x{$load}.vpin) from=$&start to=$&stop
    if k > 0
      let rin = (vlevel - vprevious)/(ilevel - iprevious)
      echo "rin_ohm = $&rin"
    end
    let vprevious = vlevel
    let iprevious = ilevel
    let k = k + 1
  end
end
.endc
.end
