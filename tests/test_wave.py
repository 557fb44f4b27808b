"""The wrdata reader of the transient benches."""

import numpy as np
import pytest

from euclay.measure.values import FigureError
from euclay.measure.wave import read_wrdata, write_wrdata

GOOD = (" 0.00000000e+00  1.20000000e+00  0.00000000e+00  8.17597763e-07\n"
        " 1.00000000e-12  1.20000000e+00  1.00000000e-12  8.17597765e-07\n"
        " 3.00000000e-12  0.60000000e+00  3.00000000e-12  8.17597768e-07\n")


def write(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    return path


def test_reads_ngspice_format(tmp_path):
    t, (pd, vd) = read_wrdata(write(tmp_path, GOOD), 2)
    assert t.tolist() == [0.0, 1e-12, 3e-12]
    assert pd.tolist() == [1.2, 1.2, 0.6]
    assert vd[2] == pytest.approx(8.17597768e-07, rel=1e-12)


def test_round_trip(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    path = tmp_path / "rt.txt"
    write_wrdata(path, t, [np.sin(t * 1e7), np.cos(t * 1e7)])
    t2, (a, b) = read_wrdata(path, 2)
    assert np.allclose(t2, t, rtol=1e-8) and np.allclose(a, np.sin(t * 1e7), atol=1e-8)


@pytest.mark.parametrize("text, words", [
    (GOOD.replace(" 1.00000000e-12  1.20000000e+00  1.00000000e-12  8.17597765e-07\n", "\n"), "blank"),
    (GOOD + " 4.0e-12  0.5\n", "fields"),                                         # a line cut short
    (GOOD.replace("8.17597768e-07", "8.17597768e-0x"), "not a number"),
    (GOOD.replace("8.17597768e-07", "nan"), "not"),
    (GOOD.replace("3.00000000e-12  8.17597768e-07", "3.50000000e-12  8.17597768e-07"), "differs"),
    (GOOD.replace("3.00000000e-12", "1.00000000e-12"), "does not increase"),
    (GOOD.splitlines()[0] + "\n", "time points"),
    ("", "time points"),
    # cut short: mid-number in the last line (every field still a number), after a point
    (GOOD[:-6], "its last line .*  8.1759776' has no end of line: cut short"),
    (GOOD.replace("8.17597765e-07", "0."), "line 2: '0.' is not a number"),
    (GOOD.replace("8.17597765e-07", "8.17597765e-"), "line 2: '8.17597765e-' is not a number"),
])
def test_garbled_files_fail(tmp_path, text, words):
    with pytest.raises(FigureError, match=words):
        read_wrdata(write(tmp_path, text), 2)


def test_wrong_vector_count_fails(tmp_path):
    with pytest.raises(FigureError, match="fields"):
        read_wrdata(write(tmp_path, GOOD), 1)
    for bad in (0, 1.5, True, "2"):
        with pytest.raises(FigureError, match="vectors"):
            read_wrdata(write(tmp_path, GOOD), bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FigureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", 2)
