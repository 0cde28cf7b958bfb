# Humshunt

Humshunt is a current-fed shunt-LDO regulator for SKY130, meant for the supply of a wearable or implantable
sensor chip. It takes a constant current of 2.5 to 4 mA, regulates its output at 2·Vref (1.8 V from a 0.9 V
reference) for loads up to 2 mA, and makes its own input look like a resistor of about 800 ohms. Because every
instance is ohmic, several chips can share one current, even at different output voltages, and none of them
takes it all at start-up. Tying `ldo_en` to `vin` turns the shunt loop off, so the same cell also works as a
plain LDO from a 2.5 to 4.5 V supply.

```
 Iin --+-- vin ---------+-----------------------+------------------------------+
       |                |                       |                              |
   [C_src 1 nF]     [hs_bias]             M1 (400 units)                M5 (2 units)
                    5 uA x 3                gp -|  d1 ----+---- vout       gp -|  d5
                                                          |                    |
 vref --[hs_a1: A1]--> gp <--- Cm --------------- vout    |             [Mq, native] <- eq -- [hs_sense]
 fb  <-- R1 = R2 <---------------------------------------+             |    (d5 follows d1)
                                                          |             S ---R_S--- R (M6 diode, R3 to vin)
                                                   M4 (vout to pgnd)   |               M7 mirrors Iref out of S
                                                          ^             |
                          [hs_a3: A3, S against R] --gs---+   --lift--> gp   --pull--> gp
```

The LDO loop (A1 and the PMOS pass device M1) holds vout. The shunt loop senses M1's current through M5 at
1/200, compares it at node S with Iref = (Vin - Vgs6)/R3, and drives the shunt device M4 so that M1 carries
200·Iref. A3 has three outputs in split range: in the middle it steers M4; when M4 is off and M1 still carries
more than the line allows (start-up, overload) it lifts M1's gate; when M4 is fully on and M1 carries less
(a late or absent reference) it pulls M1's gate down through a bounded sink. The input therefore stays on its
line Vin = Vgs6 + Rin·Iin in every state, which is what lets parallel instances share one current safely. At
power-up A1 follows a soft-start ramp of 0.2 V/us, so the output does not overshoot while the loops wake up.
On a fast input edge the current is far below the line until M4 conducts, and A3's linear climb of gs would let
Vin overshoot and the pair dump the input capacitor. A second, undegenerated pair on S against R adds up to
12 uA into gs once the error passes about 40 mV, and stays off near balance, so the shunt loop keeps its
small-signal gain.

Below the range the input follows a floor instead of the line. Two PMOS devices in series with R3 saturate once
Vin falls under the larger of Vgs6 + Vsg and vout + n·Ut·ln(ratio), and Iref then falls away steeply, so an
instance carries no more than the line's current at the floor and Vout stays regulated from about 1 mA of input.
A clamp holds the equaliser's copy of M1's drain about 0.15 V under vin, so in dropout M5 reads high and the shunt
loop backs off. A Vsg + Vgs supply detector in A1 holds M1's gate off and re-arms the soft start while Vin is below
the point where A1 and A3 work. Its diodes are wide, so it conducts under the floor at the slow cold corner.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vin | input | 2.2 to 4.7 V | Current-fed, 2.5 to 4 mA, with at least 1 nF across it; 2.5 to 4.5 V from a source in LDO mode |
| vout | output | 2·vref | 0 to 2 mA, 100 pF of cap_mim_m3_1 in the application |
| vref | input | 0.6 to 0.9 V | Gate input, may rise after the input current |
| ldo_en | input, static | vss, open or vin | Low or open: shunt-LDO mode (weak pull-down inside). Tied to vin: plain LDO with a 0.3 mA bleed in M4 |
| vss | ground | 0 V | Substrate, bias, amplifiers and divider |
| pgnd | ground | 0 V | Source of M4 only |

## Results

