Humshunt slow ramp: two sharing pairs on a 0 to 6 mA input ramp of 1 ms
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

* 1.8 V instance unloaded, 1.2 V instance at 2 mA. Of the four patterns with 0 or 2 mA on each, this one and
* the unloaded pair are the two that peak above 4 mA at tt and ff_hot, and the loaded neighbour makes it the
* case where a grabbing instance starves a load.
Vin iset 0 PWL(0 0 1m 6)
Vrefa vrsa 0 0.9
Vrefb vrsb 0 0.6
Vload0 lset0 0 0
Vload2 lset2 0 2
xsrc vin iset app_source
xa vin va vrsa lset0 app_member vknee=1.0
xb vin vb vrsb lset2 app_member vknee=0.6

* the same pair unloaded on its own input, with no load to hold its outputs down; its pin currents are printed
* apart as unloaded_peak_ma and judged by no row
xsrcu vinu iset app_source
xc vinu vc vrsa lset0 app_member vknee=1.0
xd vinu vd vrsb lset0 app_member vknee=0.6

* peak pin current over the ramp and the 20 us hold, split and outputs at the end of the hold
.control
save i(v.xa.vpin) i(v.xb.vpin) i(v.xc.vpin) i(v.xd.vpin) v(va) v(vb) v(vc) v(vd)
tran 100n 1.02m
let peaka = 1
let peakb = 1
let ia = 1
let ib = 0
let vhigh = -1
let vlow = -1
meas tran peaka max i(v.xa.vpin)
meas tran peakb max i(v.xb.vpin)
meas tran ia avg i(v.xa.vpin) from=1.01m to=1.02m
meas tran ib avg i(v.xb.vpin) from=1.01m to=1.02m
meas tran vhigh avg v(va) from=1.01m to=1.02m
meas tran vlow avg v(vb) from=1.01m to=1.02m
let peakama = peaka*1000
let peakbma = peakb*1000
let share = 100*max(ia, ib)/(ia + ib)
echo "peak_ma = $&peakama"
echo "peak_ma = $&peakbma"
echo "share_max_pct = $&share"
echo "vout_high_v = $&vhigh"
echo "vout_low_v = $&vlow"

* output peaks of both pairs over the ramp and the hold
let peak18 = max(vecmax(v(va)), vecmax(v(vc)))
let peak12 = max(vecmax(v(vb)), vecmax(v(vd)))
echo "vout_peak_1v8_v = $&peak18"
echo "vout_peak_1v2_v = $&peak12"
let peakc = vecmax(i(v.xc.vpin))*1000
let peakd = vecmax(i(v.xd.vpin))*1000
echo "unloaded_peak_ma = $&peakc"
echo "unloaded_peak_ma = $&peakd"

* largest instantaneous split while the pins carry more than 1 mA together (no row)
let pina = i(v.xa.vpin)
let pinb = i(v.xb.vpin)
let counted = (pina + pinb) gt 1m
let larger = (pina gt pinb)*pina + (pina le pinb)*pinb
let ramp_share = 100*vecmax(counted*larger/(counted*(pina + pinb) + 1 - counted))
echo "ramp_share_max_pct = $&ramp_share"
.endc
.end
