"""Build the layout views: build/tcl/NAME.tcl, then Magic writes build/gds/NAME.gds; primitives'
schematic netlists go to build/netlist/NAME.spice (written by the generator, apart from the layout).

    python3 -m euclay.build [--only NAME ...] [--out build]
"""

import argparse
import json
import os
import pathlib
import subprocess
import sys

from .cells import all_cells, PRIMITIVES

MAGICRC = "{pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def magic(tcl_path, log_path):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set: Magic needs the kit's magicrc")
    rc = MAGICRC.format(pdk=pdk)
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
    return code if code or gds.exists() else -1


def build(names, out):
    out = pathlib.Path(out)
    for sub in ("tcl", "gds", "netlist", "mag", "manifest"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    cells = all_cells()
    failed = []
    for name in names:
        prim = cells[name]()
        gds = (out / "gds" / f"{name}.gds").resolve()
        code = draw(prim, gds, out / "tcl" / f"{name}.tcl", out / "mag" / f"{name}.log")
        if code:
            failed.append(name)
            print(f"{name}: Magic failed (exit {code}); see {out / 'mag' / (name + '.log')}", file=sys.stderr)
            continue
        if name in PRIMITIVES:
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
