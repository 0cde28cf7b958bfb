#!/usr/bin/env python3
"""Datasheet table and curves from the last signoff run, with the model's long records (make datasheet)."""

import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import simulate  # noqa: E402
from modelfit import FitError, echoed, read_columns  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
GENERATED = "## Figures of the last run"
# by row, then by bench
SOURCES = {
    "model_reference_vout": "schematic cells round the extracted core",
    "bias": "schematic (hs_bias alone)",
    "sense_block": "schematic (hs_sense, core devices copied round it)",
    "model": "model, from block runs (schematic cells, extracted core)",
    "core_ratio": "extracted layout (hs_core alone)",
}
WHOLE_CIRCUIT = "schematic cells round the extracted core"


class DatasheetError(Exception):
    pass


# Figures

def read_values(path):
    """{row: [(where, value)]} from signoff's values.csv, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make signoff first")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {record.get('row')} has no number: {record.get('value')}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: row {record['row']} is not finite")
            rows.setdefault(record["row"], []).append((record["where"], value))
    if not rows:
        raise DatasheetError(f"{path} holds no figures")
    return rows


def summary(entries):
    """Least and greatest over every corner and sample, and the least and greatest at the typical corner: the
    run without mismatch, or its samples where the row runs only those (None where it has neither)."""
    if not entries:
        raise DatasheetError("a row with no figures")
    values = [value for _, value in entries]
    typical = [value for where, value in entries if where == "tt"]
    if not typical:
        typical = [value for where, value in entries if where.startswith("tt sample")]
    return (min(values), min(typical) if typical else None, max(typical) if typical else None, max(values))


def number(value):
    return "" if value is None else f"{value:.5g}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def specification(configs):
    """The [[spec]] rows of the configurations and their includes, each with its bench and its configuration."""
    rows = []
    for config in configs:
        config = Path(config)
        data = tomllib.loads(config.read_text())
        parts = [data]
        if "include" in data:
            parts.insert(0, tomllib.loads((ROOT / data["include"]).read_text()))
        for part in parts:
            for spec in part.get("spec", []):
                rows.append(dict(spec, config=config.stem, bench=spec["figure"].split(".")[0],
                                 locked=part is not data))
    return rows


def table(rows, values):
    lines = ["| Row | What | Limit | Least | Typical | Greatest | Unit | Source |", "|---|---|---|---|---|---|---|---|"]
    for spec in rows:
        entries = values.get(spec["config"], {}).get(spec["name"])
        if entries:
            low, typical_low, typical_high, high = summary(entries)
            typical = number(typical_low) if typical_low == typical_high else \
                f"{number(typical_low)} to {number(typical_high)}"
            least, greatest = number(low), number(high)
        else:
            least, typical, greatest = "not measured", "", ""
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        source = SOURCES.get(spec["name"], SOURCES.get(spec["bench"], WHOLE_CIRCUIT))
        about = spec["about"].replace("|", "\\|")
        lines.append(f"| {name} | {about} | {limit_text(spec)} | {least} | {typical} | {greatest} | "
                     f"{spec.get('unit', '')} | {source} |")
    return lines


# Bench outputs

def echoed_file(path, name):
    """The values that a deck echoed as 'name = value' into its log file, in order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return echoed(path.read_text(), name)


def model_points(simulator, parameters, points, workdir):
    """Model Vin and Vout at (itotal, iload, vref) points of one instance."""
    workdir.mkdir(parents=True, exist_ok=True)
    stimulus, output = workdir / "points.txt", workdir / "points.out"
    stimulus.write_text("".join(f"{i:.9e} {load:.9e} {vref:.9e}\n" for i, load, vref in points))
    simulate.run(simulator, "tb_points", workdir, [f"+params={parameters}", f"+points={stimulus}", f"+out={output}"])
    return np.array([[float(word) for word in line.split()[:5]] for line in output.read_text().splitlines()])


def model_group(simulator, parameters, workdir, vrefs, loads, imax, steps):
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / "group.out"
    plusargs = [f"+params={parameters}", f"+imax={imax}", f"+steps={steps}", f"+out={output}"]
    plusargs += [f"+vref{index}={vref}" for index, vref in enumerate(vrefs)]
    plusargs += [f"+iload{index}={load}" for index, load in enumerate(loads)]
    simulate.run(simulator, "tb_group", workdir, plusargs, {"N": len(vrefs)})
    return np.array([[float(word) for word in line.split()] for line in output.read_text().splitlines()])


# Plots

def figure(title, size=(6.4, 3.6)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig = plt.figure(figsize=size, dpi=100)
    fig.suptitle(title, fontsize=10)
    return fig


def save(fig, path, note):
    import textwrap

    text = textwrap.fill(f"Generated by make datasheet (scripts/datasheet.py). {note}", 150)
    fig.text(0.01, 0.01, text, fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03 + 0.025 * text.count("\n"), 1, 1))
    fig.savefig(path)
    import matplotlib.pyplot as plt
    plt.close(fig)


