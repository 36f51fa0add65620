import math

import numpy as np
import pytest
from scipy.constants import Boltzmann

from gerlna.measure import (figure_of_merit, gain_db, gain_db_transient, in_phase, noise_figure_db, phasor, s11_db,
                            s11_from_ac, settling_time, worst)

FREQUENCY = 30e6
PERIOD = 1 / FREQUENCY


def jittered_time(periods, per_period=40, seed=1, start=0.0):
    """Non-uniform grid like ngspice's, with steps between 0.4 and 1.6 of the mean."""
    rng = np.random.default_rng(seed)
    steps = PERIOD / per_period * rng.uniform(0.4, 1.6, int(periods * per_period * 1.2))
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= start + periods * PERIOD]


# PHASOR

@pytest.mark.parametrize("amplitude, phase", [(0.37, 1.1), (2.5, -2.9), (1e-3, 0.0)])
def test_phasor_recovers_amplitude_and_phase(amplitude, phase):
    time = jittered_time(20.6)
    signal = amplitude * np.cos(2 * np.pi * FREQUENCY * time + phase)
    result = phasor(time, signal, FREQUENCY)
    assert abs(abs(result) / amplitude - 1) < 1e-3
    assert abs(np.angle(result * np.exp(-1j * phase))) < 1e-3


def test_phasor_of_sine_lags_by_90_degrees():
    time = jittered_time(10)
    result = phasor(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY)
    assert abs(result - (-1j)) < 1e-3


def test_phasor_rejects_offset_and_harmonics_over_whole_periods():
    time = jittered_time(12.7, per_period=60)
    signal = 0.8 + 0.5 * np.cos(2 * np.pi * FREQUENCY * time + 0.4) + 0.3 * np.cos(4 * np.pi * FREQUENCY * time)
    result = phasor(time, signal, FREQUENCY)
    assert abs(result - 0.5 * np.exp(0.4j)) < 1e-3


def test_phasor_window_start_and_periods():
    time = jittered_time(30)
    late = time > 10 * PERIOD
    signal = np.where(late, np.cos(2 * np.pi * FREQUENCY * time), 5 * np.cos(2 * np.pi * FREQUENCY * time + 2.0))
    assert abs(phasor(time, signal, FREQUENCY, start=10.2 * PERIOD) - 1) < 1e-3
    assert abs(phasor(time, signal, FREQUENCY, start=12 * PERIOD, periods=3) - 1) < 1e-3
    assert abs(phasor(time, signal, FREQUENCY, periods=10) - 5 * np.exp(2j)) < 5e-3


def test_phasor_time_is_absolute():
    time = jittered_time(8, start=7.25 * PERIOD)
    result = phasor(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY)
    assert abs(result - 1) < 1e-3


@pytest.mark.parametrize("case", ["lengths", "nan", "inf", "empty", "backwards", "repeated", "short", "periods", "start"])
def test_phasor_refuses_garbled_input(case):
    time = jittered_time(5)
    signal = np.cos(2 * np.pi * FREQUENCY * time)
    arguments = {"start": None, "periods": None}
    if case == "lengths":
        signal = signal[:-1]
    elif case == "nan":
        signal[7] = np.nan
    elif case == "inf":
        time = time.copy()
        time[-1] = np.inf
    elif case == "empty":
        time, signal = np.array([]), np.array([])
    elif case == "backwards":
        time = time[::-1]
    elif case == "repeated":
        time[10] = time[9]
    elif case == "short":
        time, signal = time[time < 0.8 * PERIOD], signal[time < 0.8 * PERIOD]
    elif case == "periods":
        arguments["periods"] = 6
    elif case == "start":
        arguments["start"] = -PERIOD
    with pytest.raises(ValueError):
        phasor(time, signal, FREQUENCY, **arguments)


# IN-PHASE COMPONENT

def test_in_phase_magnitude_and_sign():
    reference = 5 * np.exp(0.3j)
    assert in_phase(2 * np.exp(0.3j), reference) == pytest.approx(2)
    assert in_phase(2 * np.exp(0.3j), -reference) == pytest.approx(-2)
    assert in_phase(2 * np.exp(0.3j + 1j * np.pi / 3), reference) == pytest.approx(1)
    assert abs(in_phase(2j * np.exp(0.3j), reference)) < 1e-12


