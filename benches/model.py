#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from block runs, and its Vin against the whole circuit's."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from modelfit import (  # noqa: E402
    FitError, echoed, fit_floor, fit_line, fit_output, fit_shunt, floor_against_vout, input_curve, knee,
    largest_error, read_columns, states, write_parameters)

BLOCKS = ["core", "line", "support", "output", "shunt"]
SIMULATORS = ["icarus", "verilator"]
LINE_LOW, LINE_SPAN = 2.5e-3, 1.5e-3
FLOOR_OUTPUTS = ("1.8", "1.2")
FLOOR_LOWEST, FLOOR_SPAN = 0.5e-3, 0.75e-3
LINE_DROP, FLOOR_DROP = 0.05, 0.1
SHUNT_RANGE = (0.2e-3, 4e-3)
SETTLED = 30e-6
VREF = 0.9


def run_deck(folder, name, body, header, netlist, extra=()):
    lines = [f"Humshunt model bench, {name}", f".include {header}", f".include {netlist}",
             *[f".include {path}" for path in extra], f".include {body}", ".end", ""]
    deck = folder / f"model_{name}.sp"
    deck.write_text("\n".join(lines))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"model_{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise FitError(f"ngspice failed on {name}; see model_{name}.log")
    return log


def block_parameters(folder, logs):
    """The model's parameters and the knee current, from the block runs."""
    ratio = echoed(logs["core"], "ratio", 2)[0]
    mirror = echoed(logs["core"], "mirror", 2)[0]
    vdrop = echoed(logs["core"], "dropout", 1)[0][0]
    if min(ratio) <= 0 or min(mirror) <= 0 or not 0 < 2.5 - vdrop < 1:
        raise FitError(f"the core block did not measure: ratio {ratio}, mirror {mirror}, dropout at {vdrop} V")
    k, mirror = float(np.mean(ratio)), float(np.mean(mirror))

    time, support_vin, iq = read_columns(folder / "support.dat", ["time", "v(vin)", "iq"])
    settled = time >= SETTLED
    support_vin, iq = support_vin[settled], iq[settled]
    order = np.argsort(support_vin)
    support_vin, iq = support_vin[order], iq[order]
    support_vin, unique = np.unique(support_vin, return_index=True)
    iq = iq[unique]

    # the line and the floor's slope at the first output, the floor's offset at each
    offsets = {}
    floor_rin = None
    for vout in FLOOR_OUTPUTS:
        line_vin, iref, drop = read_columns(folder / f"line{vout}.dat", ["v-sweep", "iref", "drop"])
        vin, iin, keep = input_curve(line_vin, iref, support_vin, iq, k, mirror)
        on_line, on_floor = states(drop[keep], LINE_DROP, FLOOR_DROP)
        if floor_rin is None:
            line = fit_line(vin[on_line], iin[on_line], LINE_LOW, LINE_SPAN)
            curve = (vin, iin)
        offsets[float(vout)], floor_rin = fit_floor(vin[on_floor], iin[on_floor], FLOOR_LOWEST, FLOOR_SPAN, floor_rin)
    floor_offset, floor_gain = floor_against_vout(offsets)

    # quiescent current at mid-range
    vin_mid = float(np.interp(LINE_LOW + LINE_SPAN / 2, curve[1], curve[0]))
    iq_mid = float(np.interp(vin_mid, support_vin, iq))

    steps = np.array(echoed(logs["output"], "output", 2))
    current, vout = steps[1:, 0], steps[1:, 1]
    if np.any(steps < 0):
        raise FitError("a step of the output block did not measure")
    gain, rpass = fit_output(current, vout, VREF)
    divider = steps[0, 1] / steps[0, 0]

    offset, i4, irs = read_columns(folder / "shunt.dat", ["v-sweep", "i4", "irs"])
    a3_offset, a3_sqrt, rs = fit_shunt(offset, i4, irs, *SHUNT_RANGE)

    ldo_supply, ldo_bleed = echoed(logs["support"], "ldo", 2)[0]
    if not (ldo_supply < 0 < ldo_bleed):
        raise FitError(f"the LDO-mode supply current ({ldo_supply}) or bleed ({ldo_bleed}) did not measure")

    parameters = {
        "k": k,
        "mirror": mirror,
        "line_v0_v": line[0],
        "line_rin_ohm": line[1],
        "floor_offset_v": floor_offset,
        "floor_vout_gain": floor_gain,
        "floor_rin_ohm": floor_rin,
        "iq_a": iq_mid,
        "vout_gain": gain,
        "vout_rpass_ohm": rpass,
        "divider_ohm": divider,
        "dropout_ohm": (2.5 - vdrop) / 2e-3,
        "ldo_iq_a": -ldo_supply + ldo_bleed * (1 + 1 / k),
        "a3_offset_v": a3_offset,
        "a3_sqrt_v": a3_sqrt,
        "rs_ohm": rs,
    }
    knee_current = knee(line, (floor_offset + floor_gain * float(FLOOR_OUTPUTS[0]), floor_rin))
    return parameters, knee_current


