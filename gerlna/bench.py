import argparse
import math
import os
import re
from pathlib import Path

import numpy as np

from gerlna import measure, trim
from gerlna.ngspice import Schedule, Session, SimulationError, corner_header, with_nodesets

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("lna_match", "lna_cancel", "lna_adder", "lna_bias", "lna_inject", "lna_wake")
CORE = "gerlna_core"
BITS = 4
TONE = 30e6
PRODUCTION = {"vdd": 1.2, "temp": 27.0}
BAND = (10e6, 100e6)
SOURCE_RESISTANCE = 400.0

# The core joined as in gerlna, but with a bench link from X to the cancelling input, so that the
# rejection's reference can ground that input in the same session and mismatch sample.
MACRO = """* CORE
xcore vdd 0 in in cancel_in y y out vbs vbs iref trim3 trim2 trim1 trim0 test_en test_in en gerlna_core
rcancel_link in cancel_in 1m noisy=0
rcancel_ground cancel_in 0 1e12 noisy=0
"""

ELECTRODE = """* EMF SOURCE AND ELECTRODE COUPLING
vemf_level emf_level 0 0
bemf emf 0 v=v(emf_level)*sin(2*pi*30e6*time)
vs src emf dc 0 ac 1
rs src inx 400
cblk inx in 1n
"""


# A copy of Mbs beside the core reads the servo's share of the current into out through the pins. Its gate
# is buffered from vbs, which Mbs's gate sees through rfs with no DC current, so the copy does not load the
# servo's output, and its drain is held at the DC of out. The copy has a mismatch draw of its own, so on a
# mismatch sample it differs from Mbs by that draw.
SERVO_COPY = """* SERVO SHARE COPY
eservo_gate servo_gate 0 vbs 0 1
xservo_copy servo_drain servo_gate vdd vdd sg13_lv_pmos {parameters}
vservo_sense servo_drain servo_hold 0
eservo_drain servo_hold 0 out 0 1
"""


