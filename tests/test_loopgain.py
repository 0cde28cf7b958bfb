import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from loopgain import MeasureError, crossings, phase_margin, probe_loop, read_wrdata  # noqa: E402
from stability import read_state  # noqa: E402


def known_loop(freq):
    s = 2j * np.pi * np.asarray(freq)
    return 10.0 / ((1 + s / (2 * np.pi * 159.155e3)) * (1 + s / (2 * np.pi * 1e6)))


@pytest.fixture(scope="module")
def known_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    shutil.copy(ROOT / "tests" / "cases" / "known_loop.sp", folder)
    run = subprocess.run(["ngspice", "-b", "known_loop.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def test_known_loop_matches_its_transfer_function(known_runs):
    freq, loop = probe_loop(known_runs, "known", "xk", "c")
    assert np.allclose(loop, known_loop(freq), rtol=2e-3)


def test_known_loop_margin(known_runs):
    freq, loop = probe_loop(known_runs, "known", "xk", "c")
    dense = np.logspace(3, 8, 200001)
    expected = known_loop(dense)
    at = np.argmin(np.abs(np.abs(expected) - 1.0))
    crossover, margin = phase_margin(freq, loop)
    assert crossover == pytest.approx(dense[at], rel=0.01)
    assert margin == pytest.approx(180.0 + np.degrees(np.angle(expected[at])), abs=0.5)
    # 1.07 MHz and 51.4 degrees; twice the gain would give 1.65 MHz and 36.8 degrees
    assert 49.0 < margin < 54.0


def test_positive_feedback_fails():
    freq = np.logspace(3, 8, 400)
    with pytest.raises(MeasureError):
        phase_margin(freq, -known_loop(freq))


@pytest.mark.parametrize("side", [1.0, -1.0])
def test_margin_is_the_angle_to_minus_one_on_either_side(side):
    # |T| = 1 at 1 MHz with the phase 30 degrees short of -180 (below or above the real axis)
    freq = np.logspace(5, 7, 201)
    magnitude = (1e6 / freq) ** 2
    phase = side * 150.0 * np.minimum(1.0, freq / 5e5)
    loop = magnitude * np.exp(1j * np.radians(phase))
    crossover, margin = phase_margin(freq, loop)
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert crossover == pytest.approx(1e6, rel=1e-3)


def two_crossings(freq, first_margin, second_margin):
    # |T| falls through 1 at 1 MHz, rises through it at 3 MHz (halfway between the two margins) and falls at 10 MHz
    magnitude = np.where(freq < 1e6, 2.0, np.where(freq < 3e6, 0.5, np.where(freq < 10e6, 2.0, 0.5)))
    phase = np.where(freq < 5e5, -10.0, np.where(freq < 3e6, first_margin - 180.0, second_margin - 180.0))
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(60.0, 30.0), (30.0, 60.0)])
def test_worst_crossing_is_taken_in_both_orders(first, second):
    freq = np.logspace(5, 8, 301)
    crossover, margin = phase_margin(freq, two_crossings(freq, first, second))
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert crossover == pytest.approx(1e6 if first < second else 1e7, rel=0.05)
    assert len(crossings(freq, two_crossings(freq, first, second))) == 3


def rise_and_fall(freq, rising_margin, falling_margin, side=1.0):
    # |T| = f/1MHz up to 3.16 MHz and 10MHz/f above: rises through 1 at 1 MHz and falls through it at 10 MHz
    magnitude = np.minimum(freq / 1e6, 1e7 / freq)
    margin = np.where(freq < np.sqrt(1e13), rising_margin, falling_margin)
    return magnitude * np.exp(1j * np.radians(side * (180.0 - margin)))


@pytest.mark.parametrize("side", [1.0, -1.0])
def test_rising_crossing_is_judged(side):
    freq = np.logspace(5, 8, 301)
    found = crossings(freq, rise_and_fall(freq, 40.0, 70.0, side))
    assert len(found) == 2
    assert found[0][0] == pytest.approx(1e6, rel=1e-3)
    assert found[0][1] == pytest.approx(40.0, abs=1e-6)
    assert found[1][0] == pytest.approx(1e7, rel=1e-3)
    assert found[1][1] == pytest.approx(70.0, abs=1e-6)


@pytest.mark.parametrize("rising, falling", [(30.0, 60.0), (60.0, 30.0)])
def test_worst_of_rising_and_falling_in_both_orders(rising, falling):
    freq = np.logspace(5, 8, 301)
    crossover, margin = phase_margin(freq, rise_and_fall(freq, rising, falling))
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert crossover == pytest.approx(1e6 if rising < falling else 1e7, rel=1e-3)


def test_gain_above_one_at_the_top_fails():
    freq = np.logspace(5, 8, 301)
    loop = rise_and_fall(freq, 60.0, 60.0)
    loop[freq > 3e7] *= 100.0
    with pytest.raises(MeasureError):
        phase_margin(freq, loop)


def test_no_crossing_fails():
    freq = np.logspace(3, 8, 100)
    with pytest.raises(MeasureError):
        phase_margin(freq, 0.5 * known_loop(freq) / 10.0)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        probe_loop(tmp_path, "known", "xk", "c")


def test_garbled_run_fails(tmp_path):
    (tmp_path / "bad_v.dat").write_text(" frequency v(xk.c) v(xk.c)\n 1e3 0.5\n 1e4 zero 1\n 1e5 1 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "bad_v.dat")


def test_runs_on_different_frequencies_fail(known_runs, tmp_path):
    for kind in ("v", "i"):
        shutil.copy(known_runs / f"known_{kind}.dat", tmp_path / f"shifted_{kind}.dat")
    lines = (tmp_path / "shifted_i.dat").read_text().splitlines()
    first = lines[1].split()
    first[0] = "1.1e3"
    lines[1] = " ".join(first)
    (tmp_path / "shifted_i.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        probe_loop(tmp_path, "shifted", "xk", "c")


def test_bench_outside_signoff_fails():
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "stability.py")], capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin"})
    assert run.returncode != 0


STATE = [("lift_m4_ua", "m4", 1e6), ("lift_ua", "lift", 1e6)]


def test_state_is_read_and_scaled():
    log = "Reference value :  1.00000e+03\nstate0 = 6.27415e-06\nstate1 = 3.04521e-05\n"
    assert read_state(log, STATE) == [("lift_m4_ua", pytest.approx(6.27415)), ("lift_ua", pytest.approx(30.4521))]


def test_state_takes_the_last_echo():
    log = "state0 = 1e-06\nstate1 = 2e-06\nstate0 = 3e-06\nstate1 = 4e-06\n"
    assert read_state(log, STATE) == [("lift_m4_ua", pytest.approx(3.0)), ("lift_ua", pytest.approx(4.0))]


@pytest.mark.parametrize("log", ["state0 = 6.2e-06\n", "state0 = 6.2e-06\nstate1 = nan\n",
                                 "state0 = 6.2e-06\nstate1 = $&state1\n", ""])
def test_missing_or_garbled_state_fails(log):
    with pytest.raises(MeasureError):
        read_state(log, STATE)
