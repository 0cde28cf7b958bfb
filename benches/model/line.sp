* Model block: the reference branch with the input floor (hs_core and hs_sense), M1, M5 and M4 off
Vin vin 0 3
Vcore vin vin_core 0
xcore vin_core vin d1 d5 vout 0 S R Rtop Rfloor 0 0 hs_core
xsense vin 0 ib d1 d5 S R Rtop Rfloor hs_sense
Vout vout 0 1.8
Vd1 d1 vout 0
Ed5 d5 0 vout 0 1
ES S 0 R 0 1
Iib ib 0 5u

* Iref is the core's supply current; with their gates on vin, M1 and M5 add only their leakage. The floor
* devices' drop tells the line (in triode, tens of mV) from the floor (saturated)
.control
set wr_singlescale
set wr_vecnames
foreach target 1.8 1.2
  alter Vout dc=$target
  dc Vin 1.2 5.5 0.01
  let iref = i(vcore)
  let drop = v(Rtop) - v(Rfloor)
  wrdata line{$target}.dat iref drop
end
.endc
