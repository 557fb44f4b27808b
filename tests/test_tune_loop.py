"""The tuning loop of the lpf4 benches (benches/lpf4/tune.inc) against the plain 12-step bisection
(tests/cases/tune/bisection.inc) on a stand-in replica whose gain at fref is exp(k (vtune - v0)):
the same printed vtune_v and vtune_lock_v in fewer op and ac runs."""

import pathlib
import re
import shutil
import subprocess

import pytest

from euclay.blocks.lpf4.bench import BENCHES, loop

ROOT = pathlib.Path(__file__).resolve().parents[1]
BISECTION = ROOT / "tests" / "cases" / "tune" / "bisection.inc"
DECK = """tuning loop on a stand-in replica
vvt vtune 0 1.15
Vrp rep_inp 0 dc 0 ac 0.5
Vrn rep_inn 0 dc 0 ac 0.5 180
Bo rep_outp 0 V = v(rep_inp,rep_inn)*exp({k}*(v(vtune)-{v0}))
Ro rep_outp 0 1k
Rn rep_outn 0 1
.control
.include tune.inc
.endc
.end
"""


def run(folder, loop_text, v0, k):
    """(vtune_v, vtune_lock_v as printed, the number of ac runs) of a loop on the stand-in."""
    folder.mkdir()
    (folder / "tune.inc").write_text(loop_text)
    shutil.copy(BENCHES / "loop.inc", folder / "loop.inc")
    (folder / "deck.sp").write_text(DECK.format(k=k, v0=v0))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"(?m)^(vtune_v|vtune_lock_v) = (\S+)$", done.stdout))
    assert set(found) == {"vtune_v", "vtune_lock_v"}, done.stdout[-2000:] + done.stderr[-2000:]
    return found["vtune_v"], found["vtune_lock_v"], done.stdout.count("No. of Data Rows : 1\n")


# in range, at and near each clamp, between the clamps and the search bounds, past the bounds
@pytest.mark.parametrize("v0, k", [
    (1.2007, 8), (1.15, 2), (1.0437, 30), (1.2991, 8), (1.143560, 30),
    (1.29995, 8), (1.3, 30), (1.3899, 8), (1.660964, 30), (1.79995, 2), (2.0, 8),
    (1.00003, 30), (1.0, 8), (0.890211, 30), (0.70005, 2), (0.5, 30),
])
def test_loop_as_the_bisection(tmp_path, v0, k):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    *new, runs = run(tmp_path / "loop", (BENCHES / "tune.inc").read_text(), v0, k)
    *plain, plain_runs = run(tmp_path / "bisection", BISECTION.read_text(), v0, k)
    assert new == plain
    settings = loop()
    cell = (settings.clamp_hi - settings.clamp_lo) / 4096
    clamped = not settings.clamp_lo + cell < v0 < settings.clamp_hi - cell
    assert plain_runs == (24 if clamped else 12) and runs <= (16 if clamped else 8)


def test_loop_reads_its_settings_from_loop_inc():
    text = (BENCHES / "tune.inc").read_text()
    assert ".include loop.inc" in text and "4096" in text
    assert not re.search(r"(?m)^\s*set tn_(clamp|search)_\w+ =|^\s*set tn_fref =", text)