Every figure below is from the schematic (transistors of the leaf cells, estimated wire loads, no layout yet),
taken from `bash .ci/run` (which runs `signoff run signoff/humshunt.toml`) on a clean clone of commit a59be5c on
2026-12-22, 522 s on 8 cores. "Worst" is over the five corners of the specification (tt, ss and ff at -40 and
105 C, resistors and capacitors moving with the transistors) and, where the row asks for it, over 8 fixed-seed
mismatch samples.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| function_typ, function: Vout in shunt-LDO (3 mA, 1 mA load) and LDO mode | 1.746 to 1.854 V | 1.7997 to 1.8023 V | ff_hot | met |
| function_mismatch (own): the same, 8 samples at tt | 1.746 to 1.854 V | 1.7855 to 1.8086 V | tt, sample 6 | met |
| output: Vout over 2.5 to 4 mA and 0 to 2 mA | 1.746 to 1.854 V | 1.7996 to 1.8015 V | ff_hot | met |
| ohmic: dVin/dIin from 2.5 to 4 mA | 600 to 1000 ohm | 631.7 to 920.4 ohm | ff_cold | met |
| ohmic_mismatch (own): the same, 8 samples at tt | 600 to 1000 ohm | 757.6 to 797.1 ohm | tt, sample 2 | met |
| sharing_split: larger share at 6 mA | 55 % | 54.2 % | ff_cold, sample 2 | met |
| sharing_ramp: peak of either instance in the 1 us ramp to 6 mA | 4.0 mA | 3.93 mA | ff_cold, sample 4 | met |
| sharing_vout_1v8, sharing_vout_1v2 (own): both outputs of the pair | within 3 % | 1.7997 to 1.8012, 1.1997 to 1.2013 V | ff_hot | met |
| stability_ldo: LDO loop, fb probe | 45 deg | 68.0 deg | ff_hot | met |
| stability_shunt: shunt loop, lift and pull | 45 deg | 59.9 deg | ff_hot | met |
| stability_inner (own): d1 probe | 45 deg | 77.5 deg | ff_hot | met |
| startup_settle: within 2 % of 2·Vref | 50 us | 9.35 us | ss_cold | met |
| startup_vin: peak Vin | 4.5 V | 3.72 V | ss_hot | met |
| startup_final, startup_final_1v2, startup_late_reference (own) | 2·Vref ± 3 % | 1.7997 to 1.8033 V, 1.1998 to 1.2013 V | ff_hot | met |
| startup_peak (own): 1.8 V outputs | 1.854 V | 1.828 V | ff_hot | met |
| startup_overshoot_1v2 (own): unloaded 1.2 V output | 3 % | 2.08 % | ss_hot | met |
| startup_dropout_peak (own): Vout after a 5 us input dropout | 1.854 V | 2.58 V (1.80 to 1.81 V at tt, ss_cold, ff_cold) | ss_hot | missed, pending |
| belowrange_ripple (own): Vin ripple at 1.0, 1.5 and 2.0 mA | 20 mV | 0.001 mV | all | met |
| belowrange_ripple_light (own): the same at 0.5 mA | 20 mV | 1183 mV (held at ss_cold, ff_cold) | ss_hot | missed, pending |
| slowramp_peak (own): pair on a 1 ms ramp to 6 mA | 4.0 mA | 3.21 mA | ss_hot | met |
| slowramp_split (own): split after the 1 ms ramp | 55 % | 50.3 % | ff_hot | met |
| loadstep: 0.2 to 2 mA undershoot | 150 mV | 32.8 mV | ss_cold | met |
| overhead: input current past M4 and the load, 4 mA in | 300 uA | 239.7 uA | tt | met |
| bias_startup: reference current after 1 us and 100 us ramps | 1 to 20 uA | 2.91 to 8.99 uA | ss_cold, ff_hot | met |
| bias_startup_time (own) | 20 us | 9.4 us | ff_hot | met |
| equaliser_tracking (own): abs(d5 - d1) | 5 mV | 1.30 mV | ss_hot | met |
| model_vin: model against transistors | 50 mV | none | | not built, pending |
| psrr (stretch): LDO mode at 10 kHz | 40 dB | 39.9 dB | ss_cold | missed, gates nothing |
| drift (stretch): Vout from -40 to 105 C, 11 temperatures | 100 ppm/C | 5.8 ppm/C | ff_cold | met |

The margins of the sharing rows are thin. `make mismatch` (100 samples of sharing, 30 of function and ohmic, at tt
only, run on commit eff0fe5, where only the pending list differed from the commit) reached a share of 54.78 %, a ramp peak of 3.95 mA and a Vout sigma of 7.3 mV, all
from the schematic. The design review's aims of 53 % and 6 mV are not reached, and a deeper run at ff_cold would
likely cross 4 mA on the ramp. These stand in `signoff/pending` as open items of our own.

The open items, with their reasons, are in `signoff/pending`, which CI prints. The crossings of the
specification's ranges and the deeper mismatch runs are make targets outside CI, recorded in `doc/crossings.md`
and `doc/mismatch.md`. The regulator has no logic: `ldo_en` is a static strap, so there is no logic bench, flow or
logic fault.

Not built yet: the drawn core and its configuration of kind analog, the real-number model, the layout fault and
the circuit fault on the model. Seven native devices (A3's input, veto and boost pairs, the equaliser's Mq) stay after
three recorded attempts each to replace them.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means everything that failed is on the pending list. The locked
corners and limits are copied unchanged into `signoff/humshunt.limits.toml`; `signoff/humshunt.toml` adds the
cells, benches, our own rows and the planted fault.

## Running it

| Command | What it does |
|---|---|
| `make test` | Unit tests (pytest), then `signoff run` on every configuration in `signoff/`, then prints the open items. This is what CI runs, through `.ci/run`. |
| `make sim` | The regulator's benches at the typical corner, one table row a bench |
| `make crossings` | The short benches at four crossings of process, temperature, supply and passives, written to `doc/crossings.md` |
| `make mismatch` | Fixed-seed mismatch at tt (100 samples of sharing, 30 of function and ohmic), written to `doc/mismatch.md` |
| `signoff sim signoff/humshunt.toml BENCH --corner tt` | One bench at one corner, while designing |

The tools are ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file: `hs_bias`, `hs_a1`, `hs_a3`, `hs_sense`, `hs_core`, and the top `humshunt` that wires them |
| `benches/` | ngspice testbenches, the shared application circuit, and the stability bench with its loop-gain measurement |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests, the known loop they simulate (`tests/cases/`) and the planted fault (`tests/faults/`) |
| `doc/` | The design review table, the notes on design failures, and the crossing and mismatch records |
