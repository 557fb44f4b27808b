"""The loader of lpf4's sizes table, from which every view is written."""

import pathlib

from ... import tables, tech
from ...primitive import RuleError
from ..gm_cell import check_sizes
from .netlist import CELLS, NODES

SIZES = pathlib.Path(__file__).resolve().parents[3] / "design" / "lpf4_sizes.toml"
TABLES = ("filter", "cells", "node", "device")
FILTER_KEYS = ("fc_hz", "q1", "q2", "gq1_over_gm", "gq2_over_gm", "c_side_f", "gm_s", "centre_factor", "rep_trim",
               "noise_predicted_uvrms", "width_scale", "gq1_scale", "gq2_scale", "damp_scale", "vcm_scale",
               "cm_loop_s1", "cm_loop_s2", "cm_loop_worst", "footer_r_max_ohm", "footer_drop_mv")
NODE_KEYS = ("c_par_f", "c_side_f", "c_side_drawn_f", "c_float_f", "c_mim_f", "mim_units", "mim_unit_um", "mim_drawn_f", "p",
             "wire_p_f", "wire_n_f", "wire_pn_f", "pins")
# the [device] entries: kit devices of the power-down path, the vcm switch, the keeper
DEVICES = ("footer", "buf_n", "buf_p", "hold", "vsw_n", "vsw_p", "keep_div", "keep_foot")
DEVICE_KEYS = ("w_um", "l_um", "ng")


class SizesError(RuleError):
    """A sizes table that is missing, garbled, incomplete, or holds an unknown key or a value off the rules."""


def load_sizes(path=SIZES):
    """The sizes table, checked: read whole, every table and key present and none unknown, numbers
    finite, each cell through gm_cell's own check, each MIM side and device size on the grid and
    above the rules."""
    try:
        return _load_sizes(pathlib.Path(path))
    except SizesError:
        raise
    except RuleError as error:   # gm_cell's SizeError, tech's grid check: one kind of error for the caller
        raise SizesError(str(error)) from None


def _load_sizes(path):
    doc = tables.keys(tables.read(path, "the lpf4 sizes", SizesError), TABLES, str(path), SizesError, noun="table")
    out = {"filter": {}, "cells": {}, "node": {}, "device": {}}

    f = tables.keys(doc["filter"], FILTER_KEYS, f"{path}: [filter]", SizesError)
    out["filter"] = {key: tables.finite(f[key], f"{path}: [filter] {key}", SizesError) for key in FILTER_KEYS}

    tables.keys(doc["cells"], CELLS, f"{path}: [cells]", SizesError, noun="table")
    for key in CELLS:
        out["cells"][key] = check_sizes(doc["cells"][key], f"{path}: [cells.{key}]")

    for node, table in tables.keys(doc["node"], NODES, f"{path}: [node]", SizesError, noun="table").items():
        where = f"{path}: [node.{node}]"
        tables.keys(table, NODE_KEYS, where, SizesError)
        entry = {key: tables.finite(table[key], f"{where} {key}", SizesError) for key in NODE_KEYS
                 if key not in ("pins", "mim_units")}
        entry["mim_units"] = tables.count(table["mim_units"], f"{where} mim_units", "a count of units per side", SizesError)
        if not isinstance(table["pins"], str) or not table["pins"].strip():
            raise SizesError(f"{where} pins = {table['pins']!r} is not a list of pins in words")
        entry["pins"] = table["pins"]
        tech.um_to_nm(entry["mim_unit_um"], f"{where} mim_unit_um")
        if min(entry[key] for key in ("wire_p_f", "wire_n_f", "wire_pn_f")) < 0:
            raise SizesError(f"{where}: a negative wiring capacitance")
        if entry["c_side_drawn_f"] <= 0 or not 0 <= entry["p"] < 1:
            raise SizesError(f"{where}: c_side_drawn {entry['c_side_drawn_f']} F, p {entry['p']}: not a drawable node")
        out["node"][node] = entry

    for name, table in tables.keys(doc["device"], DEVICES, f"{path}: [device]", SizesError, noun="table").items():
        where = f"{path}: [device.{name}]"
        tables.keys(table, DEVICE_KEYS, where, SizesError)
        ng = tables.count(table["ng"], f"{where} ng", "a finger count", SizesError)
        w = tech.um_to_nm(tables.finite(table["w_um"], f"{where} w_um", SizesError), f"[device.{name}] w_um")
        l = tech.um_to_nm(tables.finite(table["l_um"], f"{where} l_um", SizesError), f"[device.{name}] l_um")
        if l < tech.rule("gate_l_min") or w < ng * (tech.rule("cont") + 2 * tech.rule("cont_act_enc")):
            raise SizesError(f"{where} w {w} nm, l {l} nm, {ng} fingers: under the rules")
        out["device"][name] = {"w_um": float(table["w_um"]), "l_um": float(table["l_um"]), "ng": ng}
    return out
