* Model block: A3 driving M4, with S swept against R. The shunt loop holds M4's current with a few mV between S
* and R, and R_S turns that into extra current in M5
Vin vin 0 3.0
xbias vin 0 ib_a1 ib_a3 ib_sense hs_bias
xa3 vin 0 ib_a3 S R ldo_en vout gp gp gs vlow hs_a3
xcore vin vin d1 d5 vout gs Score Rcore Rtop Rfloor 0 pgnd hs_core
Rib1 ib_a1 vin 100k
Ribs ib_sense vin 100k
Vgp vin gp 1.0
VR R 0 0.9
Vdiff S R 0
Vlow vlow 0 0
Cen ldo_en 0 2p
Vout vout 0 1.8
Vd1 d1 0 1.8
Vd5 d5 0 1.8
VScore Score 0 0.9
VRcore Rcore 0 0.9
Vfloor Rtop Rfloor 0
Vpgnd pgnd 0 0

* M4's current and the current in R_S against S - R
.control
set wr_singlescale
set wr_vecnames
dc Vdiff -4m 6m 0.02m
let i4 = i(vpgnd)
let irs = -i(vdiff)
wrdata shunt.dat i4 irs
.endc
