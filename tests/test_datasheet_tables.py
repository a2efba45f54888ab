import runpy
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
tables = runpy.run_path(str(ROOT / "doc" / "datasheet_tables.py"))
CASE = ROOT / "tests" / "cases" / "values_two_rows.csv"


def test_each_corner_in_its_column(capsys):
    tables["main"](["x", str(CASE), "residue_settling", "loop_stability"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[2] == "| residue_settling | ns | schematic | 2.9 |  |  | 2.6 |"
    # several values at one corner print as a range, least first
    assert lines[3] == "| loop_stability | deg | schematic | 60.7 to 106.7 |  |  |  |"


def test_statistic_row_goes_under_its_corner(capsys):
    tables["main"](["x", str(CASE), "comparator_offset"])
    assert capsys.readouterr().out.splitlines()[2] == "| comparator_offset | mV | schematic |  |  |  | 5.27 |"


def test_missing_row_file_or_corner_fails(tmp_path):
    with pytest.raises(SystemExit, match="no figures of row"):
        tables["main"](["x", str(CASE), "power"])
    with pytest.raises(FileNotFoundError):
        tables["main"](["x", str(tmp_path / "none.csv"), "power"])
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nresidue_settling,nokit_corner,2.9,ns,schematic\n")
    with pytest.raises(SystemExit, match="unknown corner"):
        tables["main"](["x", str(garbled), "residue_settling"])
