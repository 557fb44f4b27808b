"""lpf4's LEF abstract, written by Magic from the GDS that `make gds` draws."""

import argparse
import pathlib
import re
import sys

from . import build
from .blocks.lpf4.netlist import PORTS

# direction and use of each port (doc/lpf4.md, "Ports")
DIRECTIONS = {"inp": "input", "inn": "input", "outp": "output", "outn": "output",
              "rep_inp": "input", "rep_inn": "input", "rep_outp": "output", "rep_outn": "output",
              "vcm": "output", "vtune": "inout", "vdd": "inout", "pd": "input", "vss": "inout"}
# vtune is a power pin: it is the supply of every cell and carries their whole current, although
# the receiver's tuning loop sets its level
USES = {"vtune": "power", "vdd": "power", "vss": "ground", "pd": "signal"}
PINS = {port: (DIRECTIONS[port], USES.get(port, "analog")) for port in PORTS}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
LEF_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def lef_tcl(cell, gds, lef, pins):
    """Magic Tcl that reads the GDS, numbers and classes the top cell's port labels in the order
    of pins ({port: (direction, use)}) and writes the abstract."""
    # Magic reads some GDS labels as plain labels, so every top-cell label is made a port first;
    # a label that is no port then shows as an extra pin, which lef_problem refuses
    lines = [f"gds read {{{gds}}}", f"load {cell}", "select top cell", "port makeall"]
    for index, (port, (direction, use)) in enumerate(pins.items(), start=1):
        lines += [f"port {port} index {index}", f"port {port} class {direction}", f"port {port} use {use}"]

    # -hide covers each layer with one obstruction and keeps only the pins open, so no router
    # wires over the integrator nodes
    lines += [f"lef write {{{lef}}} -hide", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def lef_problem(text, cell, pins):
    """Why text is not a whole abstract of cell with exactly the pins of pins, in order, each with
    its direction, its use and a shape on metal, or None."""
    text = re.sub(r"#.*", "", text)
    if not re.search(r"^\s*END\s+LIBRARY\s*$", text, re.M):
        return "it does not end with END LIBRARY (cut off, or not LEF)"
    body = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not body:
        return f"it holds no whole MACRO {cell}"
    body = body[1]
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    try:
        width, height = (float(size[1]), float(size[2])) if size else (0, 0)
    except ValueError:
        return f"its SIZE cannot be read ({size[0].strip()})"
    if width <= 0 or height <= 0:
        return "it gives no SIZE"

    found = re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S)
    names = [name for name, _ in found]
    if names != list(pins):
        return f"its pins are {' '.join(names) or 'none'}, not {' '.join(pins)}"
    for name, pin in found:
        direction, use = pins[name]
        if not re.search(rf"^\s*DIRECTION\s+{LEF_DIRECTIONS[direction]}\s*;", pin, re.M):
            return f"PIN {name} is not DIRECTION {LEF_DIRECTIONS[direction]}"
        if not re.search(rf"^\s*USE\s+{use.upper()}\s*;", pin, re.M):
            return f"PIN {name} is not USE {use.upper()}"
        if not any(layer in METALS for layer in shape_layers(pin)):
            return f"PIN {name} has no shape on metal"
    obstruction = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", body, re.M | re.S)
    if not obstruction or not shape_layers(obstruction[1]):
        return "it has no obstruction"
    return None


def shape_layers(text):
    """The layer of each RECT or POLYGON in a PORT or OBS, or [] where a shape's numbers are none."""
    layers, layer = [], None
    words = text.replace(";", " ; ").split()
    for at, word in enumerate(words):
        if word == "LAYER" and at + 1 < len(words):
            layer = words[at + 1]
        elif word in ("RECT", "POLYGON"):
            end = words.index(";", at) if ";" in words[at:] else len(words)
            numbers = [number for number in words[at + 1:end] if number not in ("MASK", "(", ")")]
            if len(numbers) < 4 or not all(re.fullmatch(r"-?\d+(\.\d+)?", number) for number in numbers):
                return []
            layers.append(layer)
    return layers


def write_lef(gds, out, cell="lpf4", pins=PINS):
    """Magic writes the abstract of cell from gds to out. The old out is deleted first and the new
    one is put in place only once it reads as whole, so make never takes a failed run for a built
    view. SystemExit names what is wrong."""
    gds, out = pathlib.Path(gds).resolve(), pathlib.Path(out).resolve()
    out.unlink(missing_ok=True)
    if not gds.is_file():
        raise SystemExit(f"{gds}: no such GDS (make gds draws it)")
    if problem := build.gds_problem(gds, cell):
        raise SystemExit(f"{gds}: {problem}")
    build.magicrc()

    out.parent.mkdir(parents=True, exist_ok=True)
    written = out.with_name(f"{cell}.magic.lef")
    written.unlink(missing_ok=True)
    tcl, log = out.with_name(f"{cell}.lef.tcl"), out.with_name(f"{cell}.lef.log")
    tcl.write_text(f"cd {{{out.parent}}}\n" + lef_tcl(cell, gds, written, pins))
    code, _ = build.magic(tcl, log)

    text = written.read_text(errors="replace") if written.exists() else ""
    problem = f"Magic exit {code}" if code else lef_problem(text, cell, pins) if text else "Magic wrote no LEF"
    if problem:
        written.unlink(missing_ok=True)
        raise SystemExit(f"{cell}: no LEF ({problem}); see {log}")
    written.replace(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    print(f"lpf4: {write_lef(args.gds, args.out)}")


if __name__ == "__main__":
    sys.exit(main())
