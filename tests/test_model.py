import dataclasses
import math

import numpy as np
import pytest
from scipy.constants import Boltzmann

from gerlna import model
from gerlna.model import ModelError, Parameters

RS, RF = 400.0, 6000.0
A0 = 1 + RF / RS


def ideal(gm2=0.036, enf=1.5, ratio_error=0.0, gm1=1 / RS, **changes):
    """The circuit of equation (9): no shunt at X or Y, no Cf, a real source, noise from M2 and M3 only."""
    gm3 = gm2 / A0
    values = dict(
        gm1=gm1, rf=RF, cf=0.0, g_x=0.0, c_x=0.0, g_y=0.0, c_y=0.0,
        gm2=gm2 * (1 + ratio_error), gm3=gm3, g_out=4e-3, c_out=1e-30, cc2=1.0, g_cin=0.0, c_cin=0.0,
        enf1=enf, flicker1=0.0, s_gate2=0.0, s_out_white=4 * Boltzmann * model.T0 * enf * (gm2 + gm3),
        s_out_flicker=0.0, s_out_gate=0.0, temp=model.T0 - model.ZERO_CELSIUS, rs=RS, c_block=1e6, r_load=1e30)
    values.update(changes)
    return Parameters(**values)


# EQUATION (9)

def test_equation_9_by_hand():
    # 1 + 400/6000 + (1/400 + 3/6000 + 800/6000^2) 1.5/0.036
    assert model.equation_9(400, 6000, 0.036, 1.5) == pytest.approx(1.1925926, abs=1e-6)
    # 1 + 50/500 + (1/50 + 3/500 + 100/500^2) 1/0.1
    assert model.equation_9(50, 500, 0.1, 1.0) == pytest.approx(1.364, abs=1e-9)


@pytest.mark.parametrize("value", [0, -1, float("nan"), "1", None])
def test_equation_9_refuses_bad_values(value):
    with pytest.raises(ModelError):
        model.equation_9(400, 6000, value, 1.5)


def test_zero_ratio_error_gives_the_cancelled_figure():
    for gm2, enf in ((0.036, 1.5), (0.02, 1.0)):
        parameters = ideal(gm2, enf)
        assert model.noise_factor(parameters) == pytest.approx(model.equation_9(RS, RF, gm2, enf), rel=1e-9)
        assert model.noise_factor_terms(parameters)["residual"] == pytest.approx(0, abs=1e-15)


def test_cancelled_figure_holds_without_input_match():
    # Equation (9) needs the null, not gm1 = 1/Rs
    parameters = ideal(gm1=3 / RS)
    assert model.noise_factor(parameters) == pytest.approx(model.equation_9(RS, RF, 0.036, 1.5), rel=1e-9)


def test_doubled_gm2_halves_the_channel_term():
    single = model.noise_factor(ideal(0.036)) - 1 - RS / RF
    double = model.noise_factor(ideal(0.072)) - 1 - RS / RF
    assert double == pytest.approx(single / 2, rel=1e-9)
    assert single == pytest.approx(model.equation_9(RS, RF, 0.036, 1.5) - 1 - RS / RF, rel=1e-9)


# RESIDUAL OF THE RATIO ERROR

@pytest.mark.parametrize("error", [0.05, -0.05, 0.2])
def test_residual_by_hand(error):
    # With gm1 = 1/Rs, F_res = ENF A0^2 e^2 / (2 Rf/Rs + e A0)^2
    expected = 1.5 * A0**2 * error**2 / (2 * RF / RS + error * A0) ** 2
    assert model.noise_factor_terms(ideal(ratio_error=error))["residual"] == pytest.approx(expected, rel=1e-9)


def test_residual_differs_by_the_sign_of_the_error():
    above = model.noise_factor_terms(ideal(ratio_error=0.05))["residual"]
    below = model.noise_factor_terms(ideal(ratio_error=-0.05))["residual"]
    # 1.5 x 256 x 0.0025 / 30.8^2 and / 29.2^2
    assert above == pytest.approx(1.01199e-3, rel=1e-4)
    assert below == pytest.approx(1.12592e-3, rel=1e-4)


