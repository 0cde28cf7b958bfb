* Model block: A1 and the pass device, Vout against M1's current at Vin = vdd
Vin vin 0 PWL(0 0 1u {vdd})
xbias vin 0 ib_a1 ib_a3 ib_sense hs_bias
xa1 vin 0 ib_a1 vref fb fb vout gp vlow hs_a1
xcore vin gp d1 d5 vout 0 S R Rtop Rfloor 0 pgnd hs_core
Vd1 d1 vout 0
Ed5 d5 0 vout 0 1
Vfloor Rtop Rfloor 0
ES S 0 R 0 1
Vpgnd pgnd 0 0
Vref vrs 0 0.9
Rref vrs vref 10k
Cref vref 0 1p
XCout vout 0 sky130_fd_pr__cap_mim_m3_1 w=224 l=224

* load steps of 0.5 mA to 4 mA, the range that M1 carries in shunt-LDO mode; the bias outputs that A3 and
* hs_sense would take are loaded by resistors
Rib3 ib_a3 vin 100k
Ribs ib_sense vin 100k
Iload vout 0 PWL(0 0 40u 0 41u 0.5m 55u 0.5m 56u 1m 70u 1m 71u 1.5m 85u 1.5m 86u 2m 100u 2m 101u 2.5m 115u 2.5m
+ 116u 3m 130u 3m 131u 3.5m 145u 3.5m 146u 4m 160u 4m)

.control
save v(vout) i(vd1)
tran 20n 160u
let step = 0
while step < 9
  let stop = 40u + 15u*step
  let start = stop - 4u
  let vlevel = -1
  let ilevel = -1
  meas tran vlevel avg v(vout) from=$&start to=$&stop
  meas tran ilevel avg i(vd1) from=$&start to=$&stop
  echo "output = $&ilevel $&vlevel"
  let step = step + 1
end
.endc
