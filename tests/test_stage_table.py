"""The datasheet's stage table: each figure under its corner, and a missing or garbled log fails."""
import runpy
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
table = runpy.run_path(str(ROOT / "doc" / "stage_table.py"))
NAMES = ["gain{k}", "dplus{k}_mv", "dminus{k}_mv", "holdcm{k}_mv", "h3_{k}_per_v2", "eps{k}_pct",
         "settle{k}_pct", "headroom{k}_mv"]


def write_log(path, offset, headroom1=True):
    lines = []
    for k in range(1, 8):
        for n, name in enumerate(NAMES):
            if name.startswith("headroom") and k == 1 and not headroom1:
                continue
            lines.append(f"{name.format(k=k)} = {offset + 10 * k + n}")
    path.write_text("\n".join(lines) + "\n")


def test_each_corner_in_its_column_in_the_given_order(tmp_path, capsys):
    write_log(tmp_path / "a.log", 0)
    write_log(tmp_path / "b.log", 1000, headroom1=False)
    table["main"](["x", f"tt={tmp_path / 'a.log'}", f"ff_hot={tmp_path / 'b.log'}"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| stage | figure | tt | ff_hot |"
    # stage 2's gain: 10 * 2 + 0 at tt, 1000 more at ff_hot
    assert "| 2 | G | 20.000 | 1020.000 |" in lines
    # stage 3's memory (the sixth figure) is 35
    assert "| 3 | memory (%) | 35.000 | 1035.000 |" in lines
    # stage 1's headroom missing from the second log prints as not read
    assert "| 1 | follower V_DS - V_DSAT (mV) | 17 | not read |" in lines


def test_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        table["main"](["x", f"tt={tmp_path / 'none.log'}"])
    short = tmp_path / "short.log"
    short.write_text("gain1 = 1.7\n")
    with pytest.raises(SystemExit, match="no "):
        table["main"](["x", f"tt={short}"])
    garbled = tmp_path / "garbled.log"
    write_log(garbled, 0)
    garbled.write_text(garbled.read_text().replace("gain2 = 20", "gain2 = nokit"))
    with pytest.raises(SystemExit, match="not a number"):
        table["main"](["x", f"tt={garbled}"])
    with pytest.raises(SystemExit, match="CORNER=LOG"):
        table["main"](["x", "tt"])
