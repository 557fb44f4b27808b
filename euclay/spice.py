"""SPICE subcircuit writer for the kit's sg13_lv devices."""


def fmt_um(nm):
    return f"{nm / 1000:g}u"


def mos(name, kind, d, g, s, b, w_nm, l_nm, ng):
    model = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}[kind]
    return f"X{name} {d} {g} {s} {b} {model} w={fmt_um(w_nm)} l={fmt_um(l_nm)} ng={ng} m=1"


def subckt(name, ports, lines, comment=""):
    head = [f"* {comment}"] if comment else []
    return "\n".join(head + [f".subckt {name} {' '.join(ports)}"] + list(lines) + [f".ends {name}"]) + "\n"
