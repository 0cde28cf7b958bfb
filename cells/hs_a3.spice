* A3: shunt-loop amplifier with split-range outputs to M4 (gs) and to the pass gate (lift, pull)
.subckt hs_a3 vin vss ib S R ldo_en vout lift pull gs vlow

* bias from hs_bias, 5 uA, 0.5 uA for each um of an l=4 mirror
XMbias ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ diode for the 5 uA reference; l=4 on its mirrors keeps impact ionisation out of them at 5 V

* mode pin, weak pull-down, LDO mode only within about |Vtp| of vin
XMpulldown1 ldo_en vin pdmid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.3 as=0.3 pd=2.6 ps=2.6  $ two 20 um devices in series, a few uA
XMpulldown2 pdmid vin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.3 as=0.3 pd=2.6 ps=2.6  $ holds an open pin low from power-up
XMdetect shunt ldo_en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6  $ on unless ldo_en is near vin
XMdetsink shunt nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.6 ps=2.6  $ 1 uA, loses to the detector
XMinvp ldo shunt vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6  $ ldo = not shunt
XMinvn ldo shunt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6  $ ldo = not shunt

* switched bias, off in LDO mode; the switch sits low, so it keeps its drive at the Vin floor
* every source on pbs and every sink on nsink has about 0.15 V across a resistor, which about halves
* the current mismatch of the folded sources and tails without more gate area on these lines
XMref nref ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 uA, runs in both modes
XMrefdiode nref nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.3 as=0.3 pd=2.6 ps=2.6  $ 2 uA diode
XMswitchsink nswitch nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.75 l=2 ad=1.1 as=1.1 pd=8.1 ps=8.1  $ 7.5 uA, so pbs settles in time on a 1 us input edge; more bias current here raises the ripple on the 0.5 mA floor
XMswitch pbs shunt nswitch vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6  $ open in LDO mode
XMswitchdiode pbs pbs degdiode vin sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 0.25 uA for each um of the switched sources at l=2; l=2 rather than 4 quarters the gate area that pbs must pull 1.4 V below vin on a 1 us input edge
XRswitchdiode vin degdiode vss sky130_fd_pr__res_high_po w=1.41 l=73.2  $ 17.2 kohm, 0.15 V at 8.7 uA; every source on pbs has the same drop, so its resistor is this one times 30/W
XMoff pbs shunt vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6  $ holds every switched source off in LDO mode

* NMOS bias line for the switched group
XMsinkbias nsink pbs degsinkbias vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 uA
XRsinkbias vin degsinkbias vss sky130_fd_pr__res_high_po w=0.69 l=135  $ 64 kohm
XMsinkdiode nsink nsink degsinkdiode vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.3 as=0.3 pd=2.6 ps=2.6  $ 2 uA diode, 2 uA for each um of its mirrors
XRsinkdiode degsinkdiode vss vss sky130_fd_pr__res_high_po w=0.69 l=127.8  $ 61 kohm, 0.15 V at 2.4 uA; every sink on nsink has the same drop, so its resistor is 30 kohm over its W/L

* input pair, S against R, native so it keeps working while vin sags to 1.5 V with S pulled up
XMtailS tS nsink degtS vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.4 as=2.4 pd=16.6 ps=16.6  $ 8 uA; its mismatch enters the output as it is, and a larger gate on nsink slows A3 on a 1 us input edge
XRtailS degtS vss vss sky130_fd_pr__res_high_po w=1.41 l=64.7  $ 15 kohm, about halves the tail's current mismatch
XMtailR tR nsink degtR vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.4 as=2.4 pd=16.6 ps=16.6  $ 8 uA
XRtailR degtR vss vss sky130_fd_pr__res_high_po w=1.41 l=64.7  $ matched to the S side
XRdeg tS tR vss sky130_fd_pr__res_high_po w=1.41 l=148  $ 35 kohm, Gm about 22 uS sets the shunt crossover
XMinS fS S tS vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ native, Vgs near 0.2 V leaves the tail its headroom
XMinR fR R tR vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ matched to the S side

* S tied to R, keeps the pole at S above 8 MHz
XRS S R vss sky130_fd_pr__res_high_po w=1.41 l=106  $ 25 kohm; a stiffer S keeps the equaliser from ringing in the shunt loop

