* Humshunt power stage: pass and sense pair, reference branch, shunt device
.subckt hs_core vin gp d1 d5 vout gs S R Rtop Rfloor vss pgnd

* pass and sense pair, one 5 um finger a unit, k = 200 by count
XM1 d1 gp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=1.2 nf=400 ad=580 as=580 pd=2632 ps=2632  $ 400 units, Vdsat about 0.3 V at 2.5 mA keeps it saturated at Vin 2.3 V
XM5 d5 gp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1.2 nf=2 ad=2.9 as=2.9 pd=13.2 ps=13.2  $ 2 units at the array centre, L 1.2 um for 2 % mismatch

* reference branch: R3 in twelve equal 55 um segments, Iref = (Vin - Vgs6)/R3 on the line; the input
* floor devices sit between Rtop and Rfloor in hs_sense
XR3a vin Rtop vss sky130_fd_pr__res_high_po w=1.41 l=110  $ two segments, 26 kohm, sets the slope of the floor
XR3b Rfloor R vss sky130_fd_pr__res_high_po w=1.41 l=550  $ ten segments, the rest of R3
XM6 R R vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=5 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ 300 um2, Vov about 0.17 V so S stays near 0.9 V
XM7 S R vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=5 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ 300 um2, matched to M6

* shunt device on its own ground
XM4 vout gs pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.6 nf=20 ad=58 as=58 pd=440 ps=440  $ 4 mA at 1.3 V gate in saturation, 4 mA at 0.2 V drain when fully on

.ends hs_core
