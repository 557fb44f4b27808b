"""The step guides of the lpf4 transient benches and their generator."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "lpf4"
spec = importlib.util.spec_from_file_location("make_guides", BENCHES / "make_guides.py")
guides = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guides)

SPANS = ((0.5, 24.0), (2.0, 96.0))


def test_committed_guides_are_generated():
    assert guides.main(["--check"]) == 0


def test_benches_include_their_guides():
    for bench in guides.BENCHES:
        assert f".include {bench}_guide.inc" in (BENCHES / f"{bench}.sp").read_text()


def test_corners_after_one_release():
    points = guides.corners([100.0], 1100.0, SPANS)
    assert len(points) == 1 + 48 + 36
    assert points[0] == (100.0, 0) and points[48] == (124.0, 0) and points[-1] == (196.0, 0)
    assert [level for _, level in points[:4]] == [0, 1, 0, 1]
    steps = {round(b[0] - a[0], 9) for a, b in zip(points, points[1:])}
    assert steps == {0.5, 2.0}


def test_tenth_has_ten_times_the_corners():
    coarse = guides.corners([100.0, 2100.0], 4000.0, SPANS)
    fine = guides.corners([100.0, 2100.0], 4000.0, SPANS, scale=0.1)
    assert len(fine) - 2 == 10 * (len(coarse) - 2)
    assert fine[-1][0] == pytest.approx(coarse[-1][0])


def test_text_names_the_steps():
    body = guides.text("startup", guides.corners([100.0], 1100.0, SPANS, 0.1), SPANS, 0.1)
    assert "every 0.05 ns to 24 ns, 0.2 ns to 96 ns" in body
    assert body.splitlines()[-1].startswith("Vguide guide 0 pwl(100n 0 100.05n 1 ")


@pytest.mark.parametrize("releases, stop", [([100.0, 196.5], 1000.0), ([100.0], 196.5)])
def test_guide_just_before_the_next_release_or_the_stop(releases, stop):
    assert guides.corners(releases, stop, SPANS)[-1][0] == pytest.approx(releases[-1] + 96.0)


@pytest.mark.parametrize("releases, stop", [([100.0, 196.0], 1000.0), ([100.0], 196.0)])
def test_guide_reaching_the_next_release_or_the_stop(releases, stop):
    with pytest.raises(guides.GuideError, match="not before"):
        guides.corners(releases, stop, SPANS)


@pytest.mark.parametrize("spans, words", [
    (((0.5, 24.25),), "whole number"),
    (((0.5, 24.0), (2.0, 95.0)), "whole number"),
    (((0.0, 24.0),), "positive step"),
    (((-0.5, 24.0),), "positive step"),
    (((0.5, 24.0), (2.0, 24.0)), "an end past 24"),
    (((0.5, float("nan")),), "positive step"),
    ((), "no spans"),
])
def test_spans_refused(spans, words):
    with pytest.raises(guides.GuideError, match=words):
        guides.corners([100.0], 1100.0, spans)


def test_span_of_whole_steps():
    assert guides.corners([100.0], 1100.0, ((0.5, 24.5),))[-1] == (124.5, 1)


@pytest.mark.parametrize("releases, scale, words", [
    ([], 1.0, "at least one"),
    ([0.0], 1.0, "after t = 0"),
    ([100.0], 0.0, "scale"),
    ([100.0], 1.01, "scale"),
])
def test_releases_and_scale_refused(releases, scale, words):
    with pytest.raises(guides.GuideError, match=words):
        guides.corners(releases, 1100.0, SPANS, scale)


def test_check_fails_on_a_missing_or_edited_guide(tmp_path, capsys):
    assert guides.main([], folder=tmp_path) == 0
    assert guides.main(["--check"], folder=tmp_path) == 0
    (tmp_path / "startup_guide_fine.inc").unlink()
    path = tmp_path / "burst_guide.inc"
    path.write_text(path.read_text().replace("100.5n 1", "100.6n 1", 1))
    assert guides.main(["--check"], folder=tmp_path) == 1
    out = capsys.readouterr().out
    assert "burst_guide.inc" in out and "startup_guide_fine.inc" in out and "startup_guide.inc," not in out


def test_bad_spans_write_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(guides, "SPANS", ((0.5, 24.0), (2.0, 2000.0)))
    assert guides.main([], folder=tmp_path) == 1
    assert "not before 2100 ns" in capsys.readouterr().out and not list(tmp_path.iterdir())
