"""Sizing of lpf4 (architecture §2.3) from its design inputs and a measured characterisation."""

import argparse
import datetime
import math
import pathlib
import sys

from ... import tables, tech
from .. import gm_cell as gmc
from . import netlist
from .netlist import mim_c, mim_grid
from .sizes import DEVICE_KEYS, DEVICES, SIZES

ROOT = pathlib.Path(__file__).resolve().parents[3]
DESIGN = ROOT / "design" / "lpf4_design.toml"
CHAR = ROOT / "design" / "lpf4_char.toml"
OUT = SIZES
WIDTH_KEYS = ("wn_um", "wp_um", "wn_self_um", "wp_self_um", "wn_cross_um", "wp_cross_um")
CELL_KEYS = ("l_um", "l_self_um", "l_cross_um", "nf_signal", "nf_self", "nf_cross") + WIDTH_KEYS


class SizingError(ValueError):
    """An input that is missing or garbled, or a bound that the sizes cannot hold."""


def q_values(order):
    """Butterworth section Qs, low Q first: 1/(2 cos((2k-1) pi / (2 n)))."""
    if order != 4:
        raise SizingError(f"order = {order}: lpf4 is fourth order (two biquads)")
    return [1 / (2 * math.cos((2 * k - 1) * math.pi / (2 * order))) for k in (1, 2)]


def _read(path, what):
    return tables.read(path, what, SizingError)


def _number(table, key, where, positive=True):
    if key not in table:
        raise SizingError(f"{where}: lacks {key}")
    value = tables.finite(table[key], f"{where}: {key}", SizingError)
    if positive and value <= 0:
        raise SizingError(f"{where}: {key} = {table[key]} is not positive")
    return value


SPEC_KEYS = ("fc_hz", "fc_row_mhz", "order", "noise_max_uvrms", "noise_target_uvrms", "cm_loop_max", "damping_ratio", "vcm_scale",
             "load_out_ff", "load_rep_ff", "wire", "footer_drop_pct", "mim_unit_um", "fc_mismatch_pct")
WIRE_KEYS = ("p_ff", "n_ff", "pn_ff", "side_ff")
CHAR_CELL = ("vtune_nom_v", "cin_ff", "cout_ff", "cq1_ff", "cq2_ff", "cqd_ff", "gm_ms", "gres_ms", "gq1_ms", "gq2_ms",
             "gqd_ms", "gcm_ms", "gmcm_ms", "gq1cm_ms", "gq2cm_ms")
CHAR_FILTER = ("noise_worst_uvrms", "fc_ff_1v0_mhz", "fc_ss_1v3_mhz", "fc_ff_1v0_mc_mhz", "fc_ss_1v3_mc_mhz",
               "fc_slope_ss_1v3_per_v", "idd_ss_1v3_ma", "footer_r_ohm", "cm_loop_worst", "track_ratio")
CHAR_REF = ("width_scale", "gq1_scale", "gq2_scale", "damp_scale", "c_side_f", "rep_trim", "footer_w_um")
TRACK_WINDOW = 0.1      # a tracking ratio further than this from 1 is no wiring effect but a broken run


