bias: hs_bias into its real loads, three supply ramps, start-up time, floor and line
.param vdd=3.3
.include cells/hs_bias.spice

* bias inputs of hs_a1, hs_a3 and hs_sense, each fed through its own probe
.subckt bias_loads vin ib_a1 ib_a3 ib_sense
Vprobe_a1 vin source_a1 0
XMbias_a1 ib_a1 ib_a1 source_a1 vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
Vprobe_a3 vin source_a3 0
XMbias_a3 ib_a3 ib_a3 source_a3 vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vprobe_sense vin source_sense 0
XMref_sense pbias pbias source_sense vin sky130_fd_pr__pfet_g5v0d10v5 w=56 l=18 nf=4 ad=16.24 as=16.24 pd=112.58 ps=112.58
XRcasc_sense pbias ib_sense 0 sky130_fd_pr__res_high_po w=0.35 l=53
.ends bias_loads

* supply ramps of 1 us, 100 us and 1 ms
Vsupply_fast supply_fast 0 PWL(0 0 1u {vdd})
Vsupply_slow supply_slow 0 PWL(0 0 100u {vdd})
Vsupply_crawl supply_crawl 0 PWL(0 0 1m {vdd})

Rsupply_fast supply_fast vin_fast 100
Cvin_fast vin_fast 0 1n
Xbias_fast vin_fast 0 a1_fast a3_fast sense_fast hs_bias
Xload_fast vin_fast a1_fast a3_fast sense_fast bias_loads

Rsupply_slow supply_slow vin_slow 100
Cvin_slow vin_slow 0 1n
Xbias_slow vin_slow 0 a1_slow a3_slow sense_slow hs_bias
Xload_slow vin_slow a1_slow a3_slow sense_slow bias_loads

Rsupply_crawl supply_crawl vin_crawl 100
Cvin_crawl vin_crawl 0 1n
Xbias_crawl vin_crawl 0 a1_crawl a3_crawl sense_crawl hs_bias
Xload_crawl vin_crawl a1_crawl a3_crawl sense_crawl bias_loads

* line: 2.2 V from 1 us, then a slow ramp to 4.7 V from 100 us to 1.1 ms
Vsupply_line supply_line 0 PWL(0 0 1u 2.2 100u 2.2 1.1m 4.7)
Rsupply_line supply_line vin_line 100
Cvin_line vin_line 0 1n
Xbias_line vin_line 0 a1_line a3_line sense_line hs_bias
Xload_line vin_line a1_line a3_line sense_line bias_loads

* Gear integration, because trapezoidal steps ring in the probe currents of the large load gates.
.option method=gear

.control
save v(vin_fast) v(vin_slow) v(vin_crawl) v(vin_line)
+ i(v.xload_fast.vprobe_a1) i(v.xload_fast.vprobe_a3) i(v.xload_fast.vprobe_sense)
+ i(v.xload_slow.vprobe_a1) i(v.xload_slow.vprobe_a3) i(v.xload_slow.vprobe_sense)
+ i(v.xload_crawl.vprobe_a1) i(v.xload_crawl.vprobe_a3) i(v.xload_crawl.vprobe_sense)
+ i(v.xload_line.vprobe_a1) i(v.xload_line.vprobe_a3) i(v.xload_line.vprobe_sense)
tran 10n 1.2m 0 1u

* Every figure is preset, so that a failed meas prints a failing number and never a stale one. A branch
* that did not start ends near zero: its ibias_ua fails, and its start-up time and floor errors are printed
* out of range.

* branch currents at the end of each ramp
foreach ramp fast slow crawl
  foreach branch a1 a3 sense
    let final = -1
    meas tran final avg i(v.xload_{$ramp}.vprobe_{$branch}) from=1.1m to=1.2m
    let value = final*1e6
    echo "ibias_ua = $&value"
  end
end

* start-up: from vin crossing 1.8 V to the last time a branch is outside 5 % of its final current
foreach ramp fast slow
  let cross_low = -1
  meas tran cross_low when v(vin_{$ramp})=1.8 rise=1
  let startup = 0
  foreach branch a1 a3 sense
    let current = i(v.xload_{$ramp}.vprobe_{$branch})
    let final = -1
    meas tran final avg current from=1.1m to=1.2m
    if final < 1e-7 or cross_low < 0
      let settle = 1.2e-3
    else
      let outside = abs(current - final) gt (0.05*final)
      let settle = vecmax(time*outside) - cross_low
    end
    if settle > startup
      let startup = settle
    end
  end
  let value = startup*1e6
  echo "startup_us = $&value"
end

* floor: each branch against its final current as the 1 ms ramp crosses 1.8 V and 2.2 V
let cross_low = -1
let cross_high = -1
meas tran cross_low when v(vin_crawl)=1.8 rise=1
meas tran cross_high when v(vin_crawl)=2.2 rise=1
let floor_low = 0
let floor_high = 0
foreach branch a1 a3 sense
  let current = i(v.xload_crawl.vprobe_{$branch})
  let final = -1
  let at_low = -1
  let at_high = -1
  meas tran final avg current from=1.1m to=1.2m
  if final < 1e-7 or cross_low < 0 or cross_high < 0
    let error_low = 100
    let error_high = 100
  else
    meas tran at_low find current at=$&cross_low
    meas tran at_high find current at=$&cross_high
    let error_low = 100*abs(at_low - final)/final
    let error_high = 100*abs(at_high - final)/final
  end
  if error_low > floor_low
    let floor_low = error_low
  end
  if error_high > floor_high
    let floor_high = error_high
  end
end
echo "floor_low_err_pct = $&floor_low"
echo "floor_high_err_pct = $&floor_high"

* line: largest change of a branch current from 2.2 to 4.7 V
let line = 0
foreach branch a1 a3 sense
  let current = i(v.xload_line.vprobe_{$branch})
  let lowest = -1
  let highest = -1
  meas tran lowest min current from=100u to=1.1m
  meas tran highest max current from=100u to=1.1m
  if lowest < 1e-7
    let spread = 100
  else
    let spread = 100*(highest - lowest)/lowest
  end
  if spread > line
    let line = spread
  end
end
echo "line_pct = $&line"
.endc
.end
