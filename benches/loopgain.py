#!/usr/bin/env python3
"""Loop gain and phase margin from Tian's two AC runs (voltage and current injection)."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def tian_loop_gain(v_vrun, i_vrun, v_irun, i_irun):
    """Return ratio T, positive and real at low frequency for negative feedback.

    v is the node voltage on the driving side of the probe and i the current through its
    0 V source, in the run with the voltage injected (vrun) and with the current injected (irun).
    """
    d = 2.0 * (i_vrun * v_irun - v_vrun * i_irun) + v_vrun + i_irun
    return -1.0 / (1.0 - 1.0 / d)


def crossings(freq, loop):
    """Every frequency where |T| passes through 1, falling or rising, with the phase margin there in degrees."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or loop.shape != freq.shape:
        raise MeasureError("need at least three frequency points with one loop value each")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(loop)) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise and every value must be finite")
    magnitude_db = 20.0 * np.log10(np.abs(loop))
    found = []
    falls = 0
    for k in range(freq.size - 1):
        falling = magnitude_db[k] > 0.0 >= magnitude_db[k + 1]
        rising = magnitude_db[k] <= 0.0 < magnitude_db[k + 1]
        if falling or rising:
            falls += falling
            share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
            log_f = np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k]))
            at = loop[k] * (loop[k + 1] / loop[k]) ** share
            # the angle between T and -1 where |T| = 1, whichever side T passes on
            found.append((10.0 ** log_f, 180.0 - abs(np.degrees(np.angle(at)))))
    if not falls:
        raise MeasureError("the loop gain never falls through 1 in the swept range")
    if magnitude_db[-1] > 0.0:
        raise MeasureError("the loop gain is still above 1 at the highest frequency")
    if abs(loop[0]) > 1.0 and loop[0].real < 0.0:
        raise MeasureError("the loop is positive feedback at the lowest frequency")
    return found


def phase_margin(freq, loop):
    """The worst phase margin over all unity crossings, and the frequency where it is found."""
    fc, pm = min(crossings(freq, loop), key=lambda pair: pair[1])
    return fc, pm


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 4:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or (len(names) - 1) % 2:
        raise MeasureError(f"{path}: {len(names)} names do not fit the data")
    columns = {"frequency": data[:, 0]}
    for k in range(1, len(names), 2):
        if names[k] != names[k + 1]:
            raise MeasureError(f"{path}: column {k} is not a real and imaginary pair")
        columns[names[k].lower()] = data[:, k] + 1j * data[:, k + 1]
    return columns


def probe_loop(folder, stem, instance, wire):
    """Loop gain of one probe in one instance, from the files {stem}_v.dat and {stem}_i.dat."""
    vrun = read_wrdata(Path(folder) / f"{stem}_v.dat")
    irun = read_wrdata(Path(folder) / f"{stem}_i.dat")
    node, branch = f"v({instance}.{wire})", f"i(v.{instance}.vprobe_{wire})"
    for run in (vrun, irun):
        if node not in run or branch not in run:
            raise MeasureError(f"probe {wire} of {instance} is not in {stem}")
    if not np.array_equal(vrun["frequency"], irun["frequency"]):
        raise MeasureError(f"the two runs of {stem} have different frequencies")
    loop = tian_loop_gain(vrun[node], vrun[branch], irun[node], irun[branch])
    return vrun["frequency"], loop