def read_design(path=DESIGN):
    where = str(path)
    doc = tables.keys(_read(path, "the design inputs"), ("spec", "cell", "damp", "device"), where, SizingError, noun="table")
    spec = tables.keys(doc["spec"], SPEC_KEYS, f"{where}: [spec]", SizingError)
    out = {"spec": {}}
    for key in SPEC_KEYS:
        if key in ("load_out_ff", "load_rep_ff", "fc_row_mhz"):
            pair = spec[key]
            if not (isinstance(pair, list) and len(pair) == 2):
                raise SizingError(f"{where}: [spec] {key} = {pair!r} is not [least, greatest]")
            lo = _number({"v": pair[0]}, "v", f"{where}: [spec] {key}", positive=False)
            hi = _number({"v": pair[1]}, "v", f"{where}: [spec] {key}", positive=False)
            if lo < 0 or hi < lo or (key == "fc_row_mhz" and not 0 < lo < hi):
                raise SizingError(f"{where}: [spec] {key} = {pair}: not 0 <= least <= greatest")
            out["spec"][key] = (lo, hi)
        elif key == "wire":
            if not isinstance(spec[key], str) or not spec[key].strip():
                raise SizingError(f"{where}: [spec] wire = {spec[key]!r} is not the path of a wiring table")
            out["spec"][key] = read_wire(pathlib.Path(path).parent / spec[key])
        elif key == "order":
            value = spec[key]
            if isinstance(value, bool) or not isinstance(value, int):
                raise SizingError(f"{where}: [spec] order = {value!r} is not an integer")
            out["spec"][key] = value
        elif key == "fc_mismatch_pct":
            value = _number(spec, key, f"{where}: [spec]", positive=False)
            if not 0 <= value < 100:
                raise SizingError(f"{where}: [spec] fc_mismatch_pct = {value} is not a share of fc in 0..100 %")
            out["spec"][key] = value
        else:
            out["spec"][key] = _number(spec, key, f"{where}: [spec]")
    if out["spec"]["noise_target_uvrms"] > out["spec"]["noise_max_uvrms"]:
        raise SizingError(f"{where}: the noise target {out['spec']['noise_target_uvrms']} uVrms is over the row's "
                          f"limit {out['spec']['noise_max_uvrms']} uVrms: the noise budget leaves no margin")
    for name in ("cell", "damp"):
        out[name] = gmc.check_sizes(doc[name], f"{where}: [{name}]")
    out["device"] = {}
    for name, table in tables.keys(doc["device"], DEVICES, f"{where}: [device]", SizingError, noun="table").items():
        at = f"{where}: [device.{name}]"
        keys = ("l_um", "finger_um") if name == "footer" else DEVICE_KEYS
        tables.keys(table, keys, at, SizingError)
        entry = {}
        for key in keys:
            if key == "ng":
                entry[key] = tables.count(table[key], f"{at} {key}", "a finger count", SizingError)
            else:
                entry[key] = _number(table, key, at)
                _on_rule(entry[key], key, f"[device.{name}]")
        out["device"][name] = entry
    return out


def read_wire(path, nodes=None):
    """{node: {p_ff, n_ff, pn_ff, side_ff}} of a wiring table (python3 -m euclay.measure.node_wire):
    every integrator node (netlist.NODES, or the names of nodes) once, each figure finite and not
    negative, and side = (p + n)/2 + 2 pn to the table's rounding."""
    where = str(path)
    names = list(nodes or netlist.NODES)
    doc = tables.keys(_read(path, "the wiring table (python3 -m euclay.measure.node_wire)"), ("node",), where,
                      SizingError, noun="table")
    found = tables.keys(doc["node"], names, f"{where}: [node]", SizingError, noun="table")
    out = {}
    for node in names:
        at = f"{where}: [node.{node}]"
        table = tables.keys(found[node], WIRE_KEYS, at, SizingError)
        entry = {key: _number(table, key, at, positive=False) for key in WIRE_KEYS}
        if min(entry.values()) < 0:
            raise SizingError(f"{at}: a negative capacitance")
        side = (entry["p_ff"] + entry["n_ff"]) / 2 + 2 * entry["pn_ff"]
        if abs(side - entry["side_ff"]) > 1e-3 * max(side, 1.0):
            raise SizingError(f"{at}: side_ff = {entry['side_ff']} is not (p + n)/2 + 2 pn = {side:.5g}")
        out[node] = entry
    return out


def _on_rule(value_um, key, where):
    nm = tech.um_to_nm(value_um, f"{where} {key}")
    floor = tech.rule("gate_l_min") if key.startswith("l") else gmc.MIN_W
    if nm < floor:
        raise SizingError(f"{where} {key} = {value_um} um is under {floor / 1000} um (SG13G2 Layout Rules)")


def read_char(path=CHAR):
    where = str(path)
    doc = tables.keys(_read(path, "the characterisation (python3 -m euclay.blocks.lpf4.char)"),
                      ("reference", "cell", "filter"), where, SizingError, noun="table")
    out = {}
    for name, keys in (("reference", CHAR_REF), ("cell", CHAR_CELL), ("filter", CHAR_FILTER)):
        table = tables.keys(doc[name], keys, f"{where}: [{name}]", SizingError, optional=("where", "run"))
        out[name] = {key: _number(table, key, f"{where}: [{name}]", positive=key not in ("gres_ms", "gmcm_ms"))
                     for key in keys}
        if "where" in table:
            out["where"] = str(table["where"])
    if out["cell"]["gmcm_ms"] >= 0:
        raise SizingError(f"{where}: [cell] gmcm_ms = {out['cell']['gmcm_ms']}: an inverter's CM transconductance "
                          "is negative (it inverts); a positive value is a wrong sign")
    return out


