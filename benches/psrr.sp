Humshunt ripple rejection in LDO mode at 10 kHz
.param vdd=3.3
.include cells/hs_bias.spice
.include cells/hs_a1.spice
.include cells/hs_a3.spice
.include cells/hs_sense.spice
.include cells/hs_core.spice
.include cells/humshunt.spice
.include benches/application.spice

Vsup sup 0 DC {vdd} AC 1
Vref vrs 0 0.9
Vload lset 0 1
x sup vin vout vrs lset app_ldo

.control
ac dec 10 1k 1meg
meas ac gain find vdb(vout) at=10k
let psrr = -gain
echo "psrr_db = $&psrr"
.endc
.end