def servo_copy(path=ROOT / "netlist/lna_cancel.spice"):
    """Bench lines of a copy of Mbs, sized from the instance xmbs in the cancelling stage's schematic."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.findall(r"^\s*xmbs\s+(.*)$", text, re.I | re.M)
    if len(found) != 1:
        raise SimulationError(f"{path} holds {len(found)} instances named xmbs, not one")
    words = found[0].split("$")[0].split()
    parameters = [word for word in words[5:] if "=" in word]
    if len(words) < 6 or words[4].lower() != "sg13_lv_pmos" or len(parameters) != len(words) - 5:
        raise SimulationError(f"xmbs in {path} is not an sg13_lv_pmos with four nodes and named parameters")
    named = {word.split("=", 1)[0].lower() for word in parameters}
    if not {"w", "l", "ng"} <= named or "m" in named:
        raise SimulationError(f"xmbs in {path} must give w, l and ng, and no m")
    return SERVO_COPY.format(parameters=" ".join(parameters))


def cell_files():
    """Netlists of the core: the sign-off tool's netlist when it runs the bench, else the project's schematics.

    Where the sign-off netlist holds only the leaf blocks, the core's schematic wires them.
    """
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return [ROOT / f"netlist/{cell}.spice" for cell in (*CELLS, CORE)]
    if not Path(netlist).is_file():
        raise SimulationError(f"SIGNOFF_NETLIST names {netlist}, which does not exist")
    if re.search(rf"^\s*\.subckt\s+{CORE}\s", Path(netlist).read_text(), re.I | re.M):
        return [Path(netlist)]
    return [Path(netlist), ROOT / f"netlist/{CORE}.spice"]


def cells():
    return "".join(f'.include "{path}"\n' for path in cell_files())


def deck(title, corner, body):
    fixture = (ROOT / "benches/fixture.spi").read_text()
    return f"* {title}\n{corner_header(**corner)}{cells()}{fixture}\n{body}\n.end\n"


# WARM START
# From ngspice's start of zeros every operating point of the extraction needs dynamic gmin stepping, about 430
# Newton iterations and 0.9 s of CPU at tt, and a search or a rejection costs one per analysis. With a .nodeset
# on each node at an operating point of the same sample, one converges directly in about 20 iterations, to the
# same point, as long as the nodes that a change of state throws to the other rail are left free: held at the
# wrong rail through ngspice's first passes, the trim pins, their logic and the DAC unit drains turned Newton
# away, and gmin stepping then took more iterations than from zeros. A first session finds the operating
# point, and one in the other state (vary) marks the nodes that move by more than FREE. At tt, flipping every
# trim bit threw those nodes by 0.46 to 1.2 V and moved none of the others by more than 14 mV.
# The first session draws the same sample, because the seed and every device line are the same and the
# nodesets come after them, and the check below stops the bench if it ever did not.
FREE = 0.1  # V
# A node held only by subthreshold current, such as the inner node of a NAND stack, moves by some 50 uV between
# solutions, while a mismatch sample moves the bias nodes by millivolts.
SAME_POINT = 1e-4  # V, on every node


def warm_session(text, folder=None, name="deck", vary=None):
    """A session of the deck with a .nodeset at its operating point as written on each node that vary, applied
    to a first session, moves by FREE or less."""
    with Session(text, folder=folder, name=f"{name}_start") as first:
        start = first.node_voltages()
        held = dict(start)
        if vary is not None:
            vary(first)
            other = first.node_voltages()
            held = {node: value for node, value in start.items() if abs(other.get(node, math.inf) - value) <= FREE}
    session = Session(with_nodesets(text, held), folder=folder, name=name)
    try:
        again = session.node_voltages()
        moved = max(start, key=lambda node: abs(again.get(node, math.inf) - start[node]))
        if not abs(again.get(moved, math.inf) - start[moved]) <= SAME_POINT:
            raise SimulationError(f"with its nodesets the deck finds {moved} at {again.get(moved)} V against "
                                  f"{start[moved]} V without; see {session.log_path}")
    except BaseException:
        session.close()
        raise
    return session


def corner_from_environment():
    """Corner of a sign-off run, or typical when the bench runs by hand."""
    def value(name, default):
        return os.environ.get(f"SIGNOFF_{name.upper()}") or default

    seed = value("seed", None)
    return {"process": value("process", "tt"), "vdd": float(value("vdd", 1.2)), "temp": float(value("temp", 27)),
            "res": value("res", "typ"), "cap": value("cap", "typ"), "seed": int(seed) if seed else None}


def search_reading():
    """How the bench's search reads each code: --read capture (the default) or --read ac.

    The AC form is the small-signal phasor that the tester's correlation computes, at a few percent of the
    CPU time of a transient capture.
    """
    parser = argparse.ArgumentParser()
    parser.add_argument("--read", choices=("capture", "ac"), default="capture", help="how the search reads each code")
    return parser.parse_args().read


def code_levels(code, vdd):
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"code {code} is outside 0 to {(1 << BITS) - 1}")
    return {f"vt{bit}": vdd * (code >> bit & 1) for bit in range(BITS)}


class _SessionBench:
    session: Session

    def inject(self, level):
        raise NotImplementedError

    # A level of 0.1 V (10 uA peak) reads the in-phase response about 1.2% of the span of codes 0 to 15 below
    # the AC analysis near the null at slow_cold, from the circuit's large-signal response, while 0.02 V agrees
    # within 0.1%. So the two readings can part on a near-tie of the last step.
    def held_capture(self, periods=20, skip=4, level=0.1):
        """One capture of the test tone by a short transient from the operating point."""
        self.inject(level)
        try:
            self.session.tran(0.1e-9, (periods + skip) / TONE, max_step=0.2e-9)
            time = self.session.vector("time")
            keep = time >= skip / TONE
            return time[keep], self.session.vector("v(inj)")[keep], self.session.vector("v(out)")[keep]
        finally:
            self.inject(0.0)

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


class Amplifier(_SessionBench):
    """One mismatch sample of the macro in one ngspice session, with its bench around it.

    With warm (the default) every operating point starts from the nodes of the deck's own, as warm_session
    finds them, with the nodes that the trim bits switch left free.
    """

    def __init__(self, title, corner, folder=None, body=MACRO, name="amplifier", warm=True, electrode=ELECTRODE):
        text = deck(title, corner, body + electrode)
        if warm:
            self.session = warm_session(text, folder, name, vary=lambda first: self._flip_bits(first, corner["vdd"]))
        else:
            self.session = Session(text, folder=folder, name=name)
        self.vdd = corner["vdd"]
        self.temp = corner["temp"]
        self.code = 8

    @staticmethod
    def _flip_bits(session, vdd):
        """The deck's trim pins from code 8, as written, to code 7, so that every bit changes."""
        for source, level in code_levels(7, vdd).items():
            session.alter(source, dc=level)

    def conditions(self, vdd, temp):
        """Supply and temperature of the analyses that follow; the trim pins follow the supply."""
        self.vdd, self.temp = vdd, temp
        self.session.command(f"option temp={temp!r}")
        self.session.alter("vdd", dc=vdd)
        self.set_code(self.code)

    def set_code(self, code):
        self.code = code
        for source, level in code_levels(code, self.vdd).items():
            self.session.alter(source, dc=level)

    def set_test(self, enabled):
        self.session.alter("vtest", dc=self.vdd if enabled else 0.0)

    def cancel_input(self, grounded):
        """Ground the cancelling stage's input for the reference of the rejection, or link it to X."""
        self.session.alter("rcancel_link", 1e12 if grounded else 1e-3)
        self.session.alter("rcancel_ground", 1e-3 if grounded else 1e12)

    # TRIM TESTER, ONE OPERATING POINT PER STEP
    # Each capture starts from the operating point at the new code, which is the limit of a long wait.

    def wait(self, seconds):
        pass

    def inject(self, level):
        self.session.alter("vinj_level", dc=level)

    def capture(self):
        return self.held_capture()

    def production_trim(self, reading="capture"):
        self.conditions(**PRODUCTION)
        return self.trim(reading)

    def trim(self, reading="capture"):
        """The procedure's search, each code read from a capture or, with reading="ac", from an AC analysis."""
        if reading == "capture":
            return trim.trim(self)
        if reading != "ac":
            raise ValueError(f"reading is 'capture' or 'ac', not {reading!r}")
        result = trim.search(self.code_response)
        self.set_code(result.code)
        return result

    # SMALL-SIGNAL FIGURES

    def small_signal(self, points=20, start=BAND[0], stop=BAND[1], variation="dec"):
        self.session.ac(start, stop, points, variation)
        frequency = np.real(self.session.vector("frequency"))
        gain = measure.gain_db(self.session.vector("v(out)"), self.session.vector("v(src)"))
        current = (self.session.vector("v(src)") - self.session.vector("v(inx)")) / SOURCE_RESISTANCE
        s11 = measure.s11_from_ac(self.session.vector("v(inx)"), current, SOURCE_RESISTANCE)
        return frequency, gain, s11

    def noise_figure(self, start, stop, points=20, variation="dec"):
        plot = self.session.noise("v(out)", "vs", start, stop, points, variation)
        frequency = np.real(self.session.vector(f"{plot}.frequency"))
        density = np.real(self.session.vector(f"{plot}.inoise_spectrum"))
        return frequency, measure.noise_figure_db(density, SOURCE_RESISTANCE, self.temp)

    def injected_response(self):
        """Output over the injected test current at 30 MHz, by AC, with the test port enabled."""
        output, generator, port = self._injected_ac()
        return output / ((generator - port) / 10e3)

    def rejection_db(self):
        """Injected-current response with the cancelling input grounded, over that at the present code."""
        trimmed = self.injected_response()
        self.cancel_input(grounded=True)
        try:
            reference = self.injected_response()
        finally:
            self.cancel_input(grounded=False)
        return 20 * math.log10(abs(reference) / abs(trimmed))

    def servo_share_ma(self, code):
        """Current of the bench's copy of Mbs at the operating point of one code, in mA."""
        self.set_code(code)
        self.session.command("op")
        return float(np.real(self.session.vector("vservo_sense#branch"))[0]) * 1e3

    # Read at the operating point, because it met the average over a 20 us transient within 0.001% on the
    # extraction and the schematic at tt, where the transient costs 14 s of CPU on the extraction.
    def supply_current_ma(self):
        """Supply current from vdd at the operating point, in mA."""
        self.session.command("op")
        return -float(np.real(self.session.vector("vdd#branch"))[0]) * 1e3

    def code_response(self, code):
        """Output over the test generator at one code by AC at 30 MHz, the phasor that a capture gives."""
        self.set_code(code)
        output, generator, _ = self._injected_ac()
        return output / generator

    def _injected_ac(self):
        self.set_test(True)
        self.session.alter("vinj", acmag=1.0)
        self.session.alter("vs", acmag=0.0)
        try:
            self.session.ac(TONE, TONE, 1, "lin")
            return tuple(complex(self.session.vector(name)[0]) for name in ("v(out)", "v(inj)", "v(test_in)"))
        finally:
            self.session.alter("vinj", acmag=0.0)
            self.session.alter("vs", acmag=1.0)
            self.set_test(False)

    # Longest step of the tone's transient, 42 points a period. Against 0.4 ns it moved the 2 mV and the 50 mV
    # gains by 0.004 dB alike, and their difference by under 0.001 dB (extraction, tt, window from 6 us).
    TONE_MAX_STEP = 0.8e-9
    # Periods before the window. A tone that compresses the gain moves out's DC servo and the coupling networks
    # for some 4 us: at 50 mV the gain read from 1 us after the tone starts lay 0.27 dB (tt) and 0.33 dB
    # (slow_cold) above the gain read from 8 us, and the gain read from 6 us within 0.005 dB of it
    # (extraction, production code).
    SETTLED = 180

    def tone_gain(self, level, periods=30, skip=SETTLED, max_step=None):
        """Gain from the EMF to out for a 30 MHz tone of peak level, by transient from the operating point,
        over periods after skip."""
        self.session.alter("vemf_level", dc=level)
        try:
            self.session.tran(0.1e-9, (periods + skip) / TONE, max_step=max_step or self.TONE_MAX_STEP)
            time = self.session.vector("time")
            return measure.gain_db_transient(time, self.session.vector("v(out)"), self.session.vector("v(src)"),
                                             TONE, start=skip / TONE)
        finally:
            self.session.alter("vemf_level", dc=0.0)