def cm_loop(gmcm, gcm, gqcm):
    """The common-mode loop gain of a section (architecture §2.2), two inversions around V1 -> Gm2 ->
    V2 -> Gm3 -> V1, from one cell's CM transconductance gmcm and CM conductance gcm and the
    damping cell's gqcm. V1 holds the outputs of Gm1, Gm3 and the damping cell. V2 holds those of
    the M2 cells of Gm2, each with its own conductance, so one cell's ratio stands for them."""
    return (gmcm / gcm) * (gmcm / (2 * gcm + gqcm))


def scale_cell(style, k, where):
    """The style's widths times k on the 5 nm grid; lengths and fingers kept; checked against the rules."""
    if not (k > 0 and math.isfinite(k)):
        raise SizingError(f"{where}: width scale {k} is not a positive number")
    size = dict(style)
    for key in WIDTH_KEYS:
        size[key] = round(style[key] * k * 1000 / tech.GRID) * tech.GRID / 1000
    try:
        return gmc.check_sizes(size, where)
    except tech.RuleError as error:
        raise SizingError(str(error)) from None


def node_pins(nodes=None):
    """For each integrator node, the cell pins on it: a list of (what, cell key), what in
    'in' (a cell's input pair), 'out' (its output pair), 'q' (a cell in the damping wiring)."""
    nodes = nodes or netlist.NODES
    pins = {node: [] for node in nodes}
    net_node = {net: node for node, pair in nodes.items() for net in pair}
    for inst in netlist.INSTANCES:
        if inst.cell in ("mim", "nmos", "pmos", "keeper") or inst.cell == "vcm":
            continue
        inp, inn, outp, outn = inst.nets[:4]
        if {inp, inn} == {outp, outn}:
            pins[net_node[outp]].append(("q", inst.cell))
            continue
        if outp in net_node:
            pins[net_node[outp]].append(("out", inst.cell))
        if inp in net_node:
            pins[net_node[inp]].append(("in", inst.cell))
    return pins


