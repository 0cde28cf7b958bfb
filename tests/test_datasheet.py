import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from datasheet import DatasheetError, echoed_file, limit_text, read_values, summary, table  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_values_by_row(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nohmic,tt,786.0,ohm,schematic\n"
                 "ohmic,ff_cold,648.5,ohm,schematic\nshare,tt sample 2,51.2,%,schematic\n")
    values = read_values(path)
    assert values == {"ohmic": [("tt", 786.0), ("ff_cold", 648.5)], "share": [("tt sample 2", 51.2)]}


def test_values_missing_or_garbled(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        read_values(tmp_path / "none.csv")
    with pytest.raises(DatasheetError, match="no number"):
        read_values(write(tmp_path / "a.csv", "row,where,value\nohmic,tt,seven\n"))
    with pytest.raises(DatasheetError, match="columns"):
        read_values(write(tmp_path / "b.csv", "row,corner,figure\nohmic,tt,1\n"))
    with pytest.raises(DatasheetError, match="finite"):
        read_values(write(tmp_path / "c.csv", "row,where,value\nohmic,tt,nan\n"))
    with pytest.raises(DatasheetError, match="no figures"):
        read_values(write(tmp_path / "d.csv", "row,where,value\n"))


def test_summary_both_orders():
    entries = [("tt", 2.0), ("ss_cold", 1.0), ("tt", 3.0), ("ff_hot", 5.0), ("tt sample 1", 9.0)]
    assert summary(entries) == (1.0, 2.0, 3.0, 9.0)
    assert summary(list(reversed(entries))) == (1.0, 2.0, 3.0, 9.0)


def test_summary_typical_is_tt_without_mismatch():
    assert summary([("tt sample 1", 4.0), ("tt", 3.0), ("ff_hot", 2.0)]) == (2.0, 3.0, 3.0, 4.0)
    assert summary([("tt sample 1", 4.0), ("tt sample 2", 3.5), ("ff_hot", 2.0)]) == (2.0, 3.5, 4.0, 4.0)
    assert summary([("ff_hot sample 1", 4.0), ("ff_hot", 2.0)]) == (2.0, None, None, 4.0)
    with pytest.raises(DatasheetError):
        summary([])


def test_limits():
    assert limit_text({"min": 600, "max": 1000}) == "at least 600, at most 1000"
    assert limit_text({"max": 4.5}) == "at most 4.5"
    assert limit_text({"min": 45}) == "at least 45"


def test_table_row():
    rows = [{"name": "ohmic", "about": "Slope", "min": 600, "max": 1000, "unit": "ohm", "config": "humshunt",
             "bench": "ohmic"},
            {"name": "core_ratio", "about": "Ratio", "min": 199.6, "config": "core", "bench": "core_ratio"},
            {"name": "model_vin", "about": "Model", "max": 50, "unit": "mV", "config": "humshunt", "bench": "model"}]
    values = {"humshunt": {"ohmic": [("tt", 786.0), ("tt", 790.0), ("ff_cold", 648.5)]},
              "core": {"core_ratio": [("tt", 200.0)]}}
    lines = table(rows, values)
    assert lines[2] == ("| ohmic | Slope | at least 600, at most 1000 | 648.5 | 786 to 790 | 790 | ohm | "
                        "schematic cells round the extracted core |")
    assert lines[3].startswith("| core_ratio | Ratio | at least 199.6 | 200 | 200 | 200 |")
    assert "extracted layout" in lines[3]
    assert "| not measured |" in lines[4]


def test_table_escapes_bars():
    rows = [{"name": "tracking", "about": "largest |d5 - d1|", "max": 5, "unit": "mV", "config": "humshunt",
             "bench": "sense_block"}]
    line = table(rows, {"humshunt": {"tracking": [("tt", 0.2)]}})[2]
    assert line.startswith("| tracking | largest \\|d5 - d1\\| | at most 5 | 0.2 |")


def test_echoed_file(tmp_path):
    path = write(tmp_path / "run.log", "vout_v = 1.8001\nnoise\nvout_v = 1.7999\n")
    assert echoed_file(path, "vout_v") == [[1.8001], [1.7999]]
    with pytest.raises(DatasheetError, match="missing"):
        echoed_file(tmp_path / "none.log", "vout_v")
