"""Parameters of the real-number model from block simulations, and the model's error against the transistors."""

import math
import re
from pathlib import Path

import numpy as np


class FitError(Exception):
    pass


def read_columns(path, names):
    """Real columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise FitError(f"{path} holds no data")
    header = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise FitError(f"{path}: {len(header)} names do not fit the data")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    columns = []
    for name in names:
        if name.lower() not in header:
            raise FitError(f"{path}: no column {name}")
        columns.append(data[:, header.index(name.lower())])
    return columns


def echoed(text, name, count=None):
    """Every line 'name = v1 v2 ...' that a deck echoed into its log, as rows of numbers, count of them a row
    where count is given."""
    rows = []
    for match in re.finditer(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE):
        try:
            values = [float(word) for word in match.group(1).split()]
        except ValueError:
            raise FitError(f"'{name}' line does not parse: {match.group(0)}") from None
        if not values or (count is not None and len(values) != count):
            raise FitError(f"'{name}' line holds {len(values)} values, not {count}")
        rows.append(values)
    if not rows:
        raise FitError(f"no '{name}' line")
    return rows


def input_curve(line_vin, iref, support_vin, iq, k, mirror):
    """Iin(Vin) of one instance from its blocks: M1, M5 and the reference branch, plus the quiescent current.

    M5 carries mirror*Iref and M1 k times that, so Iin = ((k + 1)*mirror + 1)*Iref + Iq. Only the input
    voltages that both block sweeps reach are kept; the mask of those points in the line sweep is returned too.
    """
    line_vin, iref = np.asarray(line_vin, float), np.asarray(iref, float)
    support_vin, iq = np.asarray(support_vin, float), np.asarray(iq, float)
    for name, values in (("line", line_vin), ("support", support_vin)):
        if values.size < 2 or np.any(np.diff(values) <= 0):
            raise FitError(f"the {name} sweep must rise in Vin")
    if not (k > 0 and mirror > 0):
        raise FitError("k and the mirror ratio must be positive")
    keep = (line_vin >= support_vin[0]) & (line_vin <= support_vin[-1])
    if np.count_nonzero(keep) < 2:
        raise FitError("the line and support sweeps do not overlap")
    vin = line_vin[keep]
    current = ((k + 1.0) * mirror + 1.0) * iref[keep] + np.interp(vin, support_vin, iq)
    return vin, current, keep


def states(drop, line_below, floor_above):
    """Points on the line (the floor devices in triode, their drop under line_below) and on the floor (drop
    over floor_above); the soft knee between the two belongs to neither."""
    drop = np.asarray(drop, float)
    if not line_below < floor_above:
        raise FitError("the line threshold must lie under the floor threshold")
    return drop < line_below, drop > floor_above


def fit_line(vin, iin, low, span):
    """Least-squares Vin = v0 + rin*Iin over the line points from the lowest at or above low to span above it.

    With the knee under low (as designed) that is low to low + span; a knee above low moves the window up
    instead of fitting the floor. Returns (v0, rin)."""
    vin, iin = np.asarray(vin, float), np.asarray(iin, float)
    above = iin >= low
    if not np.any(above):
        raise FitError(f"no line point at or above {low * 1e3:g} mA")
    start = iin[above].min()
    inside = (iin >= start) & (iin <= start + span)
    if np.count_nonzero(inside) < 3 or np.ptp(iin[inside]) < 0.5 * span:
        raise FitError(f"the line points cover less than half of {start * 1e3:.3g} to {(start + span) * 1e3:.3g} mA")
    rin, v0 = np.polyfit(iin[inside], vin[inside], 1)
    if not rin > 0:
        raise FitError(f"the line slope {rin:.4g} ohm is not positive")
    return float(v0), float(rin)


def fit_floor(vin, iin, lowest, span, slope=None):
    """Least-squares Vin = offset + r*Iin over the floor points within span under the highest of them (and at
    least lowest); returns (offset, r). The floor bends, so its top, next to the knee, is the part that counts.
    With slope given, only the offset is fitted."""
    vin, iin = np.asarray(vin, float), np.asarray(iin, float)
    if not iin.size:
        raise FitError("no point on the floor")
    inside = iin >= max(lowest, iin.max() - span)
    if np.count_nonzero(inside) < 3:
        raise FitError("fewer than three points on the floor")
    if slope is None:
        r, offset = np.polyfit(iin[inside], vin[inside], 1)
    else:
        r, offset = slope, np.mean(vin[inside] - slope * iin[inside])
    if not r > 0:
        raise FitError(f"the floor slope {r:.4g} ohm is not positive")
    return float(offset), float(r)


def knee(line, floor):
    """The input current where the floor meets the line."""
    (v0, rin), (offset, r) = line, floor
    if rin <= r:
        raise FitError("the line is not steeper than the floor")
    return (offset - v0) / (rin - r)


def floor_against_vout(offsets):
    """Floor offset as offset + gain*Vout from the offsets fitted at two or more outputs {vout: offset} with
    one slope; returns (offset, gain)."""
    if len(offsets) < 2:
        raise FitError("the floor needs fits at two outputs at least")
    vouts = np.array(sorted(offsets))
    gain, offset = np.polyfit(vouts, [offsets[vout] for vout in vouts], 1)
    return float(offset), float(gain)


def fit_output(current, vout, vref):
    """Vout = gain*Vref - r*I_M1 over the steps of M1's current; returns (gain, r)."""
    current, vout = np.asarray(current, float), np.asarray(vout, float)
    if current.size < 2 or np.ptp(current) <= 0:
        raise FitError("the output needs two different currents at least")
    slope, intercept = np.polyfit(current, vout, 1)
    return float(intercept / vref), float(-slope)


def fit_shunt(offset, i4, irs, low, high):
    """A3's input offset against M4's current, offset = a + b*sqrt(1 mA/I4) over low <= I4 <= high, and R_S
    from its current against the offset; returns (a, b, rs)."""
    offset, i4, irs = (np.asarray(values, float) for values in (offset, i4, irs))
    inside = (i4 >= low) & (i4 <= high)
    if np.count_nonzero(inside) < 3:
        raise FitError(f"fewer than three points with M4 between {low * 1e3:g} and {high * 1e3:g} mA")
    b, a = np.polyfit(np.sqrt(1e-3 / i4[inside]), offset[inside], 1)
    if not b > 0:
        raise FitError(f"the offset does not fall as M4's current rises (b = {b:.4g} V)")
    conductance = np.polyfit(offset, irs, 1)[0]
    if not conductance > 0:
        raise FitError("R_S does not conduct from S to R")
    return float(a), float(b), float(1.0 / conductance)


def largest_error(reference, model):
    """Largest |model - reference| over matching points {key: value}; returns (error, key)."""
    if not reference:
        raise FitError("no reference points")
    if set(reference) != set(model):
        raise FitError("the model and the reference hold different points")
    worst = None
    for key in reference:
        error = abs(model[key] - reference[key])
        if not math.isfinite(error):
            raise FitError(f"point {key} is not finite")
        if worst is None or error > worst[0]:
            worst = (error, key)
    return worst


def write_parameters(path, parameters, comments=()):
    """The model's parameter file: one 'name = value' a line, in the order given."""
    lines = [f"# {comment}" for comment in comments]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is not finite")
        lines.append(f"{name} = {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")
