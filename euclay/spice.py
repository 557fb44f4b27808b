"""SPICE subcircuit writer for the kit's devices, and a reader and flattener of subcircuits."""

from . import tech


def fmt_um(nm):
    return f"{nm / 1000:g}u"


def mos(name, kind, d, g, s, b, w_nm, l_nm, ng):
    model = tech.MODELS[{"n": "nmos", "p": "pmos"}[kind]]
    return f"X{name} {d} {g} {s} {b} {model} w={fmt_um(w_nm)} l={fmt_um(l_nm)} ng={ng} m=1"


def fet(name, kind, nets, size, where):
    """The X line of a kit transistor, kind "nmos" or "pmos", nets d g s b, from sizes in um
    ({"w_um", "l_um", "ng"}); where names the sizes in a RuleError for a value off the grid."""
    w, l = tech.um_to_nm(size["w_um"], f"{where}.w_um"), tech.um_to_nm(size["l_um"], f"{where}.l_um")
    return mos(name, kind[0], *nets, w, l, size["ng"])


def subckt(name, ports, lines, comment=""):
    head = [f"* {comment}"] if comment else []
    return "\n".join(head + [f".subckt {name} {' '.join(ports)}"] + list(lines) + [f".ends {name}"]) + "\n"


def subckts(text):
    """{name: (ports, body lines)} of every .subckt in text; a .subckt without its .ends, or two of one
    name, raises ValueError."""
    out, current = {}, None
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise ValueError(f"line {number}: .subckt {words[1]} inside .subckt {current[0]}")
            if len(words) < 2 or words[1] in out:
                raise ValueError(f"line {number}: a .subckt without a name, or a second .subckt {words[1:2]}")
            current = (words[1], words[2:], [])
        elif head == ".ends":
            if not current:
                raise ValueError(f"line {number}: .ends outside a .subckt")
            out[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(words)
    if current:
        raise ValueError(f".subckt {current[0]} has no .ends")
    return out


def flatten(text, top):
    """The devices of subcircuit `top` with every X line of a subcircuit defined in text expanded:
    a list of (path, model, nets, params) where path joins the instance names with '/', nets are
    top's nets (an inner net is path/net) and params the device's key=value words. X lines of
    models not defined in text (the kit's devices) are the leaves. Raises ValueError on an unknown
    top, a port count mismatch or a recursion."""
    defs = subckts(text)
    if top not in defs:
        raise ValueError(f"no .subckt {top}")
    devices = []

    def expand(name, netmap, prefix, depth):
        if depth > 20:
            raise ValueError(f"subcircuits nested deeper than 20 at {prefix}")
        ports, body = defs[name]
        for words in body:
            if not words[0][0].upper() == "X":
                raise ValueError(f"{name}: only X lines are flattened, not {' '.join(words)}")
            params = [w for w in words[1:] if "=" in w]
            nodes = [w for w in words[1:] if "=" not in w]
            model, nets = nodes[-1], nodes[:-1]
            local = lambda n: netmap.get(n, f"{prefix}{n}")
            path = f"{prefix}{words[0]}"
            if model in defs:
                sub_ports = defs[model][0]
                if len(sub_ports) != len(nets):
                    raise ValueError(f"{path}: {len(nets)} nets for {model}'s {len(sub_ports)} ports")
                expand(model, {p: local(n) for p, n in zip(sub_ports, nets)}, path + "/", depth + 1)
            else:
                devices.append((path, model, tuple(local(n) for n in nets), dict(w.split("=", 1) for w in params)))

    expand(top, {p: p for p in defs[top][0]}, "", 0)
    return devices
