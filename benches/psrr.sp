Humshunt ripple rejection in LDO mode at 10 kHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

Vsup sup 0 DC {vdd} AC 1
Rsup sup vin 1
Vref vrs 0 0.9
Rref vrs vref 10k
Cref vref 0 1p
Vpgnd pgnd 0 0
x vin vout vref vin 0 pgnd humshunt
XCout vout 0 sky130_fd_pr__cap_mim_m3_1 w=224 l=224
Gload vout 0 vout 0 {1m/1.8}

.control
ac dec 10 1k 1meg
meas ac gain find vdb(vout) at=10k
let psrr = -gain
echo "psrr_db = $&psrr"
.endc
.end
