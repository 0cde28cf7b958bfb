import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from merge_fingers import NetlistError, merge  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "fingers.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            fields = line.split()
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            found[tuple(fields[1:5])] = {name: float(value) for name, value in values.items()}
    return found


def test_parallel_fingers_become_one_device():
    merged = devices(merge(CASE))
    assert len(merged) == 2
    pass_device = merged[("d1", "gp", "vin", "vin")]
    assert pass_device["w"] == pytest.approx(15)
    assert pass_device["nf"] == 3
    assert pass_device["l"] == pytest.approx(1.2)


def test_swapped_finger_keeps_its_own_junctions():
    pass_device = devices(merge(CASE))[("d1", "gp", "vin", "vin")]
    assert pass_device["ad"] == pytest.approx(3)
    assert pass_device["as"] == pytest.approx(6)
    assert pass_device["ps"] == pytest.approx(19.2)


def test_dummy_dropped_and_passives_kept():
    merged = merge(CASE)
    assert "2.592k" not in merged and "as=480" not in merged
    assert "X5 vin d1 vss sky130_fd_pr__res_high_po_1p41 l=55" in merged
    assert "C0 d1 vss 1.5f" in merged
    assert merged.index("XM0") < merged.index(".ends")


def test_sense_device_not_merged_into_pass_device():
    sense = devices(merge(CASE))[("d5", "gp", "vin", "vin")]
    assert sense["w"] == pytest.approx(5)
    assert sense["nf"] == 1


@pytest.mark.parametrize("broken", [
    CASE.replace("w=5 l=1.2\nX1", "w=5x l=1.2\nX1"),
    CASE.replace("ad=1 pd=5.4 as=2 ps=6.4 w=5 l=1.2\nX1", "ad=1 pd=5.4 as=2 ps=6.4 l=1.2\nX1"),
    CASE.replace(".subckt pair vin gp d1 d5 vss\n", ""),
    "",
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(NetlistError):
        merge(broken)
