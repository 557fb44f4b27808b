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


def test_schematic_netlist_and_chosen_rows(tmp_path):
    """A block with no layout: --netlist schematic; --rows passes over rows of samples unread."""
    csv = ("row,where,value,unit,netlist\n"
           "fc,tt temp=27,200.1,MHz,schematic\n"
           "fc,ss temp=27,198.5,MHz,schematic\n"
           "fc_mc,tt temp=27 sample 3,190.0,MHz,schematic\n")
    src = tmp_path / "values.csv"
    src.write_text(csv)
    out = tmp_path / "out.md"
    main([str(src), str(out), "--netlist", "schematic", "--rows", "fc", "--run", "run Y"])
    text = out.read_text()
    assert "200.1" in text and "198.5" in text and "run Y" in text and "190" not in text
    with pytest.raises(SystemExit, match="no figure of the rows idd"):
        main([str(src), str(out), "--netlist", "schematic", "--rows", "fc,idd"])
    with pytest.raises(SystemExit, match="names no corner|not KEY=VALUE"):
        main([str(src), str(out), "--netlist", "schematic"])   # the sample rows cannot be tabulated by point