@pytest.mark.parametrize("error, rejection", [(0.01, 40.0), (-0.1, 20.0), (0.1, 20.0)])
def test_rejection_is_the_inverse_of_the_ratio_error(error, rejection):
    parameters = ideal(ratio_error=error)
    assert model.rejection_db(parameters) == pytest.approx(rejection, abs=1e-9)
    assert model.ratio_error(parameters) == pytest.approx(error, rel=1e-9)


# GAIN AND MATCH

def test_gain_by_hand():
    # |T_s| = gm3 Rf/Rs at the null; 2.25 mS x 15 / 4 mS
    assert model.gain_db(ideal()) == pytest.approx(20 * math.log10(0.036 / A0 * 15 / 4e-3), abs=1e-9)


def test_s11_by_hand():
    # Z_in = 1/gm1 with no shunt: 2 Rs gives a reflection of 1/3
    assert model.s11_db(ideal(gm1=1 / (2 * RS))) == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)
    assert model.s11_db(ideal(gm1=2 / RS)) == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)


# FREQUENCY LAWS

def test_output_stage_laws():
    four_kt = 4 * Boltzmann * model.T0
    parameters = ideal(s_out_flicker=2 * four_kt * 1e-3, s_out_gate=5 * four_kt * 1e-3)
    terms = model.noise_terms(parameters, 10e6)
    assert terms["flicker"] == pytest.approx(3 * 2 * four_kt * 1e-3)
    assert terms["gate_filters"] == pytest.approx(9 * 5 * four_kt * 1e-3)
    assert model.noise_terms(parameters, 60e6)["gate_filters"] == pytest.approx(5 * four_kt * 1e-3 / 4)


def test_rb2_term_by_hand():
    # Cin held apart, so only the direct share: S_g gm2^2 / (w Cc2)^2, with Cc2 huge in X's path
    four_kt = 4 * Boltzmann * model.T0
    direct = ideal(s_gate2=four_kt / 40e3, cc2=20e-12)
    terms = model.noise_terms(direct)
    network = model.Network(direct)
    through_x = network.out_current(1, 0)
    w = 2 * math.pi * model.REFERENCE
    expected = four_kt / 40e3 * abs(through_x - direct.gm2 / (1j * w * 20e-12)) ** 2
    assert terms["rb2"] == pytest.approx(expected, rel=1e-12)
    # Its direct share leaves the gate filters, which hold none here
    assert terms["gate_filters"] == pytest.approx(-four_kt / 40e3 * (direct.gm2 / (w * 20e-12)) ** 2, rel=1e-9)


def test_power_law_known_answer():
    frequencies = np.array(model.NOISE_FREQUENCIES)
    densities = 2 + 3 * (model.REFERENCE / frequencies) + 5 * (model.REFERENCE / frequencies) ** 2
    assert model.power_law(frequencies, densities, (0, 1, 2)) == pytest.approx([2, 3, 5], rel=1e-9)


@pytest.mark.parametrize("densities", [[1, -1, 1], [1, float("nan"), 1], [1, 2]])
def test_power_law_refuses_bad_densities(densities):
    with pytest.raises(ModelError):
        model.power_law(model.NOISE_FREQUENCIES[:len(densities)], densities, (0, 1, 2))


# PARAMETERS

def test_missing_parameter_refused():
    values = ideal().as_mapping()
    del values["gm2"]
    with pytest.raises(ModelError, match="gm2"):
        Parameters.from_mapping(values)


def test_unknown_parameter_refused():
    values = ideal().as_mapping()
    values["gm4"] = 1.0
    with pytest.raises(ModelError, match="gm4"):
        Parameters.from_mapping(values)


@pytest.mark.parametrize("name, value", [("gm2", "0.036"), ("rf", float("nan")), ("gm3", -1e-3),
                                         ("enf1", True), ("s_out_white", -1e-22), ("c_cin", 2.0)])
def test_garbled_parameter_refused(name, value):
    values = ideal().as_mapping()
    values[name] = value
    with pytest.raises(ModelError, match=name):
        Parameters.from_mapping(values)