def whole_circuit(log):
    """{(load_ma, level): (pin current, Vin, Vout)} of the whole-circuit steps."""
    points = {}
    for load, level, current, vin, vout in echoed(log, "point", 5):
        if current <= 0 or vin <= 0 or vout < 0:
            raise FitError(f"the whole circuit did not measure at load {load:g} mA, step {level:g}")
        points[(int(load), int(level))] = (current, vin, vout)
    if len(points) != 14:
        raise FitError(f"{len(points)} whole-circuit points, not 14")
    return points


def run_model(folder, simulator, parameters_file, points):
    """Model Vin and Vout at the whole circuit's pin currents and loads, from one simulator."""
    keys = sorted(points)
    stimulus = folder / f"points_{simulator}.txt"
    stimulus.write_text("".join(f"{points[key][0]:.9e} {key[0] * 1e-3:.9e} {VREF:.9e}\n" for key in keys))
    output = folder / f"model_{simulator}.txt"
    work = folder / f"sim_{simulator}"
    command = [sys.executable, str(ROOT / "model" / "simulate.py"), "--simulator", simulator, "--top", "tb_points",
               "--workdir", str(work), "--", f"+params={parameters_file}", f"+points={stimulus}", f"+out={output}"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"model_{simulator}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FitError(f"the model failed in {simulator}; see model_{simulator}.log")
    rows = [line.split() for line in output.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) != len(keys):
        raise FitError(f"{simulator} wrote {len(rows)} points, not {len(keys)}")
    try:
        return {key: (float(row[3]), float(row[4])) for key, row in zip(keys, rows)}
    except (IndexError, ValueError):
        raise FitError(f"{simulator} wrote a garbled point") from None


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    try:
        logs = {block: run_deck(folder, block, ROOT / "benches" / "model" / f"{block}.sp", header, netlist)
                for block in BLOCKS}
        parameters, knee_current = block_parameters(folder, logs)
        parameters_file = folder / "humshunt_params.txt"
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        write_parameters(parameters_file, parameters,
                         [f"Humshunt model parameters at corner {corner}, written by benches/model.py from block runs"])

        # the whole circuit over the ohmic steps, and the model at the same pin currents in both simulators
        log = run_deck(folder, "whole", ROOT / "benches" / "model" / "whole.sp", header, netlist,
                       [ROOT / "cells" / "humshunt.spice", ROOT / "benches" / "application.spice"])
        points = whole_circuit(log)
        reference = {key: vin for key, (_, vin, _) in points.items()}

        figures = []
        for simulator in SIMULATORS:
            model = run_model(folder, simulator, parameters_file, points)
            error, (load, level) = largest_error(reference, {key: vin for key, (vin, _) in model.items()})
            vout_error, _ = largest_error({key: vout for key, (_, _, vout) in points.items()},
                                          {key: vout for key, (_, vout) in model.items()})
            current = points[(load, level)][0]
            print(f"# {simulator:9s} largest Vin error {error * 1e3:6.2f} mV at {current * 1e3:.3f} mA, "
                  f"{load} mA load; largest Vout error {vout_error * 1e3:5.2f} mV")
            figures.append(("vin_err_mv", error * 1e3))
            figures.append(("vout_err_mv", vout_error * 1e3))
    except FitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"# {name:16s} {value:.6g}")

    # the comparison holds only where the whole circuit regulates, so its Vout is a figure of its own
    figures += [("reference_vout_v", vout) for _, _, vout in points.values()]
    figures += [("rin_ohm", parameters["line_rin_ohm"]), ("v0_v", parameters["line_v0_v"]),
                ("knee_ma", knee_current * 1e3), ("iq_ua", parameters["iq_a"] * 1e6)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