# Longest step of the powered-up transient. Against 1 ns, 5 ns moved every capture of a search by under 1% of
# the code 0 to 15 span and the tone gain by 0.02 dB, at a third of the CPU time (schematic, tt); 10 ns
# moved the captures by up to 4%.
POWERED_MAX_STEP = 5e-9

INJECTION_RESISTANCE = 10e3  # rinj of the powered bench

POWERED = """* SUPPLY AND REFERENCE
* The reference current follows the supply while it ramps, as a bandgap-fed mirror would.
vdd vdd 0 dc 0 external
biref vdd iref i=20u*max(0, min(1, v(vdd)/{vdd}))
riref vdd iref 1meg

* TRIM AND TEST PINS
vt3 t3 0 dc 0 external
vt2 t2 0 dc 0 external
vt1 t1 0 dc 0 external
vt0 t0 0 dc 0 external
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k
vtest test_drive 0 dc 0 external
rtest test_drive test_en 1k
ven en_drive 0 dc 0 external
ren en_drive en 1k
vinj_level inj_level 0 dc 0 external
binj inj 0 v=v(inj_level)*sin(2*pi*30e6*time)
rinj inj test_in 10k
* The AC reading's generator: 1 A into test_in beside rinj is a 10 kV generator behind rinj. At 0 A it adds nothing
* to the transient's matrix.
iinj_ac inj test_in dc 0 ac 0

* EMF SOURCE AND ELECTRODE COUPLING
vemf_level emf_level 0 dc 0 external
bemf src 0 v=v(emf_level)*sin(2*pi*30e6*time)
rs src inx 400
cblk inx in 1n

xdut vdd 0 in out iref trim3 trim2 trim1 trim0 test_en test_in en gerlna
cl out 0 2p
rl out 0 5k
"""


