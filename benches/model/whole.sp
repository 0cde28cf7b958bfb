* Whole circuit: Vin and Vout at 2.5 to 4 mA in 0.25 mA steps, 0 and 2 mA of load, as the ohmic bench runs it
Vref vrs 0 0.9
Vin iset 0 PWL(0 0 1u 2.5 40u 2.5 41u 2.75 55u 2.75 56u 3.0 70u 3.0 71u 3.25 85u 3.25 86u 3.5 100u 3.5 101u 3.75
+ 115u 3.75 116u 4.0)
Vload0 lset0 0 0
Vload2 lset2 0 2
x0 vin0 vout0 vrs iset lset0 en0 app_shunt
x2 vin2 vout2 vrs iset lset2 en2 app_shunt

* each measure preset, so a failed one reads -1 instead of the last level
.control
save v(vin0) v(vin2) v(vout0) v(vout2) i(v.x0.vpin) i(v.x2.vpin)
tran 20n 130u
foreach load 0 2
  let level = 0
  while level < 7
    let stop = 40u + 15u*level
    let start = stop - 3u
    let vlevel = -1
    let ilevel = -1
    let olevel = -1
    meas tran vlevel avg v(vin{$load}) from=$&start to=$&stop
    meas tran ilevel avg i(v.x{$load}.vpin) from=$&start to=$&stop
    meas tran olevel avg v(vout{$load}) from=$&start to=$&stop
    echo "point = $load $&level $&ilevel $&vlevel $&olevel"
    let level = level + 1
  end
end
.endc
