"""The layout build: Tcl for each cell, GDS from Magic, and the primitives' schematic netlists."""

import argparse
import json
import os
import pathlib
import subprocess
import sys

from .cells import all_cells, XSCHEM

MAGICRC = "{pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def magicrc():
    """The kit's magicrc under $PDK_ROOT, or SystemExit naming what is wrong. Magic started with a
    wrong PDK_ROOT writes empty GDS files and exits 0, so the rc file is checked first."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set: Magic needs the kit's magicrc")
    rc = pathlib.Path(MAGICRC.format(pdk=pdk))
    try:
        text = rc.read_text()
    except OSError:
        raise SystemExit(f"no magicrc at {rc}: PDK_ROOT={pdk} does not hold the ihp-sg13g2 kit") from None
    if "ihp-sg13g2" not in text:
        raise SystemExit(f"{rc} does not load the ihp-sg13g2 technology")
    return rc


def gds_problem(gds, name):
    """Why the GDS at gds is not a drawing of cell name (missing, empty, unreadable, no top cell of
    that name, nothing drawn), or None."""
    gds = pathlib.Path(gds)
    if not gds.exists():
        return "no GDS was written"
    if gds.stat().st_size == 0:
        return "the GDS is empty (0 bytes)"
    import klayout.db as kdb
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        return f"the GDS cannot be read ({' '.join(str(error).split())[:120]})"
    tops = [c.name for c in layout.top_cells()]
    if tops != [name]:
        return f"the GDS's top cells are {tops or 'none'}, not [{name!r}]"
    if layout.cell(name).bbox().empty():
        return "the GDS's top cell draws nothing"
    return None


def magic(tcl_path, log_path):
    rc = magicrc()
    with open(log_path, "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(tcl_path)],
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=600)
    return done.returncode, pathlib.Path(log_path).read_text(errors="replace")


def draw(prim, gds, tcl, log):
    """Magic draws prim from its Tcl and writes gds; returns Magic's exit code (0 and a GDS, or a failure)."""
    gds = pathlib.Path(gds).resolve()
    pathlib.Path(log).parent.mkdir(parents=True, exist_ok=True)
    tcl = pathlib.Path(tcl)
    tcl.write_text(f"cd {pathlib.Path(log).parent.resolve()}\n" + prim.tcl + f"gds write {gds}\nquit -noprompt\n")
    if gds.exists():
        gds.unlink()
    code, _ = magic(tcl, log)
    return code if code or not gds_problem(gds, prim.name) else -1


def outputs(out, name):
    """Every file that building cell name writes (a block's netlist is xschem's, `make netlists`)."""
    files = [out / "tcl" / f"{name}.tcl", out / "gds" / f"{name}.gds", out / "mag" / f"{name}.log",
             out / "manifest" / f"{name}.json"]
    return files + ([out / "netlist" / f"{name}.spice"] if name not in XSCHEM else [])


def build(names, out):
    """Draw each cell of names into out; a cell's old outputs are deleted before it is drawn, so a
    failed drawing leaves none for signoff to pass. SystemExit on a failure, after the rest."""
    magicrc()
    out = pathlib.Path(out)
    for sub in ("tcl", "gds", "netlist", "mag", "manifest"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    cells = all_cells()
    failed = []
    for name in names:
        for path in outputs(out, name):
            path.unlink(missing_ok=True)
        try:
            prim = cells[name]()
        except (ValueError, OSError) as error:
            failed.append(name)
            print(f"{name}: the generator refused: {error}", file=sys.stderr)
            continue
        gds = (out / "gds" / f"{name}.gds").resolve()
        code = draw(prim, gds, out / "tcl" / f"{name}.tcl", out / "mag" / f"{name}.log")
        if code:
            failed.append(name)
            why = gds_problem(gds, name) if code == -1 else f"Magic exit {code}"
            print(f"{name}: Magic failed ({why}); see {out / 'mag' / (name + '.log')}", file=sys.stderr)
            if gds.exists():
                gds.unlink()
            continue
        if name not in XSCHEM:
            (out / "netlist" / f"{name}.spice").write_text(prim.spice)
        (out / "manifest" / f"{name}.json").write_text(json.dumps(prim.manifest, indent=1, default=list))
        print(f"{name}: {gds}")
    if failed:
        raise SystemExit(f"failed: {' '.join(failed)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--only", nargs="*")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    names = args.only or list(all_cells())
    unknown = [n for n in names if n not in all_cells()]
    if unknown:
        raise SystemExit(f"unknown cell: {' '.join(unknown)}")
    build(names, args.out)


if __name__ == "__main__":
    main()