class Macro(_SessionBench):
    """The whole macro in one session, every pin driven by a schedule with real edges.

    The operating-point search and the powered-up transient act on the same mismatch sample. In the first,
    every pin holds a level and each code is read by AC (code_response), or by a short transient from the
    operating point (capture); in the second the supply ramps from zero and the search runs with its real waits
    inside one transient. The deck has no nodesets, so that the powered-up transient starts as it always did.
    """

    PINS = ("vdd", "vt3", "vt2", "vt1", "vt0", "ven", "vtest", "vinj_level", "vemf_level")

    def __init__(self, title, corner, folder=None):
        body = POWERED + f'.include "{ROOT}/netlist/gerlna.spice"\n'
        self.session = Session(f"* {title}\n{corner_header(**corner)}{cells()}{body}.end\n", folder=folder, name="macro")
        self.vdd = corner["vdd"]
        self.code = 8
        self.now = 0.0
        self.transient = False
        self.schedules = {}

    def drive(self, pin, level, edge=1e-9):
        """A level on one pin: a ramp from now in the transient, else a held level."""
        # In a transient ngspice adds the external value to the DC value, so one of the two stays at zero
        if self.transient:
            self.schedules[pin].set(self.now, level, edge)
        else:
            self.schedules[pin] = Schedule(0.0)
            self.session.alter(pin, dc=level)
        self.session.external(pin, self.schedules[pin])

    def hold(self, code):
        """Every pin at rest for the operating-point search: supply up, en high, test port and tones off."""
        self.transient = False
        self.drive("vdd", self.vdd)
        self.drive("ven", self.vdd)
        for pin in ("vtest", "vinj_level", "vemf_level"):
            self.drive(pin, 0.0)
        self.set_code(code)

    def set_code(self, code):
        self.code = code
        for source, level in code_levels(code, self.vdd).items():
            self.drive(source, level)

    def set_test(self, enabled):
        self.drive("vtest", self.vdd if enabled else 0.0)

    def wait(self, seconds):
        if self.transient:
            self.now = self.session.run_until(self.now + seconds)

    def capture(self, periods=20, skip=4, level=0.1):
        if not self.transient:
            return self.held_capture(periods, skip, level)
        start = self.now
        self.drive("vinj_level", level)
        self.wait((periods + skip) / TONE)
        time = self.session.vector("time")
        keep = time >= start + skip / TONE
        window = time[keep], self.session.vector("v(inj)")[keep], self.session.vector("v(out)")[keep]
        self.drive("vinj_level", 0.0)
        return window

    def inject(self, level):
        self.drive("vinj_level", level)

    def code_response(self, code):
        """Output over the test generator at one code by AC at 30 MHz, every pin held: the phasor of a capture."""
        if self.transient:
            raise SimulationError("an AC reading needs every pin held, not a transient")
        self.set_code(code)
        self.set_test(True)
        self.session.alter("iinj_ac", acmag=1.0)
        try:
            self.session.ac(TONE, TONE, 1, "lin")
            output = complex(self.session.vector("v(out)")[0])
        finally:
            self.session.alter("iinj_ac", acmag=0.0)
            self.set_test(False)
        return output / INJECTION_RESISTANCE

    def power_up(self, stop, ramp=1e-6):
        """Start one transient from an unpowered macro: supply, en and trim pins ramp together from zero."""
        self.hold(self.code)
        for pin in self.PINS:
            self.session.alter(pin, dc=0.0)
            self.schedules[pin] = Schedule(0.0)
        self.transient, self.now = True, 0.0
        for pin in ("vdd", "ven", *code_levels(self.code, self.vdd)):
            level = self.vdd if pin in ("vdd", "ven") else code_levels(self.code, self.vdd)[pin]
            self.schedules[pin].set(0.0, level, ramp)
        for pin in self.PINS:
            self.session.external(pin, self.schedules[pin])
        self.session.tran(0.1e-9, stop, max_step=POWERED_MAX_STEP, until=ramp)
        self.now = ramp

    def tone_gain(self, level, periods=30, skip=10):
        start = self.now
        self.drive("vemf_level", level)
        self.wait((periods + skip) / TONE)
        time = self.session.vector("time")
        keep = time >= start
        return measure.gain_db_transient(time[keep], self.session.vector("v(out)")[keep],
                                         self.session.vector("v(src)")[keep], TONE, start=start + skip / TONE)


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {value}, so the bench has no figure")
        print(f"{name} = {value:.6g}")
