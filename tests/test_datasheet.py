import pytest

from euclay.datasheet import main, table
from euclay.measure.values import read_values

CSV = ("row,where,value,unit,netlist\n"
       "gm,ff temp=27 vtune=1.0,1.5,mS,layout\n"
       "gm,tt temp=27 vtune=1.0,1.25,mS,layout\n"
       "gres,tt temp=27 vtune=1.0,-0.01,,layout\n"
       "gm,tt temp=27 vtune=1.0,9.9,mS,schematic\n")


def test_table_orders_corners_and_takes_layout_values():
    text = table(read_values(CSV, netlist="layout"), "run X")
    lines = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ff")]
    assert lines[0].startswith("| tt") and "1.25" in lines[0] and "-0.01" in lines[0]
    assert lines[1].startswith("| ff") and "1.5" in lines[1]
    assert "9.9" not in text and "run X" in text


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        main([str(tmp_path / "none.csv"), str(tmp_path / "out.md")])
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\ngm,tt temp=27,abc,mS,layout\n")
    with pytest.raises(SystemExit, match="not a number"):
        main([str(bad), str(tmp_path / "out.md")])
    assert not (tmp_path / "out.md").exists()
