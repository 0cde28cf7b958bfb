import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import simulate  # noqa: E402

CASES = ROOT / "tests" / "cases"
LINE_A = CASES / "model_line_a.txt"
LINE_B = CASES / "model_line_b.txt"
FLOOR = CASES / "model_floor.txt"
SHUNT = CASES / "model_shunt.txt"


@pytest.fixture(scope="module", params=simulate.SIMULATORS)
def benches(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    return {top: simulate.build(request.param, top, folder) for top in ("tb_points", "tb_group")}


def run_points(benches, folder, params, points):
    (folder / "points.txt").write_text("\n".join(points) + "\n")
    out = folder / "points.out"
    simulate.execute(benches["tb_points"], [f"+params={params}", f"+points={folder / 'points.txt'}", f"+out={out}"])
    rows = []
    for line in out.read_text().splitlines():
        *numbers, state = line.split()
        rows.append(([float(number) for number in numbers], state))
    return rows


def run_group(benches, folder, plusargs):
    out = folder / "group.out"
    simulate.execute(benches["tb_group"], [*plusargs, f"+out={out}"])
    return [[float(number) for number in line.split()] for line in out.read_text().splitlines()]


# Two lines on one node
def test_two_lines_share_6ma(benches, tmp_path):
    rows = run_group(benches, tmp_path, [f"+params0={LINE_A}", f"+params1={LINE_B}", "+steps=2"])
    itotal, vin, iin0, iin1, vout0, vout1 = rows[-1]
    assert itotal == pytest.approx(6e-3, rel=1e-12)
    assert vin == pytest.approx(2.993333, rel=1e-6)
    assert iin0 == pytest.approx(2.866667e-3, rel=1e-6)
    assert iin1 == pytest.approx(3.133333e-3, rel=1e-6)
    # M1 passes 200/202 of the current over iq, and vout falls by 0.5 ohm times that
    assert vout0 == pytest.approx(1.8 - 0.5 * 200 / 202 * (2.866667e-3 - 1e-4), rel=1e-8)
    assert vout1 == pytest.approx(1.8 - 0.5 * 200 / 202 * (3.133333e-3 - 1e-4), rel=1e-8)


def test_swapped_files_swap_the_currents(benches, tmp_path):
    # +params1 applies to instance 1 only, and instance 0 falls back to +params
    rows = run_group(benches, tmp_path, [f"+params={LINE_B}", f"+params1={LINE_A}", "+steps=2"])
    itotal, vin, iin0, iin1 = rows[-1][:4]
    assert vin == pytest.approx(2.993333, rel=1e-6)
    assert iin0 == pytest.approx(3.133333e-3, rel=1e-6)
    assert iin1 == pytest.approx(2.866667e-3, rel=1e-6)


def test_ramp_currents_add_up(benches, tmp_path):
    rows = run_group(benches, tmp_path, [f"+params0={LINE_A}", f"+params1={LINE_B}", "+vref1=0.6", "+iload0=1e-3"])
    assert len(rows) == 121
    assert rows[-1][0] == pytest.approx(6e-3, rel=1e-12)
    for (itotal, vin, iin0, iin1, vout0, vout1), previous in zip(rows[1:], rows):
        assert iin0 + iin1 == pytest.approx(itotal, rel=1e-9, abs=1e-15)
        assert vin >= previous[1]
    assert rows[-1][4:] == pytest.approx([1.798630, 1.198498], rel=1e-6)


# Floor
def test_floor_and_knee(benches, tmp_path):
    # Floor 0.4 + 1.8 + 130*I against line 0.7 + 800*I; they meet at 1.5/670 A and 2.491045 V
    knee = 1.5 / 670
    rows = run_points(benches, tmp_path, FLOOR, [
        "1e-3 0 0.9",
        "3e-3 0 0.9",
        f"{knee * 0.999:.15e} 0 0.9",
        f"{knee:.15e} 0 0.9",
        f"{knee * 1.001:.15e} 0 0.9",
        "0 0 0.9",
    ])
    assert rows[0][0][3] == pytest.approx(2.33, rel=1e-9) and rows[0][1] == "FLOOR"
    assert rows[1][0][3] == pytest.approx(3.1, rel=1e-9) and rows[1][1] == "LINE"
    assert rows[2][1] == "FLOOR" and rows[4][1] == "LINE"
    assert rows[3][0][3] == pytest.approx(2.491045, rel=1e-6)
    assert rows[5][0][3] == pytest.approx(2.2, rel=1e-9) and rows[5][1] == "OFF"


def test_instance_on_its_floor_takes_less(benches, tmp_path):
    # At 3 mA: (V - 0.7)/800 + (V - 2.2)/130 = 3 mA gives V = 216.3/93
    rows = run_group(benches, tmp_path, [f"+params0={FLOOR}", f"+params1={LINE_A}", "+steps=5"])
    itotal, vin, iin0, iin1 = rows[1][:4]
    assert (vin, iin0, iin1) == pytest.approx((1.9, 0.0, 1.5e-3), rel=1e-9, abs=1e-15)
    itotal, vin, iin0, iin1 = rows[2][:4]
    assert vin == pytest.approx(2.325806, rel=1e-6)
    assert iin0 == pytest.approx(0.9677419e-3, rel=1e-6)
    assert iin1 == pytest.approx(2.032258e-3, rel=1e-6)


# A3's offset
def test_shunt_offset_moves_the_line(benches, tmp_path):
    # G = 201*2/20 kohm, so 20.1 uA at 1 mA in M4. With 1 mA of load M4 carries 200/202*2.9 mA - 1.005 mA and
    # the line gives Vin = 0.7 + 800*(3 mA - 14.713 uA); with 3 mA of load M4 is held at 0.2 mA, 44.945 uA
    rows = run_points(benches, tmp_path, SHUNT, ["3e-3 1e-3 0.9", "3e-3 3e-3 0.9"])
    assert rows[0][0][3] == pytest.approx(3.0882294, rel=1e-7)
    assert rows[1][0][3] == pytest.approx(3.0640440, rel=1e-7)
    assert [row[1] for row in rows] == ["LINE", "LINE"]


def test_shunt_offset_in_a_group(benches, tmp_path):
    # the same instance alone on a ramp: the node solve must land on the forward line at every step
    rows = run_group(benches, tmp_path, [f"+params0={SHUNT}", f"+params1={SHUNT}", "+iload0=1e-3", "+iload1=1e-3",
                                         "+imax=6e-3", "+steps=3"])
    itotal, vin, iin0, iin1 = rows[-1][:4]
    assert iin0 == pytest.approx(3e-3, rel=1e-9) and iin1 == pytest.approx(3e-3, rel=1e-9)
    assert vin == pytest.approx(3.0882294, rel=1e-7)


# Output
def test_output_regulated_starved_and_in_dropout(benches, tmp_path):
    rows = run_points(benches, tmp_path, LINE_A, [
        "3e-3 1e-3 0.9",
        "3e-3 0 0.6",
        "1.5e-3 2e-3 0.9",
        "1.4e-3 1e-3 0.9",
        "0 0 0.9",
    ])
    regulated, low_reference, starved, dropout, off = (row[0] for row in rows)
    assert [row[1] for row in rows] == ["LINE", "LINE", "LINE", "LINE", "OFF"]
    # ipass = 200/202*2.9 mA = 2.871287 mA, so vout = 1.8 - 0.5*2.871287e-3
    assert regulated[3:] == pytest.approx([3.1, 1.798564], rel=1e-6)
    assert low_reference[4] == pytest.approx(1.198564, rel=1e-6)
    # ipass = 200/202*1.4 mA = 1.386139 mA against 2.005 mA, so vout = 1.799307*1.386139/2.005
    assert starved[3:] == pytest.approx([1.9, 1.2439346], rel=1e-6)
    # ipass = 1.287 mA covers 1.005 mA, but vin = 1.82 V leaves 1.82 - 100*1.005e-3
    assert dropout[3:] == pytest.approx([1.82, 1.7195], rel=1e-9)
    assert off[3:] == pytest.approx([0.7, 0.0], rel=1e-9, abs=1e-15)


def test_ldo_mode(benches, tmp_path):
    rows = run_points(benches, tmp_path, LINE_A, ["ldo 3.3 1e-3 0.9", "ldo 1.85 1e-3 0.9"])
    (regulated, regulated_state), (dropout, dropout_state) = rows
    assert regulated_state == dropout_state == "LDO"
    # M1 carries the 1.005 mA demand: vout = 1.8 - 0.5*1.005e-3, iin = 0.3 mA + 1 mA + vout/360 kohm
    assert regulated == pytest.approx([1.3049986e-3, 1e-3, 0.9, 3.3, 1.7994975], rel=1e-7)
    assert dropout == pytest.approx([1.304860e-3, 1e-3, 0.9, 1.85, 1.7495], rel=1e-6)


# Parameter file errors
def replace(old, new):
    return lambda text: text.replace(old, new)


BROKEN = {
    "no_equals": (replace("mirror = 1", "mirror 1"), "does not parse"),
    "garbled_value": (replace("mirror = 1", "mirror = 1x"), "does not parse"),
    "missing_key": (replace("iq_a = 1e-4\n", ""), "iq_a is missing"),
    "unknown_key": (lambda text: text + "gain = 2\n", "unknown key gain"),
    "twice": (lambda text: text + "k = 200\n", "given twice"),
    "infinite": (replace("k = 200", "k = 1e999"), "not finite"),
    "nan": (replace("k = 200", "k = nan"), "not finite"),
    "zero_divider": (replace("divider_ohm = 360e3", "divider_ohm = 0"), "must be positive"),
    "zero_rs": (replace("rs_ohm = 25e3", "rs_ohm = 0"), "must be positive"),
    "strong_offset": (replace("a3_sqrt_v = 0", "a3_sqrt_v = 1e-2"), "too large"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_parameter_file_fails(benches, tmp_path, case):
    edit, message = BROKEN[case]
    params = tmp_path / f"{case}.txt"
    params.write_text(edit(LINE_A.read_text()))
    with pytest.raises(simulate.SimulationError) as error:
        run_points(benches, tmp_path, params, ["3e-3 0 0.9"])
    assert str(params) in str(error.value) and message in str(error.value)


def test_missing_parameter_file_fails(benches, tmp_path):
    with pytest.raises(simulate.SimulationError, match="cannot open parameter file"):
        run_points(benches, tmp_path, tmp_path / "absent.txt", ["3e-3 0 0.9"])


def test_no_parameter_file_named_fails(benches, tmp_path):
    with pytest.raises(simulate.SimulationError, match="no parameter file"):
        simulate.execute(benches["tb_group"], [f"+out={tmp_path / 'group.out'}"])


def test_garbled_point_fails(benches, tmp_path):
    with pytest.raises(simulate.SimulationError, match="does not hold a point"):
        run_points(benches, tmp_path, LINE_A, ["3e-3 0"])
