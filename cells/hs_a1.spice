* A1: two-stage Miller error amplifier of the LDO loop, with its divider and Miller capacitor
.subckt hs_a1 vin vss ib vref fbin fb vout gp vlow

* bias from hs_bias, 5 uA
XMbias ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ diode for the 5 uA reference
XMtail tail ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 10 uA tail; l=2 keeps the bias gates small, so A1 wakes within a 1 us input edge

* soft start: a second reference device whose gate ramps at 0.075 V/us from power-up; the lower of the
* two gates wins, so vout follows the ramp instead of overshooting while M1 charges 100 pF
XMsoftsrc soft ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=4 ad=0.7 as=0.7 pd=5.58 ps=5.58  $ 0.375 uA; at 0.2 V/us the 1.2 V output of a pair overshot where the ramp ends
XCsoft soft vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF, 0.9 V in 12 us
XMinsoft na soft tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matched to the vref device

* supply detector: current flows once vin clears Vsg + Vgs, about where A1 and A3 wake up
XMdetp detp detp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ diode, also the mirror input; wide, so the detector conducts under the floor that R3's floor devices hold while vout is low (ss cold)
XRdet detp detn vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200 kohm, 1 uA at 0.2 V over the threshold
XMdetn detn detn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ diode, also the mirror input

* M1 held off until the detector conducts; weak pull-down on the hold gate so it is on from 0 V
XMholdsrc hold detp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ four times the detector current lifts the hold gate
XMholdpd1 hold vin hold2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 80 um in four, about 1 uA at 4.7 V, ff cold
XMholdpd2 hold2 vin hold3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ series stack
XMholdpd3 hold3 vin hold4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ series stack
XMholdpd4 hold4 vin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ series stack
XMhold gp hold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ outruns A1's 30 uA and the 40 uA pull

* soft start re-armed while the detector is off
XMarmsnk arm detn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pulls arm low once vin is good; 0.4 of the detector, so the soft start is re-armed in a dropout at tt although the hold is released under the ss_cold floor
XMarmpu1 arm vss arm2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 80 um in four, about 1 uA at 4.7 V, ff cold
XMarmpu2 arm2 vss arm3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ series stack
XMarmpu3 arm3 vss arm4 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ series stack
XMarmpu4 arm4 vss vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ series stack
XMarm soft arm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6  $ empties Csoft

* dropout: vin within a |Vtp| of vout, or under it
XMdropsense fine vout vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ on while vin is more than a |Vtp| over vout
XMdroppd1 fine vin drop2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 80 um in four, under 1 uA
XMdroppd2 drop2 vin drop3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ series stack
XMdroppd3 drop3 vin drop4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ series stack
XMdroppd4 drop4 vin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ series stack
XRtrk vlow trk vss sky130_fd_pr__res_high_po w=0.35 l=90  $ 500 kohm, vlow onto the track gate
XMtrkoff trk fine vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the track off outside a dropout, as in an overload

* soft start following vout down: while vlow reports vout well low in a dropout, soft is tied to fb, so the
* output ramps back up from where it fell. This works where the detector above still conducts (ff hot) and
* where vin falls too far for it (ss hot)
XMsofttrack soft trk fbin vss sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ native, so vlow near 1.3 V still turns it on in a dropout

* first stage, PMOS pair into diode loads
XMinref na vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide for gm near weak inversion
XMinfb nb fbin tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matched to the vref side
XMloada na na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ diode load; l=3 lowers its share of the offset, and at l=4 A1 woke too slowly for a group on a 1 us edge
XMloadb nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matched to the vref side

* vout low: vlow rises to vin once the vref side carries under a quarter of its share, about 140 mV of error
* on vout, and A3 then holds M4 at its floor. Without it an instance whose floor followed a collapsed vout could sit with
* M1 and M4 both on and take the pair's current (1 ms ramp, ff hot)
XMlowsense vlow na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of the vref side, 5 uA at balance
XMlowth vlow ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.25 uA threshold

* second stage, drive bounded to 3 times the tail both ways
XMdown gp nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=3 nf=3 ad=5.22 as=5.22 pd=37.74 ps=37.74  $ pulls gp down, mirror 3 of nb in fingers of the diode's width
XMturn nc na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=3 nf=3 ad=5.22 as=5.22 pd=37.74 ps=37.74  $ mirror 3 of na in fingers of the diode's width
XMturnp nc nc vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ turns the vref side round to vin; l=2 keeps nc fast at power-up
XMup gp nc vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ pulls gp up, matched to the turn-round diode

