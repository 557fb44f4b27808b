"""Table 5 of the architecture measured from a sign-off run."""

import pytest

from euclay.blocks.lpf4 import table5
from euclay.measure.values import FigureError

CLAMPS = (1.0, 1.3)
OP = {"vsl_mv": 5.0, "vtvsl_spread_mv": 2.0, "vtvsl_rep_offset_mv": -0.5}


def values(**fc_vtune):
    out = {}
    for where, (fc, vtune) in fc_vtune.items():
        out["fc", where.replace("_", " temp=")] = fc
        out["vtune", where.replace("_", " temp=")] = vtune
    for k, fc in enumerate((200.0, 202.0, 198.0)):
        out["fc_mc", f"tt temp=27 sample={k}"] = fc
    return out


def test_hand_calculation():
    """tt 27 C locks at 1.15 V with fc 203 MHz: tracking +1.5 %; ss 125 C rests on the 1.3 V clamp
    at 190 MHz: residual -5 %, and its footer drop of 5 mV at 2 /V costs 1 %; the cells' spread of
    2 mV costs 0.4 %; fc over the samples 200, 202 and 198 MHz: sigma 2 MHz, 1 %."""
    found = table5.measure(values(tt_27=(203.0, 1.15), ss_125=(190.0, 1.3)), {"tt temp=27": OP, "ss temp=125": OP},
                           2.0, CLAMPS)
    assert found["tracking"][:2] == (pytest.approx(1.5), "tt temp=27")
    assert found["residual"][:2] == (pytest.approx(-5.0), "ss temp=125")
    assert found["footer"][:2] == (pytest.approx(1.0), "ss temp=125")
    assert found["rail"][0] == pytest.approx(0.4)
    assert found["mismatch"][0] == pytest.approx(1.0)


def test_clamp_tolerance_just_past():
    """1 mV from a clamp rests on it; 1.1 mV above it locks."""
    on = table5.measure(values(ff_125=(210.0, 1.001)), {"ff temp=125": OP}, 2.0, CLAMPS)
    off = table5.measure(values(ff_125=(210.0, 1.0011)), {"ff temp=125": OP}, 2.0, CLAMPS)
    assert on["residual"][0] == pytest.approx(5.0) and on["tracking"][0] is None
    assert off["tracking"][0] == pytest.approx(5.0) and off["residual"][0] is None


def test_worst_in_both_orders():
    """The largest error by size, whichever sign and order."""
    a = values(tt_27=(203.0, 1.15), tt_125=(195.0, 1.2))
    b = values(tt_125=(195.0, 1.2), tt_27=(203.0, 1.15))
    for v in (a, b):
        found = table5.measure(v, {"tt temp=27": OP, "tt temp=125": OP}, 2.0, CLAMPS)
        assert found["tracking"][:2] == (pytest.approx(-2.5), "tt temp=125")
    assert table5.worst([("x", 1.0), ("y", -3.0)]) == ("y", -3.0)
    assert table5.worst([("y", -3.0), ("x", 1.0)]) == ("y", -3.0)


def test_read_values_by_hand(tmp_path):
    """fc and vtune of the extracted layout at a point, and each fc_mc sample, under the keys measure() takes."""
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfc,tt temp=27,202.5,MHz,layout\nvtune,tt temp=27,1.147,V,layout\n"
                    "fc_mc,tt temp=27 sample 3,199.0,MHz,layout\nidd,tt temp=27,4.4,mA,layout\n")
    assert table5.read_values(path) == {("fc", "tt temp=27"): 202.5, ("vtune", "tt temp=27"): 1.147,
                                        ("fc_mc", "tt temp=27 sample 3"): 199.0}


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(FigureError, match="no op figures at tt temp=27"):
        table5.measure(values(tt_27=(203.0, 1.15)), {}, 2.0, CLAMPS)
    v = values(tt_27=(203.0, 1.15))
    for key in [k for k in v if k[0] == "fc_mc"][1:]:
        del v[key]
    with pytest.raises(FigureError, match="1 fc_mc samples"):
        table5.measure(v, {"tt temp=27": OP}, 2.0, CLAMPS)
    with pytest.raises(FigureError, match="no point carries both fc and vtune"):
        table5.measure({("fc", "tt temp=27"): 200.0}, {}, 2.0, CLAMPS)
    path = tmp_path / "values.csv"
    head = "row,where,value,unit,netlist\n"
    path.write_text(head + "fc,tt temp=27,abc,MHz,layout\nvtune,tt temp=27,1.1,V,layout\n")
    with pytest.raises(FigureError, match="abc"):
        table5.read_values(path)
    path.write_text(head + "fc,tt temp=27,200,MHz,layout\nvtune,tt temp=27,1.1,V,layout\nfc_mc,tt temp=27 sample 1,2x,MHz,layout\n")
    with pytest.raises(FigureError, match="2x"):
        table5.read_values(path)
    path.write_text(head + "fc,tt temp=27,200,MHz,schematic\nvtune,tt temp=27,1.1,V,schematic\n")
    with pytest.raises(FigureError, match="layout"):
        table5.read_values(path)
    path.write_text("a,b\n1,2\n")
    with pytest.raises(FigureError, match="header"):
        table5.read_values(path)
    with pytest.raises(FigureError):
        table5.read_values(tmp_path / "none.csv")
    assert table5.main([str(tmp_path / "none"), "--run", "x"]) == 1
