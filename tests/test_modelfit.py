import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from modelfit import (  # noqa: E402
    FitError, echoed, fit_floor, fit_line, fit_output, fit_shunt, floor_against_vout, input_curve, knee,
    largest_error, read_columns, states, write_parameters)


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))
    return path


# wrdata columns

def test_columns_by_name(tmp_path):
    path = write_table(tmp_path / "a.dat", ["v-sweep", "iref", "drop"], [[1.0, 2e-6, 0.5], [1.1, 3e-6, 0.4]])
    drop, vin = read_columns(path, ["drop", "v-sweep"])
    assert drop.tolist() == [0.5, 0.4]
    assert vin.tolist() == [1.0, 1.1]


def test_columns_missing_file(tmp_path):
    with pytest.raises(FitError, match="missing"):
        read_columns(tmp_path / "none.dat", ["iref"])


def test_columns_garbled(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("v-sweep iref\n1.0 2e-6\n1.1 two\n")
    with pytest.raises(FitError):
        read_columns(path, ["iref"])


def test_columns_short_row(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("v-sweep iref\n1.0 2e-6\n1.1\n")
    with pytest.raises(FitError):
        read_columns(path, ["iref"])


def test_columns_unknown_name(tmp_path):
    path = write_table(tmp_path / "a.dat", ["v-sweep", "iref"], [[1.0, 2e-6], [1.1, 3e-6]])
    with pytest.raises(FitError, match="no column"):
        read_columns(path, ["drop"])


def test_columns_not_finite(tmp_path):
    path = tmp_path / "nan.dat"
    path.write_text("v-sweep iref\n1.0 2e-6\n1.1 nan\n")
    with pytest.raises(FitError, match="finite"):
        read_columns(path, ["iref"])


# echoed lines

def test_echoed():
    log = "ratio = 200 199.5\nnoise\nratio = 201 200\npoint = 0 1 2.5e-3\n"
    assert echoed(log, "ratio", 2) == [[200.0, 199.5], [201.0, 200.0]]
    assert echoed(log, "point") == [[0.0, 1.0, 2.5e-3]]
    with pytest.raises(FitError, match="not 3"):
        echoed(log, "ratio", 3)
    with pytest.raises(FitError, match="no 'dropout'"):
        echoed(log, "dropout", 1)
    with pytest.raises(FitError, match="does not parse"):
        echoed("ratio = high 2\n", "ratio", 2)
    with pytest.raises(FitError):
        echoed("ratio = \n", "ratio")


# block curve

def test_input_curve_known():
    vin = np.array([2.0, 3.0, 4.0])
    iref = np.array([10e-6, 15e-6, 20e-6])
    support_vin = np.array([1.5, 4.5])
    iq = np.array([100e-6, 400e-6])
    out_vin, current, keep = input_curve(vin, iref, support_vin, iq, 200.0, 1.0)
    assert keep.tolist() == [True, True, True]
    # 202 * 15 uA + 250 uA at 3 V
    assert current[1] == pytest.approx(3.28e-3, rel=1e-9)
    # the mirror enters as (k + 1) * mirror + 1
    _, doubled, _ = input_curve(vin, iref, support_vin, iq, 200.0, 2.0)
    assert doubled[1] == pytest.approx(403 * 15e-6 + 250e-6, rel=1e-9)


def test_input_curve_keeps_the_overlap():
    vin = np.array([1.0, 2.0, 3.0, 5.0])
    out_vin, _, keep = input_curve(vin, np.ones(4) * 1e-5, [1.5, 4.5], [1e-4, 1e-4], 200.0, 1.0)
    assert out_vin.tolist() == [2.0, 3.0]
    assert keep.tolist() == [False, True, True, False]


def test_input_curve_falling_sweep():
    with pytest.raises(FitError, match="rise"):
        input_curve([3.0, 2.0], [1e-5, 2e-5], [1.5, 4.5], [1e-4, 1e-4], 200.0, 1.0)


def test_states():
    on_line, on_floor = states([0.01, 0.07, 0.3], 0.05, 0.1)
    assert on_line.tolist() == [True, False, False]
    assert on_floor.tolist() == [False, False, True]
    with pytest.raises(FitError):
        states([0.01], 0.1, 0.05)


# line, floor and knee

def line_points(low, high, v0=0.7, rin=800.0, count=31):
    iin = np.linspace(low, high, count)
    return v0 + rin * iin, iin


def test_line_known():
    vin, iin = line_points(2.0e-3, 5.0e-3)
    v0, rin = fit_line(vin, iin, 2.5e-3, 1.5e-3)
    assert v0 == pytest.approx(0.7, abs=1e-9)
    assert rin == pytest.approx(800.0, rel=1e-9)


def test_line_window_is_low_to_span():
    # a bend above 4 mA must not enter the fit
    iin = np.linspace(2.5e-3, 6e-3, 36)
    vin = 0.7 + 800 * iin + np.where(iin > 4.05e-3, 0.5 * (iin - 4.05e-3) * 800, 0.0)
    assert fit_line(vin, iin, 2.5e-3, 1.5e-3)[1] == pytest.approx(800.0, rel=1e-9)


def test_line_window_moves_above_a_high_knee():
    # line points start at 3 mA (the floor holds below): the window is 3 to 4.5 mA
    vin, iin = line_points(3.0e-3, 6.0e-3, v0=0.5, rin=500.0)
    v0, rin = fit_line(vin, iin, 2.5e-3, 1.5e-3)
    assert (v0, rin) == (pytest.approx(0.5, abs=1e-9), pytest.approx(500.0, rel=1e-9))


def test_line_too_few_points():
    vin, iin = line_points(2.5e-3, 2.7e-3, count=5)
    with pytest.raises(FitError, match="less than half"):
        fit_line(vin, iin, 2.5e-3, 1.5e-3)
    with pytest.raises(FitError, match="no line point"):
        fit_line(vin, iin, 3.0e-3, 1.5e-3)


def test_floor_known():
    iin = np.linspace(0.5e-3, 1.5e-3, 11)
    offset, r = fit_floor(1.9 + 200 * iin, iin, 0.5e-3, 2e-3)
    assert offset == pytest.approx(1.9, abs=1e-9)
    assert r == pytest.approx(200.0, rel=1e-9)


def test_floor_takes_its_top():
    # steeper under 1 mA: only the top 0.5 mA enters
    iin = np.linspace(0.2e-3, 1.5e-3, 27)
    vin = 1.9 + 200 * iin + np.where(iin < 1e-3, 300 * (1e-3 - iin), 0.0)
    offset, r = fit_floor(vin, iin, 0.2e-3, 0.5e-3)
    assert (offset, r) == (pytest.approx(1.9, abs=1e-9), pytest.approx(200.0, rel=1e-9))


def test_floor_needs_points_and_a_rising_slope():
    iin = np.linspace(0.1e-3, 1.5e-3, 15)
    with pytest.raises(FitError, match="three"):
        fit_floor(1.9 + 200 * iin, iin, 1.4e-3, 1e-3)
    with pytest.raises(FitError, match="slope"):
        fit_floor(1.9 - 200 * iin, iin, 0.1e-3, 1e-3)
    with pytest.raises(FitError, match="no point"):
        fit_floor([], [], 0.1e-3, 1e-3)


def test_knee_known():
    # 0.7 + 800 I = 2.1 + 240 I at I = 2.5 mA
    assert knee((0.7, 800.0), (2.1, 240.0)) == pytest.approx(2.5e-3, rel=1e-12)
    with pytest.raises(FitError):
        knee((2.1, 240.0), (0.7, 800.0))


def test_floor_with_a_given_slope():
    iin = np.linspace(0.5e-3, 1.5e-3, 11)
    offset, r = fit_floor(1.7 + 250 * iin, iin, 0.5e-3, 2e-3, slope=200.0)
    assert r == 200.0
    assert offset == pytest.approx(1.7 + 50 * 1e-3, abs=1e-9)


def test_floor_against_vout_known():
    offset, gain = floor_against_vout({1.8: 1.82, 1.2: 1.65})
    assert gain == pytest.approx(0.17 / 0.6, rel=1e-9)
    assert offset == pytest.approx(1.82 - 1.8 * 0.17 / 0.6, rel=1e-9)
    with pytest.raises(FitError):
        floor_against_vout({1.8: 1.82})


def test_output_known():
    current = np.array([0.5e-3, 1e-3, 2e-3, 4e-3])
    gain, r = fit_output(current, 1.802 - 0.5 * current, 0.9)
    assert gain == pytest.approx(1.802 / 0.9, rel=1e-9)
    assert r == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(FitError):
        fit_output([1e-3, 1e-3], [1.8, 1.8], 0.9)


def test_shunt_known():
    offset = np.linspace(-1e-3, 3e-3, 41)
    i4 = 1e-3 / ((offset + 0.6e-3) / 1.2e-3) ** 2
    a, b, rs = fit_shunt(offset, i4, offset / 25e3, 0.2e-3, 4e-3)
    assert a == pytest.approx(-0.6e-3, abs=1e-12)
    assert b == pytest.approx(1.2e-3, rel=1e-9)
    assert rs == pytest.approx(25e3, rel=1e-9)


def test_shunt_needs_points_and_a_falling_offset():
    offset = np.linspace(0, 1e-3, 5)
    with pytest.raises(FitError, match="three"):
        fit_shunt(offset, np.full(5, 10e-3), offset / 25e3, 0.2e-3, 4e-3)
    i4 = np.linspace(0.5e-3, 3e-3, 5)
    with pytest.raises(FitError, match="does not fall"):
        fit_shunt(1e-3 * np.sqrt(i4 / 1e-3), i4, offset / 25e3, 0.2e-3, 4e-3)
    falling = 1.2e-3 * np.sqrt(1e-3 / i4)
    with pytest.raises(FitError, match="R_S"):
        fit_shunt(falling, i4, -falling / 25e3, 0.2e-3, 4e-3)


# comparison

def test_largest_error_both_orders():
    reference = {"a": 2.70, "b": 3.10}
    model = {"a": 2.71, "b": 3.07}
    assert largest_error(reference, model) == (pytest.approx(0.03), "b")
    reference = {"b": 3.10, "a": 2.70}
    model = {"b": 3.09, "a": 2.73}
    assert largest_error(reference, model) == (pytest.approx(0.03), "a")


def test_largest_error_sign():
    assert largest_error({"a": 1.0}, {"a": 0.98})[0] == pytest.approx(0.02)
    assert largest_error({"a": 1.0}, {"a": 1.02})[0] == pytest.approx(0.02)


def test_largest_error_bad_inputs():
    with pytest.raises(FitError):
        largest_error({}, {})
    with pytest.raises(FitError):
        largest_error({"a": 1.0}, {"b": 1.0})
    with pytest.raises(FitError):
        largest_error({"a": 1.0}, {"a": math.nan})


def test_parameter_file(tmp_path):
    path = tmp_path / "params.txt"
    write_parameters(path, {"k": 200.0, "line_rin_ohm": 786.25}, ["made here"])
    assert path.read_text() == "# made here\nk = 200\nline_rin_ohm = 786.25\n"
    with pytest.raises(FitError):
        write_parameters(path, {"k": math.inf})