def test_in_phase_needs_a_reference():
    with pytest.raises(ValueError):
        in_phase(1 + 1j, 0)
    with pytest.raises(ValueError):
        in_phase(1 + 1j, complex(np.nan, 0))


# GAIN

def test_gain_of_known_ratios():
    assert gain_db(10.0, 1.0) == pytest.approx(20)
    assert gain_db(0.5j, 1.0) == pytest.approx(-6.0206, abs=1e-4)
    result = gain_db(np.array([3 + 4j, 1.0]), np.array([1.0, 2.0]))
    assert result == pytest.approx([13.9794, -6.0206], abs=1e-4)


@pytest.mark.parametrize("output, input", [(1.0, 0.0), ([1.0, 2.0], [1.0]), ([np.nan], [1.0]), ([], [])])
def test_gain_refuses_garbled_input(output, input):
    with pytest.raises(ValueError):
        gain_db(output, input)


def test_gain_from_waveforms():
    time = jittered_time(15)
    source = 0.02 * np.cos(2 * np.pi * FREQUENCY * time)
    out = 0.02 * 10 ** (17.1 / 20) * np.cos(2 * np.pi * FREQUENCY * time - 2.2) + 0.4
    assert gain_db_transient(time, out, source, FREQUENCY, start=2 * PERIOD) == pytest.approx(17.1, abs=0.01)
    assert gain_db_transient(time, source, out, FREQUENCY, start=2 * PERIOD) == pytest.approx(-17.1, abs=0.01)


# NOISE FIGURE

def source_density(resistance, temperature):
    return 4 * Boltzmann * temperature * resistance


def test_noise_figure_at_290_kelvin():
    density = math.sqrt(2 * source_density(400, 290.0))
    assert noise_figure_db(density, 400, 16.85) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_noise_figure_removes_the_source_noise_at_its_own_temperature():
    density = math.sqrt(source_density(400, 358.15) + source_density(400, 290.0))
    assert noise_figure_db(density, 400, 85) == pytest.approx(3.0103, abs=1e-4)
    assert noise_figure_db(density, 400, 16.85) == pytest.approx(10 * math.log10(1 + 358.15 / 290), abs=1e-4)


def test_noise_figure_arrays_and_a_factor_of_ten():
    densities = np.sqrt(source_density(400, 300.15) + np.array([0.0, 1.0, 9.0]) * source_density(400, 290.0))
    assert noise_figure_db(densities, 400, 27) == pytest.approx([0.0, 3.0103, 10.0], abs=1e-4)


@pytest.mark.parametrize("density, resistance, temperature", [
    (np.nan, 400, 27), (-1e-9, 400, 27), (1e-9, 0, 27), (1e-9, 400, -300), ([], 400, 27), (1e-10, 400, 27)])
def test_noise_figure_refuses_impossible_input(density, resistance, temperature):
    with pytest.raises(ValueError):
        noise_figure_db(density, resistance, temperature)


# REFLECTION

def test_s11_of_known_loads():
    assert s11_db(400.0) < -40
    assert s11_db(1200.0) == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert s11_db(400 / 3) == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert s11_db(400 + 400j) == pytest.approx(20 * math.log10(1 / math.sqrt(5)), abs=1e-6)
    assert s11_db([1200.0, 400.0], reference=400.0)[0] == pytest.approx(-6.0206, abs=1e-4)
    assert s11_db(100.0, reference=50.0) == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)


def test_s11_from_port_voltage_and_current():
    voltage = np.array([1.0, 0.6 + 0.2j])
    current = voltage / np.array([1200.0, 400.0])
    result = s11_from_ac(voltage, current, 400.0)
    assert result[0] == pytest.approx(-6.0206, abs=1e-4)
    assert result[1] < -40


@pytest.mark.parametrize("impedance", [[], [np.nan], [400.0 + np.inf * 1j]])
def test_s11_refuses_garbled_input(impedance):
    with pytest.raises(ValueError):
        s11_db(impedance)


# SETTLING

def test_settling_of_a_rising_exponential():
    tau, edge = 2e-6, 1e-6
    time = np.sort(np.random.default_rng(3).uniform(0, 40e-6, 4000))
    signal = np.where(time > edge, 1.2 * (1 - np.exp(-(time - edge) / tau)), 0.0)
    assert settling_time(time, signal) == pytest.approx(edge + tau * math.log(100), rel=2e-3)
    assert settling_time(time, signal, tolerance=0.1) == pytest.approx(edge + tau * math.log(10), rel=2e-3)


