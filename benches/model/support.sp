* Model block: quiescent current of hs_bias, A1, A3 and hs_sense, with the nodes that the core sets held where
* the loops hold them; vin holds while the bias start-up and soft start settle, dips to 1.2 V, where the floor of
* a 1.2 V output sits at ff_hot, and then ramps slowly
Vin vin 0 PWL(0 0 2u 1.6 20u 1.6 25u 1.2 30u 1.2 130u 5.5)
Vbias vin vin_bias 0
Va1 vin vin_a1 0
Va3 vin vin_a3 0
Vsense vin vin_sense 0
xbias vin_bias 0 ib_a1 ib_a3 ib_sense hs_bias
xa1 vin_a1 0 ib_a1 vref fb fb vout gp vlow hs_a1
xa3 vin_a3 0 ib_a3 S R ldo_en vout gp gp gs vlow hs_a3
xsense vin_sense 0 ib_sense vout d5 S R Rtop Rfloor hs_sense
Vref vref 0 0.9
Vout vout 0 1.8
Vd5 d5 vout 0
Vgp vin gp 1.0
Vgs gs 0 1.0
VR R 0 0.9
VS S R 0
Cen ldo_en 0 2p

* LDO mode at the supply: the whole cell with ldo_en on vin and every gp on the supply, so M1 is off and M4 carries
* the bleed alone
Vsup sup 0 PWL(0 0 2u {vdd})
Vsupcore sup sup_core 0
xbias_l sup 0 ib_a1_l ib_a3_l ib_sense_l hs_bias
xa1_l sup 0 ib_a1_l vref fb_l fb_l vout_l sup vlow_l hs_a1
xa3_l sup 0 ib_a3_l S_l R_l sup vout_l sup sup gs_l vlow_l hs_a3
xsense_l sup 0 ib_sense_l vout_l d5_l S_l R_l Rtop_l Rfloor_l hs_sense
xcore_l sup_core sup vout_l d5_l vout_l gs_l S_l R_l Rtop_l Rfloor_l 0 pgnd_l hs_core
Vout_l vout_l 0 1.8
Ed5_l d5_l 0 vout_l 0 1
Vpgnd_l pgnd_l 0 0

.control
set wr_singlescale
set wr_vecnames
tran 50n 130u
let iq = i(vbias) + i(va1) + i(va3) + i(vsense)
wrdata support.dat v(vin) iq
let ldo_supply = -1
let ldo_bleed = -1
meas tran ldo_supply avg i(vsup) from=120u to=130u
meas tran ldo_bleed avg i(vpgnd_l) from=120u to=130u
echo "ldo = $&ldo_supply $&ldo_bleed"
.endc
