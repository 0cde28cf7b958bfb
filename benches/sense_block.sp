Humshunt hs_sense block bench: drain tracking, equaliser loop margin, current transfer, step settling
.param vdd=3.3
.include cells/hs_sense.spice

.param vsg=1.4 vsg_step=1.4
.options reltol=1e-5

* supply and bias sink
Vsup vin 0 {vdd}
Vcell vin vin_cell 0
Iib ib 0 5u

* pass and sense pair, gate set per case for the M1 current
Vgate vin gp dc {vsg} ac 0 pwl(0 {vsg} 1u {vsg} 1.01u {vsg_step})
XM1 d1 gp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=1.2 nf=400 ad=580 as=580 pd=2632 ps=2632
XM5 d5_drain gp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1.2 nf=2 ad=2.9 as=2.9 pd=13.2 ps=13.2
Vm5 d5_drain d5 0
Cw_d5 d5 0 10f

* output held by a source
Vd1 d1 0 dc 1.8 ac 0

* S as in the core: R_S to R, M6 fed through R3 and the floor devices, M7 mirroring out of S; Vs senses
* Mq's source current
XR3a vin rtop 0 sky130_fd_pr__res_high_po w=1.41 l=110
XR3b rfloor r 0 sky130_fd_pr__res_high_po w=1.41 l=550
Cw_rtop rtop 0 20f
Cw_rfloor rfloor 0 10f
XM6 r r 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=5 ad=17.4 as=17.4 pd=120.6 ps=120.6
XM7 s r 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=5 ad=17.4 as=17.4 pd=120.6 ps=120.6
XRS s r 0 sky130_fd_pr__res_high_po w=1.41 l=106
Cw_S s 0 10f
Cw_R r 0 20f
Vs sq s 0

Xsense vin_cell 0 ib d1 d5 sq r rtop rfloor hs_sense

.control
* results and loop state, kept in the const plot
let nfail = 0
let err_worst = 0
let iq_worst = 0
let pm_worst = 360
let fu_worst = 1e12
let h2_worst = 0
let settle = -1
let vdd_v = 0
let d1_now = 0
let vin_now = 0
let i_now = 0
let k = 0
let j = 0

save v(vin)
op
let const.vdd_v = v(vin)

* supply cases: vdd, and the floor for each output (1.2 V out at 2.5 V, 1.8 V out at 2.25 V)
setplot const
compose d1_list values 1.2 1.2 1.8 1.8
compose vin_list values 0 2.5 0 2.25
let vin_list[0] = vdd_v
let vin_list[2] = vdd_v
compose i_list values 2.5e-3 4e-3

* drain tracking and supply current
repeat 4
  let const.d1_now = const.d1_list[const.k]
  let const.vin_now = const.vin_list[const.k]
  alter vsup dc = $&const.vin_now
  alter vd1 dc = $&const.d1_now
  let const.j = 0
  repeat 2
    let const.i_now = const.i_list[const.j]
    save i(vd1) v(vin) v(gp)
    dc vgate 1.0 2.4 0.02
    let im1 = i(vd1)
    let vsgv = v(vin) - v(gp)
    let gate_at = -1
    meas dc gate_at find vsgv when im1=$&const.i_now
    if gate_at < 0
      let const.nfail = const.nfail + 1
      echo "sense_block: no gate voltage for $&const.i_now A at d1 = $&const.d1_now V"
    else
      alter vgate dc = $&gate_at
      save v(d5) v(d1) i(vd1) i(vcell) v(s) v(r)
      op
      let err = abs(v(d5) - v(d1))*1000
      let iq = i(vcell)*1e6
      let s_v = v(s)
      let r_v = v(r)
      echo "# vin $&const.vin_now V, d1 $&const.d1_now V, M1 $&const.i_now A: S $&s_v V, R $&r_v V, error $&err mV"
      let im_rel = abs(i(vd1)/const.i_now - 1)
      if im_rel > 0.02
        let const.nfail = const.nfail + 1
        echo "sense_block: operating point off target at d1 = $&const.d1_now V"
      end
      if err > const.err_worst
        let const.err_worst = err
      end
      if iq > const.iq_worst
        let const.iq_worst = iq
      end
    end
    let const.j = const.j + 1
  end
  let const.k = const.k + 1
end