def size(design, char):
    spec, ref, cc, cf = design["spec"], char["reference"], char["cell"], char["filter"]
    fc = spec["fc_hz"]
    q1, q2 = q_values(spec["order"])
    out = {"filter": {}, "cells": {}, "node": {}, "device": {}}
    # 1. the widths from the noise row: the noise is mostly the signal inverters' flicker noise, whose
    # power follows 1/W whatever c_side is
    k = ref["width_scale"] * (cf["noise_worst_uvrms"] / spec["noise_target_uvrms"]) ** 2
    # 2. c_side that puts the window's ends at those widths geometrically about the middle of row fc,
    # each end the further out of fc on either view at any load and fc where the mismatch rows are
    # judged widened by the spread of their samples
    m = spec["fc_mismatch_pct"] / 100
    top = max(cf["fc_ff_1v0_mhz"], cf["fc_ff_1v0_mc_mhz"] * (1 + m))
    bottom = min(cf["fc_ss_1v3_mhz"], cf["fc_ss_1v3_mc_mhz"] * (1 - m))
    s = math.sqrt(spec["fc_row_mhz"][0] * spec["fc_row_mhz"][1] / (top * bottom))
    c_side = ref["c_side_f"] * (k / ref["width_scale"]) / s
    grow = c_side / ref["c_side_f"]
    gm = 2 * math.pi * fc * c_side
    # 2b. the replica's capacitance trimmed so that the filter's fc lands on fc where the loop locks
    if abs(cf["track_ratio"] - 1) > TRACK_WINDOW:
        raise SizingError(f"tracking ratio {cf['track_ratio']:.4f}: fc where the loop locks is more than "
                          f"{TRACK_WINDOW * 100:g} % off the loop's reference ({char.get('where', 'the characterisation')})")
    rep_trim = ref["rep_trim"] / cf["track_ratio"]
    # 3. Gq cells and the damping cell from the measured conductances (linear in width)
    g = {"gm": cc["gm_ms"] * grow * s}
    k1 = ref["gq1_scale"] * (g["gm"] / q1) / (cc["gq1_ms"])
    k2 = ref["gq2_scale"] * (g["gm"] / q2) / (cc["gq2_ms"])
    kd = ref["damp_scale"] * (spec["damping_ratio"] * g["gm"]) / cc["gqd_ms"]
    kv = spec["vcm_scale"] * k
    scales = {"gm": k, "gq1": k1, "gq2": k2, "damp": kd, "vcm": kv}
    for key, kk in scales.items():
        style = design["damp"] if key == "damp" else design["cell"]
        out["cells"][key] = scale_cell(style, kk, f"cell {key} at width scale {kk:.4f}")
    # 4. c_par of each node, from the reference's pin capacitances scaled by width
    r = {"gm": k / ref["width_scale"], "gq1": k1 / ref["gq1_scale"], "gq2": k2 / ref["gq2_scale"],
         "damp": kd / ref["damp_scale"]}
    pin_c = {("in", "gm"): cc["cin_ff"] * r["gm"], ("out", "gm"): cc["cout_ff"] * r["gm"],
             ("q", "gq1"): cc["cq1_ff"] * r["gq1"], ("q", "gq2"): cc["cq2_ff"] * r["gq2"],
             ("q", "damp"): cc["cqd_ff"] * r["damp"]}
    loads = {"s2b": sum(spec["load_out_ff"]) / 2, "rep": sum(spec["load_rep_ff"]) / 2}
    for node, pins in node_pins().items():
        try:
            devices_ff = sum(pin_c[pin] for pin in pins)
        except KeyError as error:
            raise SizingError(f"node {node}: no characterised capacitance for the pin {error.args[0]}") from None
        wire = spec["wire"][node]
        c_par = (devices_ff + loads.get(node, 0.0) + wire["side_ff"]) * 1e-15
        c_node = c_side * netlist.NODE_MULT.get(node, 1) * (rep_trim if node == "rep" else 1)
        drawn = c_node - c_par
        if drawn <= 0:
            raise SizingError(f"node {node}: c_par {c_par * 1e15:.1f} fF is not less than c_side {c_node * 1e15:.1f} fF")
        c_mim = drawn / 4
        units, side = mim_grid(c_mim, spec["mim_unit_um"])
        out["node"][node] = {"c_par_f": c_par, "c_side_f": c_node, "c_side_drawn_f": drawn, "c_float_f": drawn / 2,
                             "c_mim_f": c_mim, "mim_units": units, "mim_unit_um": side,
                             "mim_drawn_f": mim_c(side, units), "p": c_par / c_node,
                             "wire_p_f": wire["p_ff"] * 1e-15, "wire_n_f": wire["n_ff"] * 1e-15,
                             "wire_pn_f": wire["pn_ff"] * 1e-15,
                             "pins": ", ".join(f"{what} {cell}" for what, cell in pins)}
    # 5. the common-mode loop gain of each section
    gmcm = -cc["gmcm_ms"] * r["gm"]
    gcm = cc["gcm_ms"] * r["gm"]
    gqcm = {"gq1": cc["gq1cm_ms"] * r["gq1"], "gq2": cc["gq2cm_ms"] * r["gq2"]}
    loops = {sec: cm_loop(gmcm, gcm, gqcm[gq]) for sec, gq in ((1, "gq1"), (2, "gq2"))}
    worst = max(loops, key=loops.get)
    if loops[worst] > spec["cm_loop_max"]:
        raise SizingError(f"section {worst}: common-mode loop gain {loops[worst]:.3f} is over {spec['cm_loop_max']} "
                          "(architecture §2.2): more cancellation conductance is needed")
    # the same bound at the nine points, as the reference measured it there (a ratio: width scaling keeps it)
    if cf["cm_loop_worst"] > spec["cm_loop_max"]:
        raise SizingError(f"common-mode loop gain {cf['cm_loop_worst']:.3f} at the worst of the nine points is over "
                          f"{spec['cm_loop_max']} (architecture §2.2; {char.get('where', 'the characterisation')})")
    # 6. the footer from Table 5's drop entry
    drop_v = spec["footer_drop_pct"] / 100 / cf["fc_slope_ss_1v3_per_v"]
    idd = cf["idd_ss_1v3_ma"] * 1e-3 * (k / ref["width_scale"])
    r_max = drop_v / idd
    w_per = ref["footer_w_um"] * cf["footer_r_ohm"] / r_max
    fing = design["device"]["footer"]["finger_um"]
    ng = max(1, math.ceil(w_per / fing))
    footer = {"w_um": round(ng * fing, 3), "l_um": design["device"]["footer"]["l_um"], "ng": ng}
    # every other device (pd buffer, hold switches, vcm switch, keeper) as the design file gives it, in its order
    out["device"] = {name: footer if name == "footer" else dict(entry) for name, entry in design["device"].items()}
    out["filter"] = {"fc_hz": fc, "q1": q1, "q2": q2, "gq1_over_gm": 1 / q1, "gq2_over_gm": 1 / q2,
                     "c_side_f": c_side, "gm_s": gm, "centre_factor": s, "rep_trim": rep_trim,
                     "noise_predicted_uvrms": spec["noise_target_uvrms"],
                     "width_scale": k, "gq1_scale": k1, "gq2_scale": k2, "damp_scale": kd, "vcm_scale": kv,
                     "cm_loop_s1": loops[1], "cm_loop_s2": loops[2], "cm_loop_worst": cf["cm_loop_worst"],
                     "footer_r_max_ohm": r_max, "footer_drop_mv": drop_v * 1e3}
    return out


