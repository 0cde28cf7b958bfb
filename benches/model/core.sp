* Model block: the power stage alone. M1:M5 with equal drains, M7:M6 with S held at R, M1 fully on in dropout
Vin vin 0 3.3
Vgate vin gp 1.0
Vd1 d1 0 1.8
Vd5 d5 0 1.8
Vfloor Rtop Rfloor 0
ES S 0 R 0 1
Vgs gs 0 0
Vout vout 0 1.8
Vpgnd pgnd 0 0
xcore vin gp d1 d5 vout gs S R Rtop Rfloor 0 pgnd hs_core

.control
let ratio_low = -1
let ratio_high = -1
let mirror_low = -1
let mirror_high = -1
let vdrop = -1

* ratio at 2.5 and 4 mA in M1
dc Vgate 0.6 2.2 2m
let m1 = i(vd1)
let ratio_sweep = i(vd1)/i(vd5)
meas dc ratio_low find ratio_sweep when m1=2.5e-3
meas dc ratio_high find ratio_sweep when m1=4e-3
echo "ratio = $&ratio_low $&ratio_high"

* mirror over the line, M1 and M5 off
alter Vgate dc=0
dc Vin 2.6 4.2 0.8
let iref = -i(vin) - i(vd1) - i(vd5)
let mirror_sweep = -i(es)/iref
let mirror_low = mirror_sweep[0]
let mirror_high = mirror_sweep[2]
echo "mirror = $&mirror_low $&mirror_high"

* dropout: gate at ground, 2 mA
alter Vin dc=2.5
alter Vgate dc=2.5
dc Vd1 2.5 2.0 -1m
let m1 = i(vd1)
meas dc vdrop find v(d1) when m1=2e-3
echo "dropout = $&vdrop"
.endc