def block_figures(parameters):
    """What the model bench would measure on a circuit that is exactly the model."""
    p = parameters
    w = 2 * math.pi * model.REFERENCE
    y_f = 1 / p.rf + 1j * w * p.cf
    four_kt = p.four_kt
    s_y = [four_kt / p.rf + four_kt * p.gm1 * (p.enf1 + p.flicker1 * model.REFERENCE / f)
           for f in model.NOISE_FREQUENCIES]
    s_out = [p.s_out_white + p.s_out_flicker * model.REFERENCE / f + p.s_out_gate * (model.REFERENCE / f) ** 2
             for f in model.NOISE_FREQUENCIES]
    w_low = 2 * math.pi * model.LOW
    rb2 = 45e3
    return {
        "temp": p.temp, "y11": p.g_x + 1j * w * p.c_x + y_f, "y12": -y_f, "y21": p.gm1 - y_f,
        "y22": p.g_y + 1j * w * p.c_y + y_f, "t_cin": -p.gm2, "t_ain": p.gm3, "y_out": p.g_out + 1j * w * p.c_out,
        "y_cin": p.g_cin + 1j * w * p.c_cin, "y_cin_low": 1 / (rb2 + 1 / (1j * w_low * p.cc2)),
        "s_y": s_y, "s_out": s_out, "s_cin": p.s_gate2 * p.coupling**2}


def test_parameters_from_blocks_round_trip():
    known = Parameters(
        gm1=3.3e-3, rf=5970.0, cf=78e-15, g_x=2e-5, c_x=0.74e-12, g_y=1.3e-4, c_y=0.24e-12, gm2=30.4e-3,
        gm3=1.94e-3, g_out=3.44e-3, c_out=2.7e-12, cc2=20.7e-12, g_cin=1.9e-5, c_cin=0.56e-12, enf1=1.14,
        flicker1=0.33, s_gate2=3.6e-25, s_out_white=9.1e-22, s_out_flicker=1.9e-22, s_out_gate=2.9e-23, temp=27.0)
    found = model.parameters_from_blocks(block_figures(known))
    for field in dataclasses.fields(Parameters):
        assert getattr(found, field.name) == pytest.approx(getattr(known, field.name), rel=1e-6), field.name


def test_missing_block_figure_refused():
    figures = block_figures(ideal(cc2=20e-12))
    del figures["s_cin"]
    with pytest.raises(ModelError, match="s_cin"):
        model.parameters_from_blocks(figures)


@pytest.mark.parametrize("name, value", [("y21", "garbled"), ("s_out", [1e-21, 1e-21]), ("y11", complex("nan"))])
def test_garbled_block_figure_refused(name, value):
    figures = block_figures(ideal(cc2=20e-12))
    figures[name] = value
    with pytest.raises(ModelError):
        model.parameters_from_blocks(figures)


# THE PROCEDURE ON THE MODEL

def law_with_null_at(null, slope=0.045):
    """gm2 rising linearly with code, crossing A0 gm3 at the fractional code null."""
    gm3 = 2e-3
    return model.CodeLaw(tuple(A0 * gm3 * (1 + slope * (code - null)) for code in range(16)), (gm3,) * 16)


@pytest.mark.parametrize("null, code", [(6.3, 6), (6.7, 7), (0.2, 0), (14.8, 15)])
def test_trim_on_the_model_finds_the_nearest_code(null, code):
    result = model.trim_instance(ideal(), law_with_null_at(null))
    assert (result.code, result.out_of_range) == (code, False)


def test_ratio_error_moves_the_code():
    # +9% of ratio is two steps of 4.5%, so the null moves two codes down
    result = model.trim_instance(ideal(), law_with_null_at(8.0), ratio_error=0.09)
    assert result.code == 6


@pytest.mark.parametrize("null, code", [(-3.0, 0), (19.0, 15)])
def test_trim_on_the_model_flags_a_null_out_of_range(null, code):
    result = model.trim_instance(ideal(), law_with_null_at(null))
    assert result.out_of_range and result.code == code


@pytest.mark.parametrize("gm2", [(1e-3,) * 15, (1e-3,) * 15 + (-1e-3,), (1e-3,) * 15 + ("x",)])
def test_garbled_code_law_refused(gm2):
    with pytest.raises(ModelError):
        model.CodeLaw(gm2, (1e-3,) * 16)
