* Beta-multiplier current reference on vin, 5 uA a branch
.subckt hs_bias vin vss ib_a1 ib_a3 ib_sense

* pmos mirror with self-biased cascode
Xmirror_in pmid_in pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ low Vsg for early start
Xmirror_out pmid_out pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ matches mirror_in
Xcascode_in pgate pcas pmid_in vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ L 2 keeps the gates that the start-up charges small
Xcascode_out ngate pcas pmid_out vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches cascode_in
Xres_cascode pgate pcas vss sky130_fd_pr__res_high_po w=0.69 l=130 $ 0.3 V cascode bias keeps the mirror pair saturated

* nmos pair, 1 to 4
Xdiode ngate ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ long L, moderate inversion
Xwide1 pcas ngate degen vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ unit of diode
Xwide2 pcas ngate degen vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ unit of diode
Xwide3 pcas ngate degen vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ unit of diode
Xwide4 pcas ngate degen vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ unit of diode
Xres_degen degen vss vss sky130_fd_pr__res_high_po w=1.41 l=106 $ 25 kohm sets 5 uA

* outputs
Xout_a1 ib_a1 ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ unit of diode
Xout_a3 ib_a3 ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ unit of diode
Xout_sense ib_sense ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ unit of diode

* start-up
Xpull1 kick1 ngate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 80 um in all, under 1 uA on
Xpull2 kick2 ngate kick1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ series stack
Xpull3 kick3 ngate kick2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ series stack
Xpull4 kick ngate kick3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ series stack
Xcouple kick vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ lifts kick on fast ramps
Xsense kick ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ unit, outsinks the pull-up
Xkick pcas kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of uA when kicked

* wire load
Cpgate pgate vss 4f
Cpcas pcas vss 5f
Cpmid_in pmid_in vss 2f
Cpmid_out pmid_out vss 2f
Cngate ngate vss 6f
Cdegen degen vss 2f
Ckick kick vss 2f
Ckick1 kick1 vss 1f
Ckick2 kick2 vss 1f
Ckick3 kick3 vss 1f
.ends hs_bias