* folded cascode, output on the S side
XMsrcS fS pbs degS vin sky130_fd_pr__pfet_g5v0d10v5 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 16 uA, sets the slew of gs
XRsrcS vin degS vss sky130_fd_pr__res_high_po w=2.85 l=69.1  $ 8.0 kohm, about halves the source's current mismatch; w=2.85 keeps its own mismatch small
XMsrcR fR pbs degR vin sky130_fd_pr__pfet_g5v0d10v5 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 16 uA
XRsrcR vin degR vss sky130_fd_pr__res_high_po w=2.85 l=69.1  $ matched to the S side
XMcascbias pcasc nsink degcasc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.3 as=0.3 pd=2.6 ps=2.6  $ 2 uA
XRcascbias degcasc vss vss sky130_fd_pr__res_high_po w=0.69 l=127.8  $ 61 kohm
XMcascdiode pcasc pcasc vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.3 as=0.3 pd=2.6 ps=2.6  $ Vov near 0.4 V leaves 0.25 V on the sources
XMcascS gs pcasc fS vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.6 as=4.6 pd=32.6 ps=32.6  $ output cascode
XMcascR oR pcasc fR vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.6 as=4.6 pd=32.6 ps=32.6  $ diode-side cascode
XMbotR oR oR vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.6 as=4.6 pd=32.6 ps=32.6  $ 8 uA mirror diode; 128 um2, at 8 um2 it set most of the split between two instances
XMbotS gs oR vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.6 as=4.6 pd=32.6 ps=32.6  $ matched to the diode

* integrator at gs with a zero
XRzero gs gzero vss sky130_fd_pr__res_high_po w=1.41 l=51  $ 12 kohm, zero near 5.5 MHz; at no load the loop crosses on this plateau near 5 MHz
XCgs gzero vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ 2.4 pF: shunt crossover 1.4 MHz at 2 mA load, and 4 V/us of slew at ss cold for start-up

* lift: M4 off and the current above the line; a pair on S against R takes the replica's source away
* below the line, so a gate still low at power-up does not hold M1 off
XMliftsrc liftsource pbs deglift vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 10 uA
XRliftsrc vin deglift vss sky130_fd_pr__res_high_po w=1.41 l=54.5  $ 12.8 kohm
XMliftcasc lx pcasc liftsource vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ holds liftsource high, so the native veto can never run backwards from lx
XMvetotail vetotail nsink degveto vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.5 as=1.5 pd=10.6 ps=10.6  $ 10 uA
XRvetotail degveto vss vss sky130_fd_pr__res_high_po w=1.41 l=51.5  $ 12.2 kohm
XMvetobelow liftsource R vetotail vss sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ takes the source away while the current is below the line
XMvetoabove vin S vetotail vss sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ matched to the R side
XMliftrep lx gs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.6 nf=8 ad=23.2 as=23.2 pd=176 ps=176  $ M4 over 2.5, takes the 5 uA at the line while M4 carries over 12 uA
XMliftdiode lx lx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6  $ carries what the replica cannot
XMliftmirror ly lx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ times 2
XMliftturn ly ly vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6  $ turn-round diode
XMlift lift ly vin vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.6 as=4.6 pd=32.6 ps=32.6  $ times 4, 80 uA, over twice the pull-down A1 can give

* floor on gs just under M4's threshold, so M4 takes over within 0.1 V when lift lets go
XMfloorsrc vclamp pbs degfloor vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA
XRfloorsrc vin degfloor vss sky130_fd_pr__res_high_po w=0.69 l=271  $ 128 kohm
XMfloorshift vclamp vclamp vfloor vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.7 as=1.7 pd=12.6 ps=12.6  $ 24 times the clamp density, so the floor sits just below the replica level
XMfloorrep vfloor vfloor vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.6 nf=2 ad=5.8 as=5.8 pd=44 ps=44  $ M4 over 10 at 1 uA, floor where M4 carries 10 uA
XMclamp vin vclamp gs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6  $ holds A3 at a gate where M4 carries a few uA

* pull: M4 fully on (past the gate M4 needs for 10 mA, or in triode) and the current below the line
XMpullrefsrc pullref pbs degpullref vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 5 uA
XRpullrefsrc vin degpullref vss sky130_fd_pr__res_high_po w=1.41 l=110.1  $ 25.7 kohm
XMpullref pullref pullref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 ad=0.15 as=0.15 pd=1.6 ps=1.6  $ M4 over 2000, the gate M4 needs for 10 mA, clear of 4 mA at ss cold
XMpulltail pulltail nsink degpull vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.8 as=0.8 pd=5.6 ps=5.6  $ 5 uA bounds the pull
XRpulltail degpull vss vss sky130_fd_pr__res_high_po w=0.69 l=50.4  $ 24 kohm
XMpullon py gs pulltail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ takes the tail once gs passes the reference
XMpulloff vin pullref pulltail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ matched to the gs side
XMdropsrc dropref pbs degdrop vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA into vout
XRdropsrc vin degdrop vss sky130_fd_pr__res_high_po w=0.69 l=271  $ 128 kohm
XMdropref dropref dropref vout vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6  $ one Vgs above vout
XMdroptail droptail nsink degdroptail vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.8 as=0.8 pd=5.6 ps=5.6  $ 5 uA bounds this part of the pull
XRdroptail degdroptail vss vss sky130_fd_pr__res_high_po w=0.69 l=50.4  $ 24 kohm
XMdropon py gs droptail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ M4 in triode: gs over vout by a Vgs, as with no reference
XMdropoff vin dropref droptail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ matched to the gs side
XMpulldiode py py vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6  $ carries what the detector cannot
XMpullmirror pz py vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6  $ times 2
XMpullturn pz pz vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6  $ turn-round diode
XMpull pull pz vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ times 4, 40 uA beats A1's 30 uA pull-up

