import numpy as np

from gerlna import model
from gerlna.bench import SOURCE_RESISTANCE, Amplifier

BLOCKING_CAPACITANCE = 1e-9  # cblk of the electrode

# The core wired as in gerlna, with bench links that open the stages apart and holds that keep X, Y and out
# at their operating points while AC-grounding them. A link is 1 mohm closed and 1 Tohm open, and neither
# makes noise. Each hold's current is copied to a voltage by a CCVS, so that .noise reads the short-circuit
# noise current. rcancel_link and rcancel_ground keep their names from the macro bench, so the rejection's
# reference grounds the cancelling input as there.
BLOCKS = """* CORE
xcore vdd 0 in in cancel_in y adder_in out vbs vbs iref trim3 trim2 trim1 trim0 test_en test_in en gerlna_core

* CANCELLING AND ADDER INPUTS
rcancel_link in cancel_in 1m noisy=0
rcancel_ground cancel_in cancel_drive 1e12 noisy=0
vcancel cancel_drive 0 dc 0 ac 0
hcancel cancel_sense 0 vcancel 1
radder_link y adder_in 1m noisy=0
radder_ground adder_in adder_drive 1e12 noisy=0
vadder adder_drive 0 dc 0 ac 0

* HOLDS
rx_hold in x_hold 1e12 noisy=0
cx_hold x_hold x_drive 1
vx x_drive 0 dc 0 ac 0
ry_hold y y_hold 1e12 noisy=0
cy_hold y_hold y_drive 1
vy y_drive 0 dc 0 ac 0
hy y_sense 0 vy 1
rout_hold out out_hold 1e12 noisy=0
cout_hold out_hold out_drive 1
vout out_drive 0 dc 0 ac 0
hout out_sense 0 vout 1
"""

CLOSED, OPEN = 1e-3, 1e12
LINKS = ("rcancel_link", "rcancel_ground", "radder_link", "radder_ground", "rx_hold", "ry_hold", "rout_hold")
STATES = {
    "macro": {"rcancel_link", "radder_link"},
    "ports": {"rcancel_link", "radder_link", "rx_hold", "ry_hold"},
    "output": {"rcancel_ground", "radder_ground", "rout_hold"},
}
DRIVES = ("vs", "vcancel", "vadder", "vx", "vy", "vout")


class Blocks(Amplifier):
    """The macro in one session with its stages opened apart by alter, so every block figure and the whole
    macro's noise come from one mismatch sample."""

    def __init__(self, title, corner, folder=None):
        super().__init__(title, corner, folder, body=BLOCKS, name="blocks")

    def configure(self, state):
        closed = STATES[state]
        for link in LINKS:
            self.session.alter(link, CLOSED if link in closed else OPEN)

    def _drive(self, source, frequency):
        """AC of 1 on one source, every other drive at 0, then one frequency."""
        for name in DRIVES:
            self.session.alter(name, acmag=1.0 if name == source else 0.0)
        try:
            self.session.ac(frequency, frequency, 1, "lin")
        finally:
            self.session.alter(source, acmag=0.0)
            self.session.alter("vs", acmag=1.0)

    def _phasor(self, name):
        return complex(self.session.vector(name)[0])

    def _to_out(self, source, node):
        """Current into the held out over the drive at one node, at the reference frequency."""
        self._drive(source, model.REFERENCE)
        return self._phasor("i(vout)") / self._phasor(f"v({node})")

    def _density(self, output, frequency):
        """One-sided density of the sensed current, A^2/Hz (a 1 ohm CCVS)."""
        plot = self.session.noise(output, "vs", frequency, frequency, 1, "lin")
        return float(np.real(self.session.vector(f"{plot}.onoise_spectrum"))[0]) ** 2

    # FIGURES

    def matching_ports(self):
        """Admittances of the matching stage with X and Y as ports, the electrode's branch taken out."""
        self.configure("ports")
        figures = {}
        for port, node, first, second in (("vx", "in", "y11", "y21"), ("vy", "y", "y12", "y22")):
            self._drive(port, model.REFERENCE)
            drive = self._phasor(f"v({node})")
            current_x = -self._phasor("i(vx)")
            if port == "vx":
                current_x -= drive * self._electrode_admittance()
            figures[first] = current_x / drive
            figures[second] = -self._phasor("i(vy)") / drive
        figures["s_y"] = [self._density("v(y_sense)", frequency) for frequency in model.NOISE_FREQUENCIES]
        return figures

    def _electrode_admittance(self):
        w = 2 * np.pi * model.REFERENCE
        return 1 / (SOURCE_RESISTANCE + 1 / (1j * w * BLOCKING_CAPACITANCE))

    def output_stage(self):
        """Transadmittances to the held out, and the admittances and noise at out and cin."""
        self.configure("output")
        figures = {}
        self._drive("vcancel", model.REFERENCE)
        drive = self._phasor("v(cancel_in)")
        figures["t_cin"] = self._phasor("i(vout)") / drive
        figures["y_cin"] = -self._phasor("i(vcancel)") / drive
        self._drive("vcancel", model.LOW)
        figures["y_cin_low"] = -self._phasor("i(vcancel)") / self._phasor("v(cancel_in)")
        figures["t_ain"] = self._to_out("vadder", "adder_in")
        self._drive("vout", model.REFERENCE)
        figures["y_out"] = -self._phasor("i(vout)") / self._phasor("v(out)")
        figures["s_out"] = [self._density("v(out_sense)", frequency) for frequency in model.NOISE_FREQUENCIES]
        figures["s_cin"] = self._density("v(cancel_sense)", model.REFERENCE)
        return figures

    def code_law(self):
        """gm2 and gm3 at every code, out held; the code is restored."""
        held = self.code
        self.configure("output")
        gm2, gm3 = [], []
        try:
            for code in range(model.CODES):
                self.set_code(code)
                gm2.append(-self._to_out("vcancel", "cancel_in").real)
                gm3.append(self._to_out("vadder", "adder_in").real)
        finally:
            self.set_code(held)
            self.configure("macro")
        return model.CodeLaw(tuple(gm2), tuple(gm3))

    def parameters(self):
        """The model's parameters at the present supply, temperature and code; the macro is wired again."""
        try:
            figures = {"temp": self.temp, **self.matching_ports(), **self.output_stage()}
        finally:
            self.configure("macro")
        return model.parameters_from_blocks(figures), figures
