Humshunt core: M1 to M5 current ratio with equal drains, at 2.5 and 4 mA in M1
.param vdd=3.3
.include cells/hs_core.spice

* supply and the gate drive, swept as a source-gate voltage
Vsup vin 0 {vdd}
Vgate vin gp 1.0

* both drains at the output voltage, each through its own ammeter
Vd1 d1 0 1.8
Vd5 d5 0 1.8

* reference branch with the floor shorted, S held where A3 keeps it; M4 off
Vs S 0 0.9
Vfloor Rtop Rfloor 0
Vgs gs 0 0
Vout vout 0 1.8
Vpgnd pgnd 0 0

xcore vin gp d1 d5 vout gs S R Rtop Rfloor 0 pgnd hs_core

.control
dc Vgate 0.6 2.2 2m
let m1 = i(vd1)
let ratio_sweep = i(vd1)/i(vd5)
meas dc ratio_2p5ma find ratio_sweep when m1=2.5e-3
meas dc ratio_4ma find ratio_sweep when m1=4e-3
echo "ratio = $&ratio_2p5ma"
echo "ratio = $&ratio_4ma"
.endc
.end
