* Drain equaliser: Mq passes M5's current into S, its gate driven so that M5's drain follows M1's
.subckt hs_sense vin vss ib d1 d5 S R Rtop Rfloor

* bias from the 5 uA sink
XMref pbias pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=56 l=18 nf=4 ad=16.24 as=16.24 pd=112.58 ps=112.58  $ four fold units, Vov 0.3 V keeps the fold offset low
XRcasc pbias ib vss sky130_fd_pr__res_high_po w=0.35 l=53  $ 50 kohm, cascode gate 0.25 V below pbias
XMfeed nbias pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 0.55 uA for the nmos bias
XMnbias nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail reference
XMtail tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2 uA, still saturated at d1 = 1.2 V, ss cold

* d1 through a 400 kHz low-pass: d5 must not chase fast swings of vout, or the charge that moves
* d5 enters the S current at the shunt loop's crossover (seen as a resonance in the lift loop)
XRfilter d1 d1f vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200 kohm
XCfilter d1f vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF

* dropout clamp: d1f stays about 0.15 V under vin, so with M1 in dropout d5 sits lower than d1, M5 reads high
* and the shunt loop backs off, instead of the equaliser pulling Mq off as d1 nears vin
XRclamp vin ctop vss sky130_fd_pr__res_high_po w=0.35 l=50  $ 50 kohm; with the weak-inversion pair below it the clamp starts about 0.15 V under vin
XMcdiode cb cb ctop ctop sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA diode
XMcsink cb nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA
XMclamp vss cb d1f d1f sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to the diode, sinks the filter current once d1f nears ctop

* floor reference, one Vsg under M1's drain
XMfdiode vfl vfl d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=4 ad=14.5 as=14.5 pd=108 ps=108  $ the floor PMOS's unit at about a tenth of its current density, so the floor sits n Ut ln(ratio) over vout and gains offset when hot
XMfsink vfl nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.55 uA

* input floor in series with R3, between its two parts. Below the line the two devices saturate and hold
* Rtop at the higher of Vgs6 + Vsg and vout + n Ut ln(ratio), so Iref = (Vin - Rtop)/R3a falls away steeply
* and the input stays at the larger of the line and the floor
XMfloorgs Rmid R Rtop Rtop sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=16 ad=58 as=58 pd=432 ps=432  $ floor near Vgs6 + Vsg while vout is still low; at w=200 its knee reached 2.5 mA at ss, -40 C, resistors low
XMfloor Rfloor vfl Rmid Rmid sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=4 ad=14.5 as=14.5 pd=108 ps=108  $ floor just over vout, placed next to its reference diode; wide for a sharp knee

* input pair, d5 on the mirror side
XMinl foldl d5 tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ weak inversion, 0.65 mV sigma, larger costs phase margin
XMinr foldr d1f tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matched to XMinl

* folded cascode
XMfoldl foldl pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=18 l=18 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ 1.6 uA, Vov 0.3 V halves its offset weight
XMfoldr foldr pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=18 l=18 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ matched to XMfoldl
XMcascl mirror ib foldl vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 0.6 uA in weak inversion
XMcascr eq ib foldr vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ eq reaches vin - 0.3 V
XMmirl mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ Vov 0.33 V, small gate keeps its pole at 8 MHz
XMmirr eq mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to XMmirl

* Miller capacitor across Mq, top plate on d5
XCc d5 eq sky130_fd_pr__cap_mim_m3_1 w=23 l=23  $ 1.06 pF, crossover 1.9 to 3.2 MHz

* pass device, M5's drain to S
XMq d5 eq S vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ native, so eq stays below vin with a 1.8 V output at the Vin floor

* estimated wire loads
Cw_pbias pbias vss 10f
Cw_nbias nbias vss 3f
Cw_tail tail vss 5f
Cw_foldl foldl vss 5f
Cw_foldr foldr vss 5f
Cw_mirror mirror vss 3f
Cw_eq eq vss 5f
Cw_ctop ctop vss 3f
Cw_cb cb vss 3f
Cw_Rmid Rmid vss 10f
Cw_vfl vfl vss 5f
.ends hs_sense
