* Humshunt top: wires the leaf cells, M1's drain d1 straight to vout
.subckt humshunt vin vout vref ldo_en vss pgnd
xbias vin vss ib_a1 ib_a3 ib_sense hs_bias
xa1 vin vss ib_a1 vref fb fb vout gp vlow hs_a1
xa3 vin vss ib_a3 S R ldo_en vout gp gp gs vlow hs_a3
xsense vin vss ib_sense vout d5 S R Rtop Rfloor hs_sense
xcore vin gp vout d5 vout gs S R Rtop Rfloor vss pgnd hs_core
.ends humshunt