def plot_input(run, out, note):
    fig = figure("Vin against Iin: whole circuit (markers) and model (lines), 1.8 V out")
    axis = fig.add_subplot(111)
    currents = np.arange(0.2e-3, 5.0001e-3, 0.02e-3)
    work = ROOT / "build" / "datasheet"
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        folder = run / "spec" / "model" / corner
        curve = model_points("icarus", folder / "humshunt_params.txt", [(i, 0.0, 0.9) for i in currents],
                             work / f"input_{corner}")
        axis.plot(curve[:, 0] * 1e3, curve[:, 3], color=colour, lw=1, label=corner)
        points = np.array(echoed_file(folder / "model_whole.log", "point"))
        axis.plot(points[:, 2] * 1e3, points[:, 3], "o", color=colour, ms=3)
        below = [value[0] for value in echoed_file(run / "spec" / "belowrange" / corner / "run.log", "vin_mean_v")]
        axis.plot([0.5, 1.0, 1.5, 2.0], below, "s", color=colour, ms=3, mfc="none")
    axis.set_xlabel("Iin (mA)")
    axis.set_ylabel("Vin (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(fig, out / "vin_iin.png", note + " Model curves from Icarus with each corner's block parameters; "
         "open squares: below-range bench, dots: model bench's whole-circuit steps.")


def plot_output(run, out, note):
    fig = figure("Vout against load, whole circuit, 2.5 to 4 mA in")
    axis = fig.add_subplot(111)
    loads = [0, 1, 2]
    for index, corner in enumerate(CORNERS):
        values = [value[0] for value in echoed_file(run / "spec" / "output" / corner / "run.log", "vout_v")]
        if len(values) != 9:
            raise DatasheetError(f"output at {corner}: {len(values)} values, not 9")
        grid = np.array(values).reshape(3, 3)
        axis.plot(loads, grid[:, 1], "-o", color=f"C{index}", ms=3, label=f"{corner}, 3.25 mA")
        axis.fill_between(loads, grid.min(axis=1), grid.max(axis=1), color=f"C{index}", alpha=0.15)
    axis.set_xlabel("Load (mA)")
    axis.set_ylabel("Vout (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(fig, out / "vout_load.png", note + " Shaded: the spread over 2.5, 3.25 and 4 mA in.")


def plot_startup(run, out, note):
    time, vin0, vout0, vin2, vout2, vout12 = read_columns(
        run / "spec" / "startup" / "tt" / "startup_curves.dat",
        ["time", "v(vinlow0)", "v(voutlow0)", "v(vinlow2)", "v(voutlow2)", "v(voutlow12)"])
    fig = figure("Start-up at tt: 0 to 3 mA in 1 us, whole circuit")
    axis = fig.add_subplot(111)
    time = time * 1e6
    axis.plot(time, vin0, color="C0", lw=1, label="Vin, no load")
    axis.plot(time, vout0, color="C1", lw=1, label="Vout, no load")
    axis.plot(time, vin2, color="C0", lw=1, ls="--", label="Vin, 2 mA")
    axis.plot(time, vout2, color="C1", lw=1, ls="--", label="Vout, 2 mA")
    axis.plot(time, vout12, color="C2", lw=1, label="Vout, 1.2 V, no load")
    axis.set_xlim(0, 30)
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(fig, out / "startup.png", note)


def plot_linestep(run, out, note):
    time, vin0, vout0, vin2, vout2 = read_columns(
        run / "spec" / "linestep" / "tt" / "linestep_curves.dat",
        ["time", "v(vinshunt0)", "v(voutshunt0)", "v(vinshunt2)", "v(voutshunt2)"])
    fig = figure("Line step at tt: 2.5 to 4 to 2.5 mA in 1 us, whole circuit")
    upper = fig.add_subplot(211)
    lower = fig.add_subplot(212, sharex=upper)
    time = time * 1e6
    upper.plot(time, vin0, color="C0", lw=1, label="Vin, no load")
    upper.plot(time, vin2, color="C0", lw=1, ls="--", label="Vin, 2 mA")
    lower.plot(time, vout0 * 1e3 - 1800, color="C1", lw=1, label="Vout - 1.8 V, no load")
    lower.plot(time, vout2 * 1e3 - 1800, color="C1", lw=1, ls="--", label="Vout - 1.8 V, 2 mA")
    upper.set_xlim(50, 140)
    upper.set_ylabel("V")
    lower.set_ylabel("mV")
    lower.set_xlabel("Time (us)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    save(fig, out / "linestep.png", note)


def plot_loops(run, out, note):
    from loopgain import phase_margin, probe_loop

    folder = run / "spec" / "stability" / "tt"
    fig = figure("Loop gain at tt, one instance, whole circuit", size=(6.4, 4.4))
    magnitude, phase = fig.add_subplot(211), fig.add_subplot(212, sharex=None)
    for case, style in (("single_0ma", "-"), ("single_2ma", "--")):
        for index, wire, name, colour in ((1, "fb", "LDO loop", "C0"), (2, "gs", "shunt loop", "C1")):
            freq, loop = probe_loop(folder, f"{case}_{index}", "xcase.xdut", wire)
            _, margin = phase_margin(freq, loop)
            label = f"{name}, {case[-3]} mA load, {margin:.0f} deg"
            magnitude.semilogx(freq, 20 * np.log10(np.abs(loop)), color=colour, ls=style, lw=1, label=label)
            phase.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), color=colour, ls=style, lw=1)
    magnitude.axhline(0, color="0.5", lw=0.5)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3)
    magnitude.legend(fontsize=7)
    save(fig, out / "loop_gain.png", note)


