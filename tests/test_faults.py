"""The planted faults: each says it is deliberate and applies cleanly to the committed tree."""

import importlib.util
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
PATCHES = ["halved_integrator_cap", "halved_signal_pmos", "shorted_cell_outputs", "swapped_signal_inputs", "mim_spacing_cut",
           "geometry_ring_left_out", "geometry_ring_opened", "geometry_ring_contacts_dropped", "geometry_dummy_dropped",
           "geometry_mim_dummy_ring_dropped"]


def test_every_patch_is_listed():
    assert sorted(p.stem for p in FAULTS.glob("*.patch")) == sorted(PATCHES)


def generator():
    spec = importlib.util.spec_from_file_location("make_fault_patches", FAULTS / "make_fault_patches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", PATCHES)
def test_first_lines_say_deliberate(name):
    head = "".join((FAULTS / f"{name}.patch").read_text().split("\n")[:10])
    assert "deliberate test bug" in head.lower()


@pytest.mark.parametrize("name", PATCHES)
def test_patch_applies_to_the_tree(tmp_path, name):
    text = (FAULTS / f"{name}.patch").read_text()
    touched = sorted({line[6:] for line in text.split("\n") if line.startswith("--- a/")})
    for rel in touched:
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, tmp_path / rel)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--dry-run", "-i", str(FAULTS / f"{name}.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout + done.stderr


@pytest.mark.parametrize("name", ["halved_integrator_cap", "halved_signal_pmos", "shorted_cell_outputs"])
def test_patch_is_the_generators(name):
    made = getattr(generator(), name)()
    assert made == (FAULTS / f"{name}.patch").read_text(), f"run python3 tests/faults/make_fault_patches.py ({name})"


def test_halved_cap_halves_the_node_capacitance():
    """The patched MIM units give half the drawn capacitance of node s1b, within 0.5 %, drawn as
    the sizing draws a MIM of that value (4 x 4 units in place of 6 x 6)."""
    from euclay.blocks.lpf4.netlist import mim_c
    from euclay.blocks.lpf4.sizes import load_sizes
    import re
    text = (FAULTS / "halved_integrator_cap.patch").read_text()
    node = load_sizes()["node"]["s1b"]
    old = node["mim_unit_um"], node["mim_units"]
    new = float(re.search(r"(?m)^\+mim_unit_um = (\S+)$", text)[1]), int(re.search(r"(?m)^\+mim_units = (\d+)$", text)[1])
    assert float(re.search(r"(?m)^-mim_unit_um = (\S+)$", text)[1]) == old[0]
    assert int(re.search(r"(?m)^-mim_units = (\d+)$", text)[1]) == old[1]
    assert (old[1], new[1]) == (6, 4)
    assert mim_c(*new) / mim_c(*old) == pytest.approx(0.5, rel=5e-3)
