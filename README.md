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

Every figure below is from the schematic (transistors of the leaf cells, no layout yet), taken from the
`signoff run signoff/humshunt.toml` that `make test` runs on this tree (the run of 2026-12-22 on a clean clone
of this commit). "Worst" is over the five corners of the specification (tt, ss and ff at -40 and 105 C, with
the resistor and capacitor corners moving with the transistors), and over 8 fixed-seed mismatch samples at tt
where the row asks for them.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| function_typ: Vout, shunt-LDO 3 mA/1 mA and LDO mode | 1.746 to 1.854 V | 1.7999 to 1.8011 V | tt | met |
| function: the same at every corner | 1.746 to 1.854 V | 1.7995 to 1.8039 V | ff_hot | met |
| output: Vout over 2.5 to 4 mA and 0 to 2 mA | 1.746 to 1.854 V | 1.7992 to 1.8023 V | ff_hot | met (own row output_current_fed, see below) |
| ohmic: dVin/dIin from 2.5 to 4 mA | 600 to 1000 ohm | 648.9 to 944.2 ohm | ff_cold, ss_hot | met (own row ohmic_current_fed) |
| sharing_split: larger share at 6 mA | 55 % | 52.9 % | tt, sample 7 | met (own row sharing_split_current_fed) |
| sharing_ramp: peak of either instance in the 0 to 6 mA ramp | 4.0 mA | 3.63 mA | tt, sample 1 | met (own row sharing_ramp_current_fed) |
| stability_ldo: LDO loop phase margin | 45 deg | 71.2 deg | ff_hot | met |
| stability_shunt: shunt loop, lift and pull | 45 deg | 62.2 deg | ff_hot | met |
| startup_settle: 0 to 3 mA step | 50 us | 7.8 us | ss_cold | met |
| startup_vin: peak Vin in start-up | 4.5 V | 3.59 V | ss_hot | met |
| startup_late_reference (own): Vout with vref 10 us late | 1.746 to 1.854 V | 1.7995 to 1.8018 V | ff_hot | met |
| loadstep: 0.2 to 2 mA undershoot | 150 mV | 29.3 mV | ss_hot | met |
| overhead: input current past M4 and the load, 4 mA in | 300 uA | 216.7 uA | tt | met |
| bias_startup: reference current after 1 us and 100 us ramps | 1 to 20 uA | 2.86 to 9.06 uA | ss_cold, ff_hot | met |
| equaliser_tracking (own): abs(d5 - d1) | 5 mV | 0.35 mV | ff_hot | met |
| model_vin: model against transistors | 50 mV | none | | not built, pending |
| psrr (stretch): LDO mode at 10 kHz | 40 dB | 42.1 dB | ss_cold | met |
| drift (stretch): Vout from -40 to 105 C | 100 ppm/C | 11.6 ppm/C | ff_cold | met |

The locked rows output, ohmic, sharing_split and sharing_ramp are not judged as they stand: signoff asks each
deck to use the corner's vdd, or the row to say why not, and these current-fed benches have no supply for vdd
to set. Rows of our own with the same figures and limits and that reason stand in for them; the open items are
listed with a reason that starts with "tool:" in `signoff/pending`, which CI prints.

Not built yet: the drawn core (M1, M5, M4, M6, R3) and its configuration of kind analog, the real-number model,
the layout fault and the circuit fault on the model. The figures above are therefore all from the schematic.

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
| `signoff sim signoff/humshunt.toml BENCH --corner tt` | One bench at one corner, while designing |

The tools are ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file: `hs_bias`, `hs_a1`, `hs_a3`, `hs_sense`, `hs_core`, and the top `humshunt` that wires them |
| `benches/` | ngspice testbenches, the shared application circuit, and the stability bench with its loop-gain measurement |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests, the known loop they simulate (`tests/cases/`) and the planted fault (`tests/faults/`) |
| `doc/` | The design review table and the notes on design failures |