def plot_sharing(run, out, note):
    time, current_a, current_b = read_columns(run / "spec" / "sharing" / "tt" / "sharing_curves.dat",
                                              ["time", "i(v.xa00.vpin)", "i(v.xb00.vpin)"])
    fig = figure("Sharing: the pair at tt (whole circuit) and a chain of eight (model)", size=(6.4, 3.6))
    left, right = fig.add_subplot(121), fig.add_subplot(122)
    time = time * 1e6
    left.plot(time, current_a * 1e3, lw=1, label="1.8 V instance")
    left.plot(time, current_b * 1e3, lw=1, label="1.2 V instance")
    left.axhline(4.0, color="0.5", lw=0.5, ls=":")
    left.set_xlabel("Time (us)")
    left.set_ylabel("Input current (mA)")
    left.set_xlim(0, 30)
    left.legend(fontsize=7)
    left.grid(alpha=0.3)

    vrefs = [0.9, 0.6] * 4
    loads = [0.0, 0.0, 2e-3, 2e-3] * 2
    rows = model_group("icarus", run / "spec" / "model" / "tt" / "humshunt_params.txt",
                       ROOT / "build" / "datasheet" / "chain", vrefs, loads, 32e-3, 161)
    for index in range(len(vrefs)):
        right.plot(rows[:, 0] * 1e3, rows[:, 2 + index] * 1e3, lw=1,
                   label=f"{2 * vrefs[index]:.1f} V, {loads[index] * 1e3:.0f} mA" if index < 4 else None)
    right.set_xlabel("Total input (mA)")
    right.set_ylabel("Each instance (mA)")
    right.legend(fontsize=6)
    right.grid(alpha=0.3)
    save(fig, out / "sharing.png", note + " Right: Icarus, tt block parameters, instances 5 to 8 repeat 1 to 4.")


# Document

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "cells", "benches", "model", "layout", "signoff"],
                           cwd=ROOT).returncode
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main():
    try:
        run = ROOT / "build" / "signoff" / "humshunt"
        configs = ("humshunt", "core", "crossing")
        values = {config: read_values(ROOT / "build" / "signoff" / config / "spec" / "values.csv")
                  for config in configs}
        rows = specification([ROOT / "signoff" / f"{config}.toml" for config in configs])
        out = ROOT / "doc" / "datasheet"
        out.mkdir(exist_ok=True)
        version = commit()
        note = f"signoff run of commit {version}."
        plot_input(run, out, note)
        plot_output(run, out, note)
        plot_startup(run, out, note)
        plot_linestep(run, out, note)
        plot_loops(run, out, note)
        plot_sharing(run, out, note)
    except (DatasheetError, FitError, simulate.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    document = ROOT / "doc" / "datasheet.md"
    text = document.read_text()
    if GENERATED not in text:
        print(f"error: {document} has no '{GENERATED}' heading", file=sys.stderr)
        return 1
    lines = [text[:text.index(GENERATED)] + GENERATED, "",
             f"Everything below this heading is generated by `make datasheet` (scripts/datasheet.py) from the "
             f"signoff run of commit {version} in build/signoff. Least and greatest are over the five corners (the "
             f"ss_cold_low crossing alone for ohmic_cold_low) and, where a row runs them, its mismatch samples. Typical is the tt corner without mismatch, or its "
             f"samples for a row that runs only those.", "",
             "### Rows of the specification", ""]
    lines += table([row for row in rows if row["locked"]], values)
    lines += ["", "### Rows of our own", ""]
    lines += table([row for row in rows if not row["locked"]], values)
    lines += ["", "### Curves", ""]
    for name, caption in (("vin_iin", "Input characteristic"), ("vout_load", "Output against load"),
                          ("startup", "Start-up"), ("linestep", "Line step"), ("loop_gain", "Loop gain"), ("sharing", "Sharing")):
        lines += [f"![{caption}](datasheet/{name}.png)", ""]
    document.write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
