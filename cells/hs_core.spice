* Humshunt power stage: pass and sense pair, reference branch, shunt device
.subckt hs_core vin gp d1 d5 vout gs S R vfl vss pgnd

* pass and sense pair, one 5 um finger a unit, k = 200 by count
XM1 d1 gp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=1.2 nf=400 ad=580 as=580 pd=2632 ps=2632  $ 400 units, Vdsat about 0.3 V at 2.5 mA keeps it saturated at Vin 2.3 V
XM5 d5 gp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1.2 nf=2 ad=2.9 as=2.9 pd=13.2 ps=13.2  $ 2 units at the array centre, L 1.2 um for 2 % mismatch

* reference branch: Iref = (Vin - Vgs6)/R3 on the line. Below it the two floor devices saturate and
* hold Rtop at the higher of Vgs6 + Vsg and vout + n Ut ln(ratio), so Iref = (Vin - Rtop)/R3a falls away
* steeply and the input stays at the larger of the line and the floor
XR3a vin Rtop vss sky130_fd_pr__res_high_po w=1.41 l=107  $ 25 kohm of R3, sets the slope of the floor
XMfloorgs Rmid R Rtop Rtop sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=8 ad=29 as=29 pd=216 ps=216  $ floor near Vgs6 + Vsg while vout is still low, wide so it is in deep triode on the line
XMfloor Rfloor vfl Rmid Rmid sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=4 ad=14.5 as=14.5 pd=108 ps=108  $ floor just over vout, gate from hs_sense; wide for a sharp knee
XR3b Rfloor R vss sky130_fd_pr__res_high_po w=1.41 l=550  $ the other 127 kohm of R3
XM6 R R vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=5 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ 300 um2, Vov about 0.17 V so S stays near 0.9 V
XM7 S R vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=5 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ 300 um2, matched to M6

* shunt device on its own ground
XM4 vout gs pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.6 nf=20 ad=58 as=58 pd=440 ps=440  $ 4 mA at 1.3 V gate in saturation, 4 mA at 0.2 V drain when fully on

* estimated wire loads
Cw_gp gp vss 50f
Cw_d5 d5 vss 10f
Cw_S S vss 10f
Cw_R R vss 20f
Cw_Rtop Rtop vss 20f
Cw_Rfloor Rfloor vss 10f
Cw_Rmid Rmid vss 10f
Cw_gs gs vss 30f
.ends hs_core