* divider R1 = R2, vout = 2 vref
XR1 vout fb vss sky130_fd_pr__res_high_po w=1.41 l=381  $ 88 kohm, 10 uA at 1.8 V
XR2 fb vss vss sky130_fd_pr__res_high_po w=1.41 l=381  $ equal to R1

* M1's gate pulled up on fast input edges, where A1's 30 uA cannot slew it; at a steady vin the edge diode
* carries nothing, so the loops do not see it
XCedge vin edge sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, 2 uA at 4 V/us
XMedgediode edge edge vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ takes the edge current
XMedgemirror ez edge vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ times 4
XMedgeturn ez ez vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ turn-round diode
XMedgeup gp ez vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ times 4, 32 uA at 4 V/us; times 6 held a group of three but let one of a sharing pair reach 4.15 mA

* line feed-forward: in regulation gp must ride on vin, so Cm needs Cm dVin/dt, which A1 would give only from
* an error on vout. The sense node ff sits in class AB on 9 pF from vin, between its diode (rising vin) and a
* follower (falling vin). The follower's drain pulls gp down itself, and the diode's copy draws the same
* current out of nc, so XMup pushes it back into gp: the two rest currents cancel at gp with one mirror
* between them, and an edge reaches gp at the current in the capacitor. The finished soft start steers both
* paths from vin onto nc and gp together, so they stay off at power-up and after a re-arm. The sense node
* keeps its rest current while they are off, because 9 pF left at a diode alone would start the follower far
* above its rest and pull gp down when the paths open
XCff vin ff sky130_fd_pr__cap_mim_m3_1 w=67.1 l=67.1  $ 9 pF, about Cm
XMffsrc ffbias ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ replica current, a ninth of the sense node's rest current
XMffreptop ffbias ffbias ffrep vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ replica of one finger of the follower
XMffrepbot ffrep ffrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ replica of one finger of the sense diode
XMffdiode ff ff vss vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=1 nf=9 ad=20.9 as=20.9 pd=149.2 ps=149.2  $ sinks the rising edge current; nine replica fingers, near 8 uA at rest, so the 9 pF node answers within an edge
XMfollow ffd ffbias ff vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=1 nf=9 ad=20.9 as=20.9 pd=149.2 ps=149.2  $ sources the falling edge current
XMrisemirror ffm ff vss vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=1 nf=9 ad=20.9 as=20.9 pd=149.2 ps=149.2  $ times 1 out of nc; wide, so it matches the diode
XMrisecasc ffu ffbias ffm vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=1 nf=9 ad=20.9 as=20.9 pd=149.2 ps=149.2  $ copy of the follower, so the copy sees the diode's drain voltage
XMenlow enlow soft vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter on soft; l=4 bounds its crossing current
XMenhigh enlow soft vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter on soft
XMonlow ffon enlow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second inverter, whose sharper edge changes both paths over together
XMonhigh ffon enlow vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second inverter
XMrisegate nc ffon ffu vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ open once ffon is up; on vin, so its source follows the cascode
XMfallgate gp ffon ffd vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ open with the rising path
XMrisedump ffu ffon vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ takes the copy's current to vin while the paths are off
XMfalldump ffd ffon vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ takes the follower's current to vin while the paths are off

* Miller capacitor, the only one in the compensation
XCm vout gp sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ 9.8 pF, splits the gp and vout poles

* estimated wire loads
Cw_tail tail vss 5f
Cw_na na vss 5f
Cw_nb nb vss 5f
Cw_nc nc vss 5f
Cw_fb fb vss 10f
Cw_soft soft vss 5f
Cw_detp detp vss 3f
Cw_detn detn vss 3f
Cw_hold hold vss 3f
Cw_arm arm vss 3f
Cw_hold2 hold2 vss 1f
Cw_hold3 hold3 vss 1f
Cw_hold4 hold4 vss 1f
Cw_arm2 arm2 vss 1f
Cw_arm3 arm3 vss 1f
Cw_arm4 arm4 vss 1f
Cw_vlow vlow vss 5f
Cw_edge edge vss 3f
Cw_ez ez vss 3f
Cw_fine fine vss 3f
Cw_trk trk vss 3f
Cw_drop2 drop2 vss 1f
Cw_drop3 drop3 vss 1f
Cw_drop4 drop4 vss 1f
Cw_ff ff vss 3f
Cw_ffbias ffbias vss 2f
Cw_ffrep ffrep vss 2f
Cw_ffd ffd vss 3f
Cw_ffu ffu vss 3f
Cw_ffm ffm vss 2f
Cw_ffon ffon vss 3f
Cw_enlow enlow vss 2f
.ends hs_a1
