import re
from collections import namedtuple
from fractions import Fraction
from pathlib import Path

# kit name: drawn kind, terminal count
KINDS = {
    "sg13_lv_nmos": ("nmos", 4),
    "sg13_lv_pmos": ("pmos", 4),
    "rppd": ("rppd", 3),
    "rhigh": ("rhigh", 3),
    "cap_cmim": ("cmim", 2),
}
REQUIRED = {"nmos": ("w", "l", "ng"), "pmos": ("w", "l", "ng"), "rppd": ("w", "l"), "rhigh": ("w", "l"),
            "cmim": ("w", "l")}

# SPICE scale factors against a micrometre
SCALES = {"t": Fraction(10**18), "g": Fraction(10**15), "meg": Fraction(10**12), "k": Fraction(10**9),
          "m": Fraction(1000), "u": Fraction(1), "n": Fraction(1, 1000), "p": Fraction(1, 10**6),
          "f": Fraction(1, 10**9), "": Fraction(10**6)}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)[a-z]*$")

# width and length in um; a transistor's width is that of one finger
Device = namedtuple("Device", "name kind nets body width length fingers")


class NetlistError(ValueError):
    pass


def micrometres(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError("%s: cannot read the value %r" % (where, text))
    return Fraction(match[1]) * SCALES[match[2]]


def lines_of(path):
    """Statements of a SPICE file, lower case, with continuation lines joined and comments dropped."""
    statements = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("$ ")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise NetlistError("%s:%d: continuation with nothing to continue" % (path, number))
            statements[-1][1].extend(line[1:].split())
            continue
        statements.append(("%s:%d" % (path, number), line.split()))
    return statements


def subcircuits(paths):
    """Every subcircuit in the files: name to (pins, statements)."""
    found = {}
    for path in paths:
        current = None
        for where, words in lines_of(path):
            if words[0] == ".subckt":
                if current is not None:
                    raise NetlistError("%s: .subckt inside %s" % (where, current))
                if len(words) < 2 or any("=" in word for word in words):
                    raise NetlistError("%s: a subcircuit needs a name and plain pins" % where)
                current = words[1]
                if current in found:
                    raise NetlistError("%s: %s is defined twice" % (where, current))
                found[current] = (words[2:], [])
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError("%s: .ends outside a subcircuit" % where)
                current = None
            elif current is not None:
                found[current][1].append((where, words))
        if current is not None:
            raise NetlistError("%s: %s has no .ends" % (path, current))
    return found


def device(name, kind, nodes, params, where):
    for key in REQUIRED[kind]:
        if key not in params:
            raise NetlistError("%s: %s has no %s" % (where, name, key))
    if "m" in params and micrometres(params["m"], where) != SCALES[""]:
        raise NetlistError("%s: %s has a multiplier, which the layout does not draw" % (where, name))
    width = micrometres(params["w"], where)
    length = micrometres(params["l"], where)
    if kind in ("nmos", "pmos"):
        fingers = micrometres(params["ng"], where) / SCALES[""]
        if fingers.denominator != 1 or fingers < 1:
            raise NetlistError("%s: %s has %s fingers" % (where, name, params["ng"]))
        drain, gate, source, body = nodes
        return Device(name, kind, (drain, gate, source), body, float(width / fingers), float(length),
                      int(fingers))
    if kind == "cmim":
        return Device(name, kind, tuple(nodes), None, float(width), float(length), None)
    return Device(name, kind, tuple(nodes[:2]), nodes[2], float(width), float(length), None)


def read(paths, top):
    """Flat list of the kit devices under subcircuit top, as an ordered dict by hierarchical name.

    Nets of the top keep their names, and so do the inner nets of its instances, which must not
    meet a net of the same name elsewhere.
    """
    cells = subcircuits(paths)
    if top not in cells:
        raise NetlistError("no subcircuit %s" % top)
    devices = {}
    owners = {}

    def expand(cell, prefix, netmap):
        pins, statements = cells[cell]
        for where, words in statements:
            if words[0].startswith("."):
                raise NetlistError("%s: %s is not read" % (where, words[0]))
            if not words[0].startswith("x"):
                raise NetlistError("%s: unknown device %s" % (where, words[0]))
            plain = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            name, nodes, model = plain[0], plain[1:-1], plain[-1] if len(plain) > 1 else ""
            full = prefix + name
            if full in devices:
                raise NetlistError("%s: %s appears twice" % (where, full))
            nets = []
            for node in nodes:
                if node not in netmap:
                    if owners.setdefault(node, prefix or top) != (prefix or top):
                        raise NetlistError("%s: inner net %s of %s is also a net of %s"
                                           % (where, node, prefix or top, owners[node]))
                    netmap[node] = node
                nets.append(netmap[node])
            if model in KINDS:
                kind, count = KINDS[model]
                if len(nets) != count:
                    raise NetlistError("%s: %s has %d terminals, %s takes %d" % (where, name, len(nets), model, count))
                devices[full] = device(full, kind, nets, params, where)
            elif model in cells:
                inner = cells[model][0]
                if len(nets) != len(inner) or params:
                    raise NetlistError("%s: %s does not fit subcircuit %s" % (where, name, model))
                expand(model, full + ".", dict(zip(inner, nets)))
            else:
                raise NetlistError("%s: no subcircuit or device %s for %s" % (where, model or "given", name))

    top_pins = cells[top][0]
    for pin in top_pins:
        owners[pin] = top
    expand(top, "", {pin: pin for pin in top_pins})
    return devices
