from pathlib import Path

import numpy as np

from gerlna import measure
from gerlna.bench import ROOT, TONE, cell_files, cells, code_levels
from gerlna.ngspice import Session, SimulationError, corner_header
from gerlna.stress import gate_stress, subcircuits, transistors

SLEEP = 2e-6        # en low before a wake, long enough for every power-down switch to pull its node
LIMIT = 20e-6       # the wake time that the macro is held to, after which it is used
HOLD = 5e-6         # a node must stay in its band this long before the end of the record
EDGE = 1e-9
OFFSET = 0.4        # X above or below its operating point at a wake
TOLERANCE = 0.01
LEVEL = 0.01        # peak EMF of the gain tone
INJECTION = 0.1     # level of the test generator, about 10 uA peak through 10 kohm
SKIP = 5            # periods of a tone left out at its start

# Longest steps. Against 20 ns, 100 ns moved the wake times by under 0.02 us and cut the CPU time of a record
# by a third to two thirds (extraction, slow_cold). A tone's gain is resolved by the step control alone, within
# 0.04 dB of a 0.2 ns cap (schematic, tt). The injected-current response near the null is not: the step
# control read it 5% low against a 0.2 ns cap, while points every 2 ns in the window read it 0.25% low
# (extraction, slow_cold, code 10), so its windows take RESOLUTION.
SETTLE_STEP = 100e-9
RESOLUTION = 2e-9

# X, out and the bias nets that every wake must settle. Y is left out: it carries X's error times the
# inverter's gain and reaches out only through Cc3, and out is in the list.
NODES = ["in", "out", "xdut.vbs", "xdut.xcore.vbn2", "xdut.xcore.vcas", "xdut.xcore.vbp2",
         "xdut.xcore.vg3", "xdut.xcore.iref_gate"]
# Gates inside the blocks, named block.net in the schematic and block_net in the extraction
INNER = [("xbias", "pbias"), ("xcancel", "g2"), ("xcancel", "gb2"), ("xcancel", "gbs"), ("xadder", "g3")]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {level:.12g}" for time, level in points) + ")"


def step(time, before, after, edge=EDGE):
    return [(time, before), (time + edge, after)]


def windows(starts, periods, level, resolution=None):
    """Points of a tone level switched on at each start for a whole number of periods.

    With a resolution, the level also has a point at every such interval while it is on. ngspice takes each
    point as a breakpoint, so the steps inside a window are no longer than the resolution, while the rest of
    the record keeps its own longest step.
    """
    points = [(0.0, 0.0)]
    for start in sorted(starts):
        if start < points[-1][0]:
            raise ValueError(f"a tone starting at {start:g} s overlaps the one before")
        end = start + periods / TONE
        inner = [] if resolution is None else [(float(time), level) for time in
                                               np.arange(start + EDGE + resolution, end, resolution)]
        points += step(start, 0.0, level) + inner + step(end, level, 0.0)
    return points


class Stimulus:
    """Every pin of the macro as a piecewise-linear level with real edges."""

    def __init__(self, vdd, code):
        self.vdd = vdd
        self.code = code
        self.supply = [(0.0, vdd)]
        self.enable = [(0.0, vdd)]
        self.test = [(0.0, 0.0)]
        self.injection = [(0.0, 0.0)]
        self.emf = [(0.0, 0.0)]

    def pins(self):
        # A trim pin that is high is driven by logic on the macro's supply, so it follows vdd
        lines = [f"vdd vdd 0 {pwl(self.supply)}"]
        for source, level in code_levels(self.code, self.vdd).items():
            bit = source[2:]
            points = [(time, supply * level / self.vdd) for time, supply in self.supply]
            lines += [f"{source} t{bit} 0 {pwl(points)}", f"rt{bit} t{bit} trim{bit} 1k"]
        lines += [f"ven en_drive 0 {pwl(self.enable)}", "ren en_drive en 1k",
                  f"vtest test_drive 0 {pwl(self.test)}", "rtest test_drive test_en 1k",
                  f"vinj_level inj_level 0 {pwl(self.injection)}",
                  f"binj inj 0 v=v(inj_level)*sin(2*pi*{TONE:g}*time)", "rinj inj test_in 10k",
                  f"vemf_level emf_level 0 {pwl(self.emf)}",
                  f"bemf src 0 v=v(emf_level)*sin(2*pi*{TONE:g}*time)", "rs src inx 400", "cblk inx in 1n"]
        return "\n".join(lines) + "\n"


# Current tolerance of Newton's method in the wake transients. With ngspice's 1 pA, some records stopped with a
# time step too small as the wake pulse ended. itl4=100 or another vntol stopped them at the same point, while
# 3 pA let each through, so a device current there does not settle to 1 pA. 10 pA lies far below every
# current that these benches read.
ABSTOL = 1e-11


INSTANCE = "xdut vdd 0 in out iref trim3 trim2 trim1 trim0 test_en test_in en gerlna"
TOP = ROOT / "netlist/gerlna.spice"


def deck(title, corner, stimulus, initial=""):
    reference = (ROOT / "benches/reference.spi").read_text()
    return (f"* {title}\n{corner_header(**corner)}.option abstol={ABSTOL:g}\n{cells()}"
            f".include \"{TOP}\"\n{reference}\n"
            f"* PINS\n{stimulus.pins()}\n"
            f"{INSTANCE}\ncl out 0 2p\nrl out 0 5k\n" + initial + ".end\n")


