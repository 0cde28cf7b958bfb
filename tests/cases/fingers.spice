* three fingers of one device, one written the other way round, a dummy and a second device
.subckt pair vin gp d1 d5 vss
X0 d1 gp vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5.4 as=2 ps=6.4 w=5 l=1.2
X1 vin gp d1 vin sky130_fd_pr__pfet_g5v0d10v5 ad=2 pd=6.4 as=1 ps=5.4 w=5 l=1.2
X2 d1 gp vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5.4 as=2 ps=6.4 w=5 l=1.2
X3 vin vin vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5.4 as=480 ps=2.592k w=5 l=1.2
X4 d5 gp vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=1.2
X5 vin d1 vss sky130_fd_pr__res_high_po_1p41 l=55
C0 d1 vss 1.5f
.ends pair