* start-up boost on gs: a second native pair on S against R, undegenerated. Once its R side takes more
* than the 8 uA threshold (the current well below the line, about 40 mV from balance) the diode carries
* the excess and up to 12 uA go into gs, so M4 is on before vin overshoots on a fast input edge. Near
* balance bx sits at vin and the boost adds nothing to the shunt loop. It is enabled only while vin is
* more than a |Vtp| over vout: on the floor below the range it would pull M4 on harder than the small
* input current can follow, and the floor relaxes
XMbsttail bsttail nsink degbsttail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10 uA
XRbsttail degbsttail vss vss sky130_fd_pr__res_high_po w=1.41 l=51.5  $ 12.2 kohm
XMbstR bx R bsttail vss sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ below the line
XMbstS vin S bsttail vss sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matched to the R side
XMbstth bx pbs degboost vin sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 8 uA threshold, 0.8 of the tail
XRbstth vin degboost vss sky130_fd_pr__res_high_po w=1.41 l=68.4  $ 16 kohm
XMbstdiode bx bx vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries the excess, 2 uA at most
XMbsten bs vout vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ enable, off on the floor where vin is close to vout
XMbst gs bx bs vin sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ times 6; times 8 lets one instance of the pair grab 4.8 mA on the 1 ms ramp at ff hot

* M4 held at the gs floor while A1 reports vout well below its target. Pulled to ground instead, M4 turned fully off
* on every low-output report at the input floor, and the output then swung up to 1.97 V
XMgsoff gs vlow vfloor vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ outruns the 16 uA that A3 can put into gs
XMgsoffhard gs vlow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, loses to A3; with A3's bias gone in a dropout it takes M4 off, so M4 cannot drain the input

* M4 bleed in LDO mode
XMbleedsrc bleed ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3 uA
XMbleedrep bleed bleed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.6 ad=0.6 as=0.6 pd=4.6 ps=4.6  $ M4 over 100, 0.3 mA in M4
XMbleedsw gs ldo bleed vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6  $ closed in LDO mode only

* estimated wire loads
Cw_tS tS vss 5f
Cw_tR tR vss 5f
Cw_fS fS vss 5f
Cw_nsink nsink vss 5f
Cw_pcasc pcasc vss 5f
Cw_fR fR vss 5f
Cw_oR oR vss 5f
Cw_lx lx vss 5f
Cw_vetotail vetotail vss 5f
Cw_liftsource liftsource vss 5f
Cw_ly ly vss 5f
Cw_py py vss 5f
Cw_pz pz vss 5f
Cw_pullref pullref vss 5f
Cw_pulltail pulltail vss 5f
Cw_dropref dropref vss 5f
Cw_droptail droptail vss 5f
Cw_shunt shunt vss 5f
Cw_ldo ldo vss 5f
Cw_pbs pbs vss 5f
Cw_nref nref vss 5f
Cw_nswitch nswitch vss 5f
Cw_vclamp vclamp vss 5f
Cw_vfloor vfloor vss 5f
Cw_pdmid pdmid vss 2f
Cw_bx bx vss 5f
Cw_bs bs vss 5f
Cw_bsttail bsttail vss 5f
Cw_degdiode degdiode vss 5f
Cw_degsinkbias degsinkbias vss 5f
Cw_degS degS vss 5f
Cw_degR degR vss 5f
Cw_deglift deglift vss 5f
Cw_degfloor degfloor vss 5f
Cw_degpullref degpullref vss 5f
Cw_degdrop degdrop vss 5f
Cw_degboost degboost vss 5f
Cw_degsinkdiode degsinkdiode vss 5f
Cw_degtS degtS vss 5f
Cw_degtR degtR vss 5f
Cw_degcasc degcasc vss 5f
Cw_degveto degveto vss 5f
Cw_degpull degpull vss 5f
Cw_degdroptail degdroptail vss 5f
Cw_degbsttail degbsttail vss 5f
.ends hs_a3
