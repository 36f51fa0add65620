import cmath
import dataclasses
import math

import numpy as np
from scipy.constants import Boltzmann
from scipy.optimize import nnls

from gerlna import trim

T0 = 290.0
ZERO_CELSIUS = 273.15
REFERENCE = 30e6  # the block figures are taken here, and model and transistors are compared here
LOW = 200e3  # where Cc2 and Rb2 part in the cin admittance
NOISE_FREQUENCIES = (10e6, 30e6, 100e6)
CODES = 16


class ModelError(ValueError):
    pass


def equation_9(rs, rf, gm2, enf):
    """Noise factor after cancellation, equation (9) of Design of a Wideband LNA for Human Body Communication,
    section III: F = 1 + Rs/Rf + (1/Rs + 3/Rf + 2Rs/Rf^2) ENF/gm2."""
    for name, value in (("rs", rs), ("rf", rf), ("gm2", gm2), ("enf", enf)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"{name} must be a positive number, not {value!r}")
    return 1 + rs / rf + (1 / rs + 3 / rf + 2 * rs / rf**2) * enf / gm2


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Small-signal and noise figures of the macro at one corner and code, at the reference frequency."""

    # MATCHING STAGE, PORTS X AND Y
    gm1: float  # both inverter devices
    rf: float
    cf: float  # across Rf, the inverter's Cgd included
    g_x: float  # shunt at X besides the source
    c_x: float
    g_y: float  # inverter output and the loads at Y
    c_y: float

    # OUTPUT STAGE, OUT HELD
    gm2: float  # cin to out, through Cc2 and the cascode
    gm3: float  # ain to out, through Cc3
    g_out: float  # conductance at out, the next stage included
    c_out: float
    cc2: float
    g_cin: float  # what hangs behind Cc2, seen at cin
    c_cin: float

    # NOISE, ONE-SIDED A^2/Hz
    enf1: float  # matching stage, white part of S_y / (4kT gm1)
    flicker1: float  # matching stage, 1/f part of S_y / (4kT gm1) at the reference
    s_gate2: float  # current into M2's gate node: Rb2 and the bias behind it
    s_out_white: float  # at out with cin and ain held
    s_out_flicker: float  # its 1/f part at the reference
    s_out_gate: float  # its 1/f^2 part at the reference: the gate networks, Rb2's direct share included

    # BENCH
    temp: float = 27.0
    rs: float = 400.0
    c_block: float = 1e-9
    r_load: float = 5e3

    POSITIVE = ("gm1", "rf", "gm2", "gm3", "g_out", "c_out", "cc2", "enf1", "rs", "c_block", "r_load")

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is {value!r}, not a finite number")
            if field.name in self.POSITIVE and value <= 0:
                raise ModelError(f"parameter {field.name} must be positive, not {value!r}")
            if (field.name.startswith(("s_", "c_")) or field.name == "flicker1") and value < 0:
                raise ModelError(f"parameter {field.name} can't be negative, not {value!r}")
        if self.temp <= -ZERO_CELSIUS:
            raise ModelError(f"temperature {self.temp} C is below absolute zero")
        if self.c_cin >= self.cc2:
            raise ModelError(f"c_cin ({self.c_cin:g} F) must be below cc2 ({self.cc2:g} F)")

    @classmethod
    def from_mapping(cls, values):
        """Parameters from a mapping such as a JSON record, refusing missing, unknown or garbled entries."""
        if not isinstance(values, dict):
            raise ModelError(f"parameters must be a mapping, not {type(values).__name__}")
        names = {field.name for field in dataclasses.fields(cls)}
        required = {field.name for field in dataclasses.fields(cls) if field.default is dataclasses.MISSING}
        unknown = sorted(set(values) - names)
        missing = sorted(required - set(values))
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        return cls(**values)

    def as_mapping(self):
        return dataclasses.asdict(self)

    @property
    def four_kt(self):
        return 4 * Boltzmann * (self.temp + ZERO_CELSIUS)

    @property
    def coupling(self):
        """kappa = Cc2 / (Cc2 + Cg2), the share of M2's gate current that reaches cin.

        The gate side Cg2 is in series with Cc2 at cin, so C_cin = Cc2 Cg2 / (Cc2 + Cg2) and kappa = 1 - C_cin / Cc2.
        """
        return 1 - self.c_cin / self.cc2


class Network:
    """The macro's small-signal network at one frequency: X and Y by their node equations, and out as the
    short-circuit current i_out = gm3 v_y - gm2 v_x of the output stage."""

    def __init__(self, parameters, frequency=REFERENCE, cin_attached=True):
        p = parameters
        if not (math.isfinite(frequency) and frequency > 0):
            raise ModelError(f"frequency must be positive, not {frequency!r}")
        self.parameters = p
        self.frequency = frequency
        self.omega = w = 2 * math.pi * frequency

        # ELECTRODE AND NODE ADMITTANCES
        self.y_source = 1 / (p.rs + 1 / (1j * w * p.c_block))
        self.y_f = 1 / p.rf + 1j * w * p.cf
        self.y_x = p.g_x + 1j * w * p.c_x
        if not cin_attached:
            self.y_x -= p.g_cin + 1j * w * p.c_cin
        self.y_y = p.g_y + 1j * w * p.c_y
        self.gm2 = p.gm2 if cin_attached else 0.0

        # NODE EQUATIONS
        # (Ys + Yx + Yf) v_x - Yf v_y = I_x
        # (gm1 - Yf) v_x + (Yf + Yy) v_y = I_y
        a11 = self.y_source + self.y_x + self.y_f
        a12 = -self.y_f
        a21 = p.gm1 - self.y_f
        a22 = self.y_f + self.y_y
        determinant = a11 * a22 - a12 * a21
        self.z_xx, self.z_xy = a22 / determinant, -a12 / determinant
        self.z_yx, self.z_yy = -a21 / determinant, a11 / determinant

    def out_current(self, into_x, into_y):
        """Short-circuit current at out for currents injected into X and Y."""
        v_x = self.z_xx * into_x + self.z_xy * into_y
        v_y = self.z_yx * into_x + self.z_yy * into_y
        return self.parameters.gm3 * v_y - self.gm2 * v_x

    @property
    def signal(self):
        """T_s, out current per volt of EMF, which drives X through the electrode."""
        return self.out_current(self.y_source, 0)

    @property
    def cancelling_ratio(self):
        """A0 = Z_yy / Z_xy = (Ys + Yx + Yf) / Yf, the gm2/gm3 that cancels the matching stage's noise.

        It is 1 + Rf/Rs with a real source and no shunt at X.
        """
        return self.z_yy / self.z_xy

    @property
    def input_impedance(self):
        """At X, Y free: 1 / (a11' - a12 a21 / a22) with a11' the X admittance without the source."""
        y_in = self.y_x + self.y_f + self.y_f * (self.parameters.gm1 - self.y_f) / (self.y_f + self.y_y)
        return 1 / y_in


def noise_terms(parameters, frequency=REFERENCE):
    """Added noise at out by source, in A^2/Hz of short-circuit out current.

    Each output-stage density follows its law from the reference frequency f0: white, f0/f and (f0/f)^2.
    """
    p = parameters
    network = Network(p, frequency)
    four_kt = p.four_kt
    f0_over_f = REFERENCE / frequency
    w = network.omega

    # Rf, a current across it: T_f = gm3 (Z_yx - Z_yy) - gm2 (Z_xx - Z_xy)
    rf = four_kt / p.rf * abs(network.out_current(1, -1)) ** 2

    # M2 and M3, equation (9)'s ENF term: 4kT ENF (gm2 + gm3), ENF taken from the matching stage's devices
    channel = four_kt * p.enf1 * (p.gm2 + p.gm3)

    # RESIDUAL OF THE RATIO ERROR
    # The matching stage's noise at Y reaches out as gm3 Z_yy - gm2 Z_xy = gm3 Z_xy (A0 - gm2/gm3), zero at
    # the null, so this term grows with the square of the ratio error.
    s_matching = four_kt * p.gm1 * (p.enf1 + p.flicker1 * f0_over_f)
    residual = s_matching * abs(p.gm3 * network.z_xy * (network.cancelling_ratio - p.gm2 / p.gm3)) ** 2

    # BIAS SOURCES UNDER OUT
    # Mb2 and Mbs: the white noise at out beyond M2 and M3
    bias = p.s_out_white - channel

    # FLICKER, output stage
    flicker = p.s_out_flicker * f0_over_f

    # GATE NETWORKS
    # The bias gate filters (Mb2's and Mbs's) reach out alone and fall as (f0/f)^2. Rb2's direct share,
    # S_g2 gm2^2 / (w0 Cc2)^2, is taken out here and carried whole by the next term.
    w0 = 2 * math.pi * REFERENCE
    gate_filters = (p.s_out_gate - p.s_gate2 * (p.gm2 / (w0 * p.cc2)) ** 2) * f0_over_f**2

    # RB2 THROUGH CC2
    # Its current i_g reaches out directly as -gm2 i_g / (jw Cc2), and kappa i_g flows through Cc2 into X,
    # where it acts like the signal.
    rb2 = p.s_gate2 * abs(network.out_current(p.coupling, 0) - p.gm2 / (1j * w * p.cc2)) ** 2

    # NEXT STAGE
    load = four_kt / p.r_load

    return {"rf": rf, "m2_m3": channel, "residual": residual, "bias": bias, "flicker": flicker,
            "gate_filters": gate_filters, "rb2": rb2, "load": load}


def noise_factor_terms(parameters, frequency=REFERENCE):
    """Each term of F - 1: its noise at out over the source's at T0, 4k T0 Rs |T_s|^2."""
    source = 4 * Boltzmann * T0 * parameters.rs * abs(Network(parameters, frequency).signal) ** 2
    return {name: value / source for name, value in noise_terms(parameters, frequency).items()}


def noise_factor(parameters, frequency=REFERENCE):
    return 1 + sum(noise_factor_terms(parameters, frequency).values())


def noise_figure_db(parameters, frequency=REFERENCE):
    factor = noise_factor(parameters, frequency)
    if not factor >= 1:
        raise ModelError(f"the model's noise factor is {factor:.4g}, below 1: a noise term is negative")
    return 10 * math.log10(factor)


def gain_db(parameters, frequency=REFERENCE):
    """EMF to out: T_s over the admittance at out."""
    network = Network(parameters, frequency)
    y_out = parameters.g_out + 1j * network.omega * parameters.c_out
    return 20 * math.log10(abs(network.signal / y_out))


def s11_db(parameters, frequency=REFERENCE):
    """Against Rs, at the electrode's side of the blocking capacitor."""
    network = Network(parameters, frequency)
    z = network.input_impedance + 1 / (1j * network.omega * parameters.c_block)
    return 20 * math.log10(abs((z - parameters.rs) / (z + parameters.rs)))


def injected_response(parameters, frequency=REFERENCE, cin_attached=True):
    """Out current per current injected at Y: gm3 Z_yy - gm2 Z_xy."""
    return Network(parameters, frequency, cin_attached).out_current(0, 1)


def rejection_db(parameters, frequency=REFERENCE):
    """Injected-current response with the cancelling input grounded, over that at the parameters' gm2."""
    trimmed = injected_response(parameters, frequency)
    reference = injected_response(parameters, frequency, cin_attached=False)
    return 20 * math.log10(abs(reference) / abs(trimmed))


def ratio_error(parameters, frequency=REFERENCE):
    """gm2/gm3 over A0, less 1."""
    return parameters.gm2 / parameters.gm3 / Network(parameters, frequency).cancelling_ratio.real - 1


# PARAMETERS FROM THE BLOCK FIGURES

def power_law(frequencies, densities, exponents):
    """Coefficients c_k of S(f) = sum c_k (f0/f)^k at the reference f0, by least squares with none negative."""
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequencies.shape != densities.shape or frequencies.size < len(exponents):
        raise ModelError(f"{densities.size} densities can't fit {len(exponents)} terms")
    if not (np.all(np.isfinite(densities)) and np.all(densities >= 0) and np.all(frequencies > 0)):
        raise ModelError("the noise densities must be finite and not negative, at positive frequencies")
    basis = np.column_stack([(REFERENCE / frequencies) ** k for k in exponents])
    scale = float(np.max(densities)) or 1.0
    coefficients, _ = nnls(basis, densities / scale)
    return coefficients * scale


def parameters_from_blocks(figures):
    """Parameters from the block figures of the model bench (a mapping), each named below.

    y11 to y22 are the matching stage's admittances with X and Y as ports (source excluded), t_cin and t_ain
    the out current over the drive at cin and ain with out held, y_out the admittance at out with cin and ain
    held, y_cin and y_cin_low the admittance at cin at the reference and at LOW, s_y and s_out the
    short-circuit noise at Y (X held) and at out (cin and ain held) at NOISE_FREQUENCIES, and s_cin that at cin
    at the reference.
    """
    needed = ("temp", "y11", "y12", "y21", "y22", "t_cin", "t_ain", "y_out", "y_cin", "y_cin_low", "s_y",
              "s_out", "s_cin")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ModelError(f"missing block figures: {', '.join(missing)}")
    try:
        f = {name: complex(figures[name]) for name in needed if name not in ("s_y", "s_out")}
        s_y = [float(value) for value in figures["s_y"]]
        s_out = [float(value) for value in figures["s_out"]]
    except (TypeError, ValueError) as error:
        raise ModelError(f"garbled block figure: {error}") from None
    if len(s_y) != len(NOISE_FREQUENCIES) or len(s_out) != len(NOISE_FREQUENCIES):
        raise ModelError(f"s_y and s_out need one density at each of {NOISE_FREQUENCIES}")
    for name, value in f.items():
        if not cmath.isfinite(value):
            raise ModelError(f"block figure {name} is {value}")

    w = 2 * math.pi * REFERENCE
    temp = f["temp"].real
    four_kt = 4 * Boltzmann * (temp + ZERO_CELSIUS)

    # MATCHING STAGE
    # y12 = -Yf, y21 = gm1 - Yf, y11 = Yx + Yf, y22 = Yy + Yf
    y_f = -f["y12"]
    gm1 = (f["y21"] - f["y12"]).real
    rf = 1 / y_f.real
    y_x = f["y11"] + f["y12"]
    y_y = f["y22"] + f["y12"]

    # CC2 AND RB2
    # At LOW, 1/Y_cin = 1/(jw Cc2) + Rb2, since Rb2 is far below the gate side's impedance there.
    z_low = 1 / f["y_cin_low"]
    cc2 = -1 / (2 * math.pi * LOW * z_low.imag)
    c_cin = f["y_cin"].imag / w
    coupling = 1 - c_cin / cc2

    # NOISE
    # S_y = 4kT/Rf + 4kT gm1 (enf1 + flicker1 f0/f); s_cin = kappa^2 S_g2
    white1, flicker1 = (float(value) for value in
                        power_law(NOISE_FREQUENCIES, np.array(s_y) - four_kt / rf, (0, 1)) / (four_kt * gm1))
    white, flicker, gate = (float(value) for value in power_law(NOISE_FREQUENCIES, s_out, (0, 1, 2)))

    return Parameters(
        gm1=gm1, rf=rf, cf=y_f.imag / w, g_x=y_x.real, c_x=y_x.imag / w, g_y=y_y.real, c_y=y_y.imag / w,
        gm2=-f["t_cin"].real, gm3=f["t_ain"].real, g_out=f["y_out"].real, c_out=f["y_out"].imag / w, cc2=cc2,
        g_cin=f["y_cin"].real, c_cin=c_cin, enf1=white1, flicker1=flicker1,
        s_gate2=f["s_cin"].real / coupling**2, s_out_white=white, s_out_flicker=flicker, s_out_gate=gate,
        temp=temp)


# CODE LAW AND THE TRIM ON THE MODEL

@dataclasses.dataclass(frozen=True)
class CodeLaw:
    """gm2 and gm3 at each trim code, at one supply and temperature."""

    gm2: tuple
    gm3: tuple

    def __post_init__(self):
        for name in ("gm2", "gm3"):
            values = getattr(self, name)
            if len(values) != CODES:
                raise ModelError(f"the code law needs {CODES} values of {name}, not {len(values)}")
            for value in values:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
                        or not math.isfinite(value):
                    raise ModelError(f"{name} of the code law holds {value!r}, not a positive number")

    def at(self, parameters, code, ratio_error=0.0):
        """The parameters at a code, with gm2 moved by a mismatch of the ratio."""
        return dataclasses.replace(parameters, gm2=self.gm2[code] * (1 + ratio_error), gm3=self.gm3[code])


class ModelTester:
    """A tester on one model instance: each capture is the test tone and its response from the model."""

    PERIODS = 20
    POINTS_PER_PERIOD = 16

    def __init__(self, parameters, law, ratio_error=0.0, frequency=REFERENCE):
        self.parameters = parameters
        self.law = law
        self.ratio_error = ratio_error
        self.frequency = frequency
        self.code = 8
        self.enabled = False

    def set_code(self, code):
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
        self.code = code

    def set_test(self, enabled):
        self.enabled = bool(enabled)

    def wait(self, seconds):
        pass

    def response(self, code):
        return injected_response(self.law.at(self.parameters, code, self.ratio_error), self.frequency)

    def capture(self):
        points = self.PERIODS * self.POINTS_PER_PERIOD
        time = np.arange(points) / (self.POINTS_PER_PERIOD * self.frequency)
        tone = np.exp(2j * np.pi * self.frequency * time)
        injected = np.real(tone)
        output = np.real(self.response(self.code) * tone) if self.enabled else np.zeros(points)
        return time, injected, output


def trim_instance(parameters, law, ratio_error=0.0):
    """The tester's procedure on one model instance; returns its TrimResult."""
    return trim.trim(ModelTester(parameters, law, ratio_error))
