* Humshunt stability: the probed top and its application circuits, included by stability.py
* the top's wiring with a probe in each loop wire: a 0 V source whose + side is the driving side,
* and a current source into that side; the control block sets one probe's AC magnitude at a time
.subckt humshunt_probed vin vout vref ldo_en vss pgnd
xbias vin vss ib_a1 ib_a3 ib_sense hs_bias
xa1 vin vss ib_a1 vref fbin fb vout gp vlow hs_a1
xa3 vin vss ib_a3 S R ldo_en vout lift pull gs vlow hs_a3
xsense vin vss ib_sense d1 d5 S R Rtop Rfloor hs_sense
xcore vin gp d1 d5 vout gscore S R Rtop Rfloor vss pgnd hs_core
Vprobe_d1 d1 vout DC 0 AC 0
Iprobe_d1 0 d1 DC 0 AC 0
Vprobe_gs gs gscore DC 0 AC 0
Iprobe_gs 0 gs DC 0 AC 0
Vprobe_fb fb fbin DC 0 AC 0
Iprobe_fb 0 fb DC 0 AC 0
Vprobe_lift lift gp DC 0 AC 0
Iprobe_lift 0 lift DC 0 AC 0
Vprobe_pull pull gp DC 0 AC 0
Iprobe_pull 0 pull DC 0 AC 0
.ends humshunt_probed

* application circuit, current-fed, one instance
* gload serves the overload case alone, because a sink above the input current has no operating point
.subckt app_single vout iin=3m iload=0 gload=0 vrefdc=0.9
Iin 0 src DC {iin}
Csrc src 0 1n
Rsrc src 0 1meg
Vpin src vin 0
Vref vrs 0 {vrefdc}
Rref vrs vref 10k
Cref vref 0 1p
Cen en 0 2p
Vpgnd pgnd 0 0
xdut vin vout vref en 0 pgnd humshunt_probed
XCout vout 0 sky130_fd_pr__cap_mim_m3_1 w=224 l=224
Iload vout 0 DC {iload}
Gload vout 0 vout 0 {gload}
.ends app_single

* the parallel pair on one vin node, 1.8 V and 1.2 V
.subckt app_pair vouta voutb iin=6m iload=0
Iin 0 src DC {iin}
Csrc src 0 1n
Rsrc src 0 1meg
Vpina src vina 0
Vpinb src vinb 0
Vrefa vrsa 0 0.9
Rrefa vrsa vrefa 10k
Crefa vrefa 0 1p
Vrefb vrsb 0 0.6
Rrefb vrsb vrefb 10k
Crefb vrefb 0 1p
Cena ena 0 2p
Cenb enb 0 2p
Vpgnda pgnda 0 0
Vpgndb pgndb 0 0
xa vina vouta vrefa ena 0 pgnda humshunt_probed
xb vinb voutb vrefb enb 0 pgndb humshunt_probed
XCouta vouta 0 sky130_fd_pr__cap_mim_m3_1 w=224 l=224
XCoutb voutb 0 sky130_fd_pr__cap_mim_m3_1 w=224 l=224
Iloada vouta 0 DC {iload}
Iloadb voutb 0 DC {iload}
.ends app_pair

* plain LDO mode, vin from vdd through its source resistance
.subckt app_ldo vout iload=0
Vsup sup 0 DC {vdd}
Rsup sup vin 1
Vref vrs 0 0.9
Rref vrs vref 10k
Cref vref 0 1p
Vpgnd pgnd 0 0
xdut vin vout vref vin 0 pgnd humshunt_probed
XCout vout 0 sky130_fd_pr__cap_mim_m3_1 w=224 l=224
Iload vout 0 DC {iload}
.ends app_ldo
