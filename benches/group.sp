Humshunt group: three instances, 1.8, 1.5 and 1.2 V, on one input node
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

* 0 to 9 mA in 1 us, then held. Each group is named by its loads on the 1.8, 1.5 and 1.2 V members
* (0 or 2 mA) and has its own source.
Vin iset 0 PWL(0 0 1u 9)
Vrefa vrsa 0 0.9
Vrefb vrsb 0 0.75
Vrefc vrsc 0 0.6
Vload0 lset0 0 0
Vload2 lset2 0 2

* the 1.5 V member's load knee sits near half its output, as the other two do
xsrc000 vin000 iset app_source
xa000 vin000 va000 vrsa lset0 app_member vknee=1.0
xb000 vin000 vb000 vrsb lset0 app_member vknee=0.8
xc000 vin000 vc000 vrsc lset0 app_member vknee=0.6
xsrc222 vin222 iset app_source
xa222 vin222 va222 vrsa lset2 app_member vknee=1.0
xb222 vin222 vb222 vrsb lset2 app_member vknee=0.8
xc222 vin222 vc222 vrsc lset2 app_member vknee=0.6
xsrc200 vin200 iset app_source
xa200 vin200 va200 vrsa lset2 app_member vknee=1.0
xb200 vin200 vb200 vrsb lset0 app_member vknee=0.8
xc200 vin200 vc200 vrsc lset0 app_member vknee=0.6
xsrc002 vin002 iset app_source
xa002 vin002 va002 vrsa lset0 app_member vknee=1.0
xb002 vin002 vb002 vrsb lset0 app_member vknee=0.8
xc002 vin002 vc002 vrsc lset2 app_member vknee=0.6

.control
save i(v.xa000.vpin) i(v.xb000.vpin) i(v.xc000.vpin) i(v.xa222.vpin) i(v.xb222.vpin) i(v.xc222.vpin)
+ i(v.xa200.vpin) i(v.xb200.vpin) i(v.xc200.vpin) i(v.xa002.vpin) i(v.xb002.vpin) i(v.xc002.vpin)
+ v(va000) v(vb000) v(vc000) v(va222) v(vb222) v(vc222) v(va200) v(vb200) v(vc200) v(va002) v(vb002) v(vc002)
tran 10n 40u

* A failed measure keeps its old value, so each one starts from a value that fails its row.
compose targets values 1.8 1.5 1.2
foreach group 000 222 200 002
  let index = 0
  foreach member a b c
    let target = targets[$&index]
    let settled = 0
    meas tran settled avg v(v{$member}{$group}) from=35u to=40u
    let peakpct = 100*(vecmax(v(v{$member}{$group})) - target)/target
    let settledpct = 100*(settled - target)/target
    echo "peak_pct = $&peakpct"
    echo "settled_pct = $&settledpct"
    let index = index + 1
  end

  * ramp peak and split
  let peaka = vecmax(i(v.xa{$group}.vpin))
  let peakb = vecmax(i(v.xb{$group}.vpin))
  let peakc = vecmax(i(v.xc{$group}.vpin))
  let rampma = 1000*max(max(peaka, peakb), peakc)
  echo "ramp_peak_ma = $&rampma"

  let ia = 1
  let ib = 0
  let ic = 0
  meas tran ia avg i(v.xa{$group}.vpin) from=35u to=40u
  meas tran ib avg i(v.xb{$group}.vpin) from=35u to=40u
  meas tran ic avg i(v.xc{$group}.vpin) from=35u to=40u
  let share = 100*max(max(ia, ib), ic)/(ia + ib + ic)
  echo "share_max_pct = $&share"
end
.endc
.end
