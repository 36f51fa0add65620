import numpy as np

from gerlna.ngspice import SimulationError
from layout import netlist

# The kit's transistors, which the flattening keeps with their drain, gate, source and bulk
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GROUND = "0"


def _instance(words):
    """Nodes and subcircuit of an instance card: the words before the first parameter."""
    bare = [word for word in words[1:] if "=" not in word]
    if len(bare) < 2 or "=" in " ".join(words[1:len(bare) + 1]):
        raise SimulationError(f"instance {words[0]} has its parameters before its nodes")
    return bare[:-1], bare[-1]


def subcircuits(paths):
    """Ports and statements of every subcircuit defined in the files, by name, as the layout script reads them."""
    try:
        return netlist.subcircuits(paths)
    except netlist.NetlistError as error:
        raise SimulationError(str(error)) from None


def transistors(definitions, instance):
    """Drain, gate and source of every transistor under one instance card, by ngspice's flat names.

    A net inside an instance is named by the instance path, xdut.xcore.net, as ngspice names it, and a
    port takes the name of the net on it one level up.
    """
    devices = {}

    def expand(words, path, nets):
        nodes, cell = _instance(words)
        name = f"{path}{words[0]}" if path else words[0]
        if cell in TRANSISTORS:
            if len(nodes) != 4:
                raise SimulationError(f"transistor {name} has {len(nodes)} nodes, not 4")
            devices[name] = tuple(nets(node) for node in nodes[:3])
            return
        if cell not in definitions:
            return
        ports, statements = definitions[cell]
        if len(nodes) != len(ports):
            raise SimulationError(f"{name} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
        outer = dict(zip(ports, (nets(node) for node in nodes)))

        def inner(node):
            if node == GROUND:
                return GROUND
            return outer.get(node, f"{name}.{node}")

        for _, words in statements:
            if words[0].startswith("x"):
                expand(words, f"{name}.", inner)

    expand(instance.lower().split(), "", lambda node: node)
    if not devices:
        raise SimulationError(f"no transistor under {instance.split()[0]}")
    return devices


def gate_stress(time, devices, voltage, start=None):
    """Largest gate-to-source or gate-to-drain voltage of any device over a record, from start on.

    voltage gives the wave of a node by name. Returns the magnitude, the device, the terminal pair (gs or gd)
    and the time.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("a record needs at least two time points")
    keep = np.ones(time.size, dtype=bool) if start is None else time >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two time points from {start:g} s on")
    judged = time[keep]
    waves = {}

    def wave(node):
        if node not in waves:
            full = np.zeros(keep.size) if node == GROUND else np.asarray(voltage(node), dtype=float)
            if full.shape != keep.shape:
                raise ValueError(f"the wave of {node} has {full.size} points, the record {keep.size}")
            if not np.all(np.isfinite(full)):
                raise ValueError(f"the wave of {node} is not finite")
            waves[node] = full[keep]
        return waves[node]

    worst = None
    for name, (drain, gate, source) in sorted(devices.items()):
        for other, pair in ((source, "gs"), (drain, "gd")):
            across = np.abs(wave(gate) - wave(other))
            index = int(np.argmax(across))
            if worst is None or across[index] > worst[0]:
                worst = (float(across[index]), name, pair, float(judged[index]))
    if worst is None:
        raise ValueError("no device to judge")
    return worst
