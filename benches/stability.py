#!/usr/bin/env python3
"""Stability bench: Tian's probe in each loop wire of Humshunt, one ngspice run a case.

Each case is its own small deck, because one operating point over every case at once does not
converge in ngspice. The LDO loop is probed in A1's feedback lead (fb) and, through Cm, in M1's drain
lead (d1), the shunt loop at M4's gate (gs), and the lift and pull segments in their own wires while active.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loopgain import MeasureError, phase_margin, probe_loop  # noqa: E402

# M4's current is its own ground's, so it reads the same from the schematic and the extracted core
M4 = "i(v.xcase.vpgnd)"
LIFT = "@m.xcase.xdut.xa3.xmlift.msky130_fd_pr__pfet_g5v0d10v5[id]"
PULL = "@m.xcase.xdut.xa3.xmpull.msky130_fd_pr__nfet_g5v0d10v5[id]"


def pair_probes(*wires):
    return [(figure, f"xcase.{side}", wire) for figure, wire in wires for side in ("xa", "xb")]


# name, instance line, steps that walk the operating point into the case, probes (figure, instance, wire),
# and currents that show the state of the AC runs (figure, vector, scale)
CASES = [
    ("single_0ma", "xcase vout app_single iload=0", [],
     [("inner", "xcase.xdut", "d1"), ("ldo", "xcase.xdut", "fb"), ("shunt", "xcase.xdut", "gs")], []),
    ("single_2ma", "xcase vout app_single iload=2m", [],
     [("inner", "xcase.xdut", "d1"), ("ldo", "xcase.xdut", "fb"), ("shunt", "xcase.xdut", "gs")], []),
    ("pair_0ma", "xcase vouta voutb app_pair iload=0", [],
     pair_probes(("inner", "d1"), ("ldo", "fb"), ("shunt", "gs")), []),
    ("pair_2ma", "xcase vouta voutb app_pair iload=2m", [],
     pair_probes(("inner", "d1"), ("ldo", "fb"), ("shunt", "gs")), []),
    ("ldo_mode_0ma", "xcase vout app_ldo iload=0", [],
     [("inner", "xcase.xdut", "d1"), ("ldo", "xcase.xdut", "fb")], []),
    ("ldo_mode_2ma", "xcase vout app_ldo iload=2m", [],
     [("inner", "xcase.xdut", "d1"), ("ldo", "xcase.xdut", "fb")], []),
    # 3 mA in against 4 mA of resistive load at 1.8 V: M4 off, the lift holds M1 on the line
    ("lift_overload", "xcase vout app_single iin=3m iload=0",
     ["alter @g.xcase.gload[gain]=1.1e-3", "op", "alter @g.xcase.gload[gain]=2.2e-3"],
     [("shunt", "xcase.xdut", "lift")],
     [("lift_m4_ua", M4, 1e6), ("lift_ua", LIFT, 1e6)]),
    # no reference: M4 fully on, the pull opens M1
    ("pull_no_reference", "xcase vout app_single iin=3m iload=0",
     ["alter @v.xcase.vref[dc]=0.45", "op", "alter @v.xcase.vref[dc]=0"],
     [("shunt", "xcase.xdut", "pull")],
     [("pull_m4_ma", M4, 1e3), ("pull_ua", PULL, 1e6)]),
]


def deck(case, root, header, netlist):
    name, instance, steps, probes, state = case
    lines = [f"stability case {name}", f".include {header}", f".include {netlist}",
             f".include {root}/benches/stability.sp", instance, ".control", "op", *steps, "op"]

    # the state at the operating point that the AC runs linearise about, read before they replace the op plot
    for index, (_, vector, _) in enumerate(state):
        lines += [f"let state{index} = {vector}", f'echo "state{index} = $&state{index}"']

    lines += ["set wr_singlescale", "set wr_vecnames"]
    for index, (_, dut, wire) in enumerate(probes):
        vectors = f"v({dut}.{wire}) i(v.{dut}.vprobe_{wire})"
        for kind in ("v", "i"):
            source = f"@{kind}.{dut}.{kind}probe_{wire}[acmag]"
            lines += [f"alter {source}=1", "ac dec 40 1k 100meg",
                      f"wrdata {name}_{index}_{kind}.dat {vectors}", f"alter {source}=0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_state(log, state):
    """The device currents that the deck echoed, scaled to each figure's unit."""
    values = []
    for index, (figure, _, scale) in enumerate(state):
        found = re.findall(rf"^state{index} = (\S+)$", log, re.MULTILINE)
        try:
            value = float(found[-1]) * scale
        except (IndexError, ValueError):
            raise MeasureError(f"no operating point for {figure}") from None
        if not math.isfinite(value):
            raise MeasureError(f"no operating point for {figure}")
        values.append((figure, value))
    return values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    root = Path(__file__).resolve().parent.parent
    figures = []
    for case in CASES:
        name, _, _, probes, state = case
        path = folder / f"stability_{name}.sp"
        path.write_text(deck(case, root, header, netlist))
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (folder / f"stability_{name}.log").write_text(log)
        if run.returncode != 0 or "Error" in log:
            print(f"error: ngspice failed on case {name}; see stability_{name}.log", file=sys.stderr)
            return 1
        for index, (figure, dut, wire) in enumerate(probes):
            try:
                freq, gain = probe_loop(folder, f"{name}_{index}", dut, wire)
                crossover, margin = phase_margin(freq, gain)
            except MeasureError as error:
                print(f"error: case {name}, probe {wire} of {dut}: {error}", file=sys.stderr)
                return 1
            print(f"# {name:18s} {figure:5s} {wire:4s} in {dut:10s} crossover {crossover / 1e6:6.2f} MHz, margin {margin:5.1f} deg")
            figures.append((f"pm_{figure}_deg", margin))
        try:
            figures += read_state(log, state)
        except MeasureError as error:
            print(f"error: case {name}: {error}", file=sys.stderr)
            return 1
    for figure, value in figures:
        print(f"{figure} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
