bias: hs_bias start-up from a fast and a slow supply ramp
.param vdd=3.3
.include cells/hs_bias.spice

* fast ramp, 0 to vdd in 1 us
Vsupply_fast supply_fast 0 PWL(0 0 1u {vdd})
Rsupply_fast supply_fast vin_fast 100
Cvin_fast vin_fast 0 1n
Xbias_fast vin_fast 0 a1_fast a3_fast sense_fast hs_bias
Vprobe_fast vin_fast source_fast 0
Xload_a1_fast a1_fast a1_fast source_fast vin_fast sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_a3_fast a3_fast a3_fast vin_fast vin_fast sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_sense_fast sense_fast sense_fast vin_fast vin_fast sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slow ramp, 0 to vdd in 100 us
Vsupply_slow supply_slow 0 PWL(0 0 100u {vdd})
Rsupply_slow supply_slow vin_slow 100
Cvin_slow vin_slow 0 1n
Xbias_slow vin_slow 0 a1_slow a3_slow sense_slow hs_bias
Vprobe_slow vin_slow source_slow 0
Xload_a1_slow a1_slow a1_slow source_slow vin_slow sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_a3_slow a3_slow a3_slow vin_slow vin_slow sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_sense_slow sense_slow sense_slow vin_slow vin_slow sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 20n 150u 0 200n

.control
save i(vprobe_fast) i(vprobe_slow)
run

* Preset each figure so that a failed meas prints no stale number.
let ibias_fast = -1
let ibias_slow = -1
meas tran ibias_fast avg i(vprobe_fast) from=130u to=150u
meas tran ibias_slow avg i(vprobe_slow) from=130u to=150u

if ibias_fast > 0
  let value = ibias_fast * 1e6
  echo "ibias_ua = $&value"
else
  echo "error: fast-ramp measurement failed"
end
if ibias_slow > 0
  let value = ibias_slow * 1e6
  echo "ibias_ua = $&value"
else
  echo "error: slow-ramp measurement failed"
end
.endc
.end