def inner_name(names, block, net):
    for name in (f"xdut.xcore.{block}.{net}", f"xdut.xcore.{block}_{net}"):
        if name in names:
            return name
    raise SimulationError(f"the netlist has no net {net} in {block}")


def held_nets(names):
    """Nets of the macro that a long sleep can leave at either rail: every node inside it, and out."""
    held = [name for name in names if name.startswith("xdut.") and "#" not in name]
    if not held:
        raise SimulationError("the operating point lists no node inside the macro")
    return held + ["out"]


class Wake:
    """Transients of the macro from a sleep, each in a session of its own, at one corner and code."""

    def __init__(self, title, corner, code, folder=None):
        self.title = title
        self.corner = corner
        self.code = code
        self.folder = Path(folder) if folder else None
        self.runs = 0
        self.transistors = None
        stimulus = Stimulus(corner["vdd"], code)
        with self.session(stimulus, name="awake") as session:
            session.command("op")
            self.names = set(session.vectors())
            self.x_op = float(session.vector("v(in)")[0])
        self.probes = NODES + [inner_name(self.names, block, net) for block, net in INNER]

    def session(self, stimulus, initial="", name=None):
        self.runs += 1
        folder = self.folder / (name or f"run{self.runs}") if self.folder else None
        return Session(deck(self.title, self.corner, stimulus, initial), folder=folder, name="wake")

    def asleep(self, offset, rail, length=LIMIT + HOLD):
        """A stimulus that holds en low for SLEEP and then wakes, and the .ic line of the sleep's start.

        X starts offset from its operating point, and every other net of the macro at rail (0 or vdd).
        """
        stimulus = Stimulus(self.corner["vdd"], self.code)
        stimulus.enable = [(0.0, 0.0)] + step(SLEEP, 0.0, self.corner["vdd"])
        levels = {name: rail for name in held_nets(self.names)}
        levels["in"] = self.x_op + offset
        initial = ".ic " + " ".join(f"v({name})={level:.6g}" for name, level in sorted(levels.items())) + "\n"
        return stimulus, initial, SLEEP + length

    def run(self, stimulus, stop, initial="", max_step=SETTLE_STEP, name=None):
        """One transient; the probes' waves and the time."""
        with self.session(stimulus, initial, name) as session:
            session.tran(EDGE, stop, max_step=max_step)
            return self._waves(session)

    def stress(self, stimulus, stop, initial="", max_step=SETTLE_STEP, name=None, start=None):
        """One transient; the largest gate-to-source or gate-to-drain voltage of any transistor of the macro
        from start on, as gate_stress gives it, then the probes' waves and the time.

        The gates swing within nanoseconds of an edge, where the step control takes short steps anyway: with a
        longest step of 50 ns or 25 ns in place of 100 ns the figure moved by under 0.1 mV (extraction, tt).
        """
        if self.transistors is None:
            self.transistors = transistors(subcircuits([*cell_files(), TOP]), INSTANCE)
        with self.session(stimulus, initial, name) as session:
            session.tran(EDGE, stop, max_step=max_step)
            time, waves = self._waves(session)

            def voltage(node):
                return session.vector(f"v({node})")

            return gate_stress(time, self.transistors, voltage, start), time, waves

    def describe(self, stress):
        """Words for a gate stress: the device, its nets and the time in the record."""
        value, device, pair, time = stress
        drain, gate, source = self.transistors[device]
        return f"{device} from {gate} to {source if pair == 'gs' else drain}, {value:.3f} V at {time * 1e6:.3f} us"

    def _waves(self, session):
        waves = {probe: session.vector(f"v({probe})") for probe in self.probes}
        waves["pulse"] = session.vector("v(xdut.xcore.pulse)")
        for name in ("src", "inj"):
            waves[name] = session.vector(f"v({name})")
        return session.vector("time"), waves

    def settling(self, time, waves, start):
        """Each probe's settling time after start, to within TOLERANCE of its value at the end."""
        return {probe: measure.settling_time(time, waves[probe], TOLERANCE, start=start, hold=HOLD) - start
                for probe in self.probes}


def pulse_end(time, pulse, vdd):
    """Time of the wake pulse's last fall through vdd/2."""
    high = pulse > vdd / 2
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if falls.size == 0:
        raise SimulationError("the wake pulse never falls")
    index = falls[-1]
    fraction = (pulse[index] - vdd / 2) / (pulse[index] - pulse[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def window_gain(time, out, source, start, periods):
    """Gain of a tone burst that begins at start, over its periods after the first SKIP."""
    keep = (time >= start) & (time <= start + periods / TONE)
    return measure.gain_db_transient(time[keep], out[keep], source[keep], TONE, start=start + SKIP / TONE)


def window_response(time, out, generator, start, periods):
    """Output phasor over the test generator's phasor in one burst, after its first SKIP periods."""
    keep = (time >= start) & (time <= start + periods / TONE)
    begin = start + SKIP / TONE
    generated = measure.phasor(time[keep], generator[keep], TONE, begin)
    if abs(generated) == 0:
        raise SimulationError("the test generator has no tone in the window")
    return measure.phasor(time[keep], out[keep], TONE, begin) / generated