* Loop margin from the closed loop: d5 follows the filtered d1 (d1f, after the cell's low-pass) as a
* unity follower, so T = H/(1 - H) with H = d5/d1f.
let const.k = 0
repeat 3
  if const.k = 0
    alter vsup dc = $&const.vdd_v
    alter vd1 dc = 1.8
    let const.i_now = 2.5e-3
  end
  if const.k = 1
    alter vsup dc = 2.5
    alter vd1 dc = 1.2
    let const.i_now = 4e-3
  end
  if const.k = 2
    alter vsup dc = 2.25
    alter vd1 dc = 1.8
    let const.i_now = 2.5e-3
  end
  save i(vd1) v(vin) v(gp)
  dc vgate 1.0 2.4 0.02
  let im1 = i(vd1)
  let vsgv = v(vin) - v(gp)
  let gate_at = -1
  meas dc gate_at find vsgv when im1=$&const.i_now
  if gate_at < 0
    let const.nfail = const.nfail + 1
    echo "sense_block: no gate voltage for ac case $&const.k"
  else
    alter vgate dc = $&gate_at
    save v(d5) v(xsense.d1f)
    alter vd1 acmag = 1
    ac dec 20 1k 1g
    alter vd1 acmag = 0
    let follow = v(d5)/v(xsense.d1f)
    let loop = follow/(1 - follow)
    let loop_mag = mag(loop)
    let loop_deg = 180/pi*cph(loop)
    let fu = -1
    meas ac fu when loop_mag=1 fall=1
    if fu < 0
      let const.nfail = const.nfail + 1
      echo "sense_block: no loop crossover in ac case $&const.k"
    else
      meas ac phase_fu find loop_deg at=$&fu
      let pm = 180 + phase_fu
      if pm < const.pm_worst
        let const.pm_worst = pm
      end
      if fu < const.fu_worst
        let const.fu_worst = fu
      end
    end

    * M5 current reaching S through Mq
    save i(vs) i(vm5)
    alter vgate acmag = 1
    ac dec 20 1k 10meg
    alter vgate acmag = 0
    let transfer = i(vs)/i(vm5)
    let transfer_db = db(transfer)
    let h2 = -1000
    meas ac h2 find transfer_db at=2e6
    if h2 = -1000
      let const.nfail = const.nfail + 1
      echo "sense_block: no transfer at 2 MHz in ac case $&const.k"
    else
      if abs(h2) > const.h2_worst
        let const.h2_worst = abs(h2)
      end
    end
  end
  let const.k = const.k + 1
end

* settling after a 1 % step of the M1 current at 2.5 mA
alter vsup dc = $&const.vdd_v
alter vd1 dc = 1.8
save i(vd1) v(vin) v(gp)
dc vgate 1.0 2.4 0.005
let im1 = i(vd1)
let vsgv = v(vin) - v(gp)
let gate_low = -1
let gate_high = -1
meas dc gate_low find vsgv when im1=2.5e-3
meas dc gate_high find vsgv when im1=2.525e-3
if gate_low > 0
  if gate_high > 0
    alterparam vsg = $&gate_low
    alterparam vsg_step = $&gate_high
    reset
    save i(vs)
    tran 2n 5u
    let is_now = i(vs)
    let is_before = -1
    let is_after = -1
    meas tran is_before avg is_now from=0.8u to=1u
    meas tran is_after avg is_now from=4.5u to=5u
    let band = 0.01*abs(is_after - is_before)
    let outside = abs(is_now - is_after) - band
    let last_out = -1
    meas tran last_out when outside=0 cross=last
    if last_out > 1e-6
      let const.settle = (last_out - 1e-6)*1e6
    end
  end
end

setplot const
if settle < 0
  let nfail = nfail + 1
  echo "sense_block: step settling not measured"
end
echo "sense_err_mv = $&err_worst"
echo "sense_iq_ua = $&iq_worst"
if pm_worst < 360
  let fu_mhz = fu_worst/1e6
  echo "sense_pm_deg = $&pm_worst"
  echo "sense_fu_mhz = $&fu_mhz"
end
echo "sense_transfer_2mhz_db = $&h2_worst"
if settle > 0
  echo "sense_settle_us = $&settle"
end
echo "sense_failures = $&nfail"
.endc
.end