def test_settling_of_a_falling_exponential_to_an_offset():
    tau = 0.5e-6
    time = np.linspace(0, 20e-6, 3001)
    signal = 0.4 + 0.6 * np.exp(-time / tau)
    assert settling_time(time, signal, final=0.4) == pytest.approx(tau * math.log(0.6 / 0.004), rel=2e-3)


def test_settling_counts_from_start():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where(time < 5e-6, 0.0, 1.0)
    assert settling_time(time, signal, start=6e-6) == pytest.approx(6e-6)
    assert settling_time(time, signal) == pytest.approx(5e-6, abs=1e-8)


@pytest.mark.parametrize("case", ["never", "nan", "empty", "lengths", "zero", "hold"])
def test_settling_refuses_what_it_cannot_judge(case):
    time = np.linspace(0, 10e-6, 101)
    signal = 1 - np.exp(-time / 1e-6)
    arguments = {}
    if case == "never":
        arguments["final"] = 1.5
    elif case == "nan":
        signal[50] = np.nan
    elif case == "empty":
        time, signal = np.array([]), np.array([])
    elif case == "lengths":
        signal = signal[1:]
    elif case == "zero":
        arguments["final"] = 0.0
    elif case == "hold":
        arguments["hold"] = 6e-6
    with pytest.raises(ValueError):
        settling_time(time, signal, **arguments)


# FIGURE OF MERIT
# A gain of 10 (20 dB), a noise factor of 2 (3.0103 dB) and 6 mW over 10 to 100 MHz give 10 (90/55) / (2 * 6)

BAND = (10e6, 100e6)
TEN_LOG_TWO = 10 * math.log10(2)


def test_figure_of_merit_of_a_known_amplifier():
    assert figure_of_merit([20.0], [TEN_LOG_TWO], 5.0, 1.2, BAND) == pytest.approx(10 * 90 / 55 / 12, rel=1e-9)
    assert figure_of_merit([26.0], [0.0], 2.5, 1.2, (20e6, 60e6)) == pytest.approx(10 ** 1.3 * 1.0 / 3.0, rel=1e-9)


def test_figure_of_merit_takes_the_least_gain_and_the_worst_noise_in_both_orders():
    expected = 10 * 90 / 55 / 12
    for gain in ([20.0, 26.0], [26.0, 20.0]):
        for noise in ([TEN_LOG_TWO, 1.0], [1.0, TEN_LOG_TWO]):
            assert figure_of_merit(gain, noise, 5.0, 1.2, BAND) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("gain, noise, current, voltage, band", [
    ([], [1.0], 5.0, 1.2, BAND),
    ([20.0, np.nan], [1.0], 5.0, 1.2, BAND),
    ([20.0], [], 5.0, 1.2, BAND),
    ([20.0], [-0.5], 5.0, 1.2, BAND),
    ([20.0], [1.0, np.inf], 5.0, 1.2, BAND),
    ([20.0], [1.0], 0.0, 1.2, BAND),
    ([20.0], [1.0], -5.0, 1.2, BAND),
    ([20.0], [1.0], np.nan, 1.2, BAND),
    ([20.0], [1.0], 5.0, 0.0, BAND),
    ([20.0], [1.0], 5.0, 1.2, (100e6, 10e6)),
    ([20.0], [1.0], 5.0, 1.2, (10e6,)),
    ([20.0], [1.0], 5.0, 1.2, None),
])
def test_figure_of_merit_refuses_garbled_input(gain, noise, current, voltage, band):
    with pytest.raises(ValueError):
        figure_of_merit(gain, noise, current, voltage, band)


# WORST CASE

def test_worst_in_both_orders():
    assert worst([3.0, 1.0, 2.0], "min") == 1.0
    assert worst([1.0, 3.0, 2.0], "min") == 1.0
    assert worst([2.0, 1.0, 3.0], "max") == 3.0
    assert worst([3.0, 2.0, 1.0], "max") == 3.0
    assert worst([-8.5, -9.0]) == -9.0


@pytest.mark.parametrize("values, kind", [([], "min"), ([1.0, np.nan], "max"), ([1.0], "mean")])
def test_worst_refuses_garbled_input(values, kind):
    with pytest.raises(ValueError):
        worst(values, kind)
