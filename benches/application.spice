* Humshunt application circuit, shared by the testbenches

* One current-fed instance. Input current follows node iset and load current node lset (1 V for 1 mA);
* the load is a resistor below vknee and a current sink above it. vrs is the reference before its 10 kohm,
* and en the mode pin with its 2 pF (leave it unconnected elsewhere for an open pin).
.subckt app_shunt vin vout vrs iset lset en vknee=1.0
Bin 0 src I = 1m*v(iset)
Csrc src 0 1n
Rsrc src 0 1meg
Vpin src vin 0
Rref vrs vref 10k
Cref vref 0 1p
Cen en 0 2p
Vpgnd pgnd 0 0
xdut vin vout vref en 0 pgnd humshunt
XCout vout 0 sky130_fd_pr__cap_mim_m3_1 w=224 l=224
Bload vout 0 I = 1m*v(lset)*min(1, max(v(vout), 0)/{vknee})
.ends app_shunt

* One instance of a parallel group: its own reference, load and output capacitor, fed at vin by the group's source
.subckt app_member vin vout vrs lset vknee=1.0
Vpin vin vdut 0
Rref vrs vref 10k
Cref vref 0 1p
Cen en 0 2p
Vpgnd pgnd 0 0
xdut vdut vout vref en 0 pgnd humshunt
XCout vout 0 sky130_fd_pr__cap_mim_m3_1 w=224 l=224
Bload vout 0 I = 1m*v(lset)*min(1, max(v(vout), 0)/{vknee})
.ends app_member

* The group's input: current from node iset (1 V for 1 mA) with the minimum decoupling
.subckt app_source vin iset
Bin 0 vin I = 1m*v(iset)
Csrc vin 0 1n
Rsrc vin 0 1meg
.ends app_source

* One instance in plain LDO mode: vin from the supply node sup through 1 ohm, ldo_en on vin,
* the same reference network, output capacitor and load as the current-fed instance
.subckt app_ldo sup vin vout vrs lset vknee=1.0
Rsup sup vin 1
Rref vrs vref 10k
Cref vref 0 1p
Vpgnd pgnd 0 0
xdut vin vout vref vin 0 pgnd humshunt
XCout vout 0 sky130_fd_pr__cap_mim_m3_1 w=224 l=224
Bload vout 0 I = 1m*v(lset)*min(1, max(v(vout), 0)/{vknee})
.ends app_ldo
