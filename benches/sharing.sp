Humshunt sharing: two instances, 1.8 V and 1.2 V, on one input node
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

* 0 to 6 mA in 1 us into both; each pair has its own loads (0 or 2 mA on each instance)
Vin iset 0 PWL(0 0 1u 6)
Vrefa vrsa 0 0.9
Vrefb vrsb 0 0.6
Vload0 lset0 0 0
Vload2 lset2 0 2
xsrc00 vin00 iset app_source
xa00 vin00 va00 vrsa lset0 app_member vknee=1.0
xb00 vin00 vb00 vrsb lset0 app_member vknee=0.6
xsrc20 vin20 iset app_source
xa20 vin20 va20 vrsa lset2 app_member vknee=1.0
xb20 vin20 vb20 vrsb lset0 app_member vknee=0.6
xsrc02 vin02 iset app_source
xa02 vin02 va02 vrsa lset0 app_member vknee=1.0
xb02 vin02 vb02 vrsb lset2 app_member vknee=0.6
xsrc22 vin22 iset app_source
xa22 vin22 va22 vrsa lset2 app_member vknee=1.0
xb22 vin22 vb22 vrsb lset2 app_member vknee=0.6

.control
save i(v.xa00.vpin) i(v.xb00.vpin) i(v.xa20.vpin) i(v.xb20.vpin) i(v.xa02.vpin) i(v.xb02.vpin) i(v.xa22.vpin) i(v.xb22.vpin)
+ v(va00) v(vb00) v(va20) v(vb20) v(va02) v(vb02) v(va22) v(vb22) v(vin00)
tran 10n 30u
foreach pair 00 20 02 22
  meas tran ia avg i(v.xa{$pair}.vpin) from=25u to=30u
  meas tran ib avg i(v.xb{$pair}.vpin) from=25u to=30u
  let share = 100*max(ia, ib)/(ia + ib)
  echo "share_max_pct = $&share"

  let va = 0
  let vb = 0
  meas tran va avg v(va{$pair}) from=25u to=30u
  meas tran vb avg v(vb{$pair}) from=25u to=30u
  echo "vout_1v8_v = $&va"
  echo "vout_1v2_v = $&vb"

  meas tran peaka max i(v.xa{$pair}.vpin)
  meas tran peakb max i(v.xb{$pair}.vpin)
  let peakama = peaka*1000
  let peakbma = peakb*1000
  echo "ramp_peak_ma = $&peakama"
  echo "ramp_peak_ma = $&peakbma"

  let peakva = vecmax(v(va{$pair}))
  let peakvb = vecmax(v(vb{$pair}))
  echo "peak_1v8_v = $&peakva"
  echo "peak_1v2_v = $&peakvb"
end

* the datasheet's sharing curves, both instances unloaded
set wr_singlescale
set wr_vecnames
wrdata sharing_curves.dat i(v.xa00.vpin) i(v.xb00.vpin) v(va00) v(vb00) v(vin00)
.endc
.end