def _value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, int):
        return str(v)
    if isinstance(v, float):
        return repr(float(f"{v:.6g}"))
    return '"' + str(v).replace('"', "'") + '"'


def write(sizes, design_path, char_path, out_path=OUT):
    lines = [f"# lpf4 sizes: generated by `python3 -m euclay.blocks.lpf4.sizing` on {datetime.date.today()} from",
             f"# {pathlib.Path(design_path).name} (with the wiring table it names) and {pathlib.Path(char_path).name};",
             "# do not edit by hand.",
             "# Read by the lpf4 schematic writer (xschem/gen_lpf4.py), the SPICE writer and the layout.",
             "# Capacitances in F; c_side = c_side_drawn + c_par; c_mim = c_side_drawn/4 (eq. 2); p = c_par/c_side (eq. 4).",
             "# c_par holds the node's pins, its nominal load and its extracted wiring (wire_p + wire_n)/2 + 2 wire_pn.",
             "# Each MIM is mim_units x mim_units square cap_cmim of side mim_unit_um in parallel.", ""]
    lines.append("[filter]")
    lines += [f"{key} = {_value(v)}" for key, v in sizes["filter"].items()]
    for key, cell in sizes["cells"].items():
        lines += ["", f"[cells.{key}]"] + [f"{k} = {_value(v)}" for k, v in cell.items()]
    for node, table in sizes["node"].items():
        lines += ["", f"[node.{node}]"] + [f"{k} = {_value(v)}" for k, v in table.items()]
    for name, table in sizes["device"].items():
        lines += ["", f"[device.{name}]"] + [f"{k} = {_value(v)}" for k, v in table.items()]
    pathlib.Path(out_path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--char", default=str(CHAR))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        sizes = size(read_design(args.design), read_char(args.char))
    except (SizingError, tech.RuleError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    write(sizes, args.design, args.char, args.out)
    f = sizes["filter"]
    print(f"c_side {f['c_side_f'] * 1e15:.1f} fF, Gm {f['gm_s'] * 1e3:.4f} mS, width scale {f['width_scale']:.4f}, "
          f"CM loop gain {f['cm_loop_s1']:.3f} / {f['cm_loop_s2']:.3f}, footer {sizes['device']['footer']['w_um']} um")
    for node, t in sizes["node"].items():
        print(f"  {node}: c_par {t['c_par_f'] * 1e15:.1f} fF, c_mim {t['c_mim_f'] * 1e15:.1f} fF ({t['mim_units']} x {t['mim_units']} of {t['mim_unit_um']} um), p {t['p']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
