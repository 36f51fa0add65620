import math

import numpy as np
import pytest
from scipy.constants import Boltzmann

from gerlna.response import band_edges, capacitance_from_ac, excess_density, largest_passing, refer_density, thermal_density


def band_pass(frequency, low, high, gain=10.0):
    """Gain in dB of one high-pass and one low-pass pole."""
    s = 1j * frequency
    response = gain * (s / low) / (1 + s / low) / (1 + s / high)
    return 20 * np.log10(np.abs(response))


# BAND EDGES

def test_band_edges_find_single_poles():
    frequency = np.logspace(3, 10, 141)
    low, high = 2e5, 1.5e8
    peak_db, peak_hz, found_low, found_high = band_edges(frequency, band_pass(frequency, low, high))
    assert peak_db == pytest.approx(20.0, abs=0.02)
    assert low < peak_hz < high
    assert found_low == pytest.approx(low, rel=0.01)
    assert found_high == pytest.approx(high, rel=0.01)


def test_band_edges_interpolate_between_points():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    gain = np.array([0.0, 10.0, 10.0, 4.0])
    _, _, low, high = band_edges(frequency, gain)
    assert low == pytest.approx(10 ** 0.7)
    assert high == pytest.approx(10 ** 2.5)


def test_band_edges_measure_from_a_peaking():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
    gain = np.array([-10.0, 21.0, 20.0, 18.5, 10.0])
    peak_db, peak_hz, _, high = band_edges(frequency, gain)
    assert (peak_db, peak_hz) == (21.0, 10.0)
    assert 1000.0 < high < 10000.0


def test_band_edges_from_a_reference_frequency():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
    gain = np.array([-10.0, 21.0, 20.0, 18.5, 10.0])
    level_db, level_hz, low, high = band_edges(frequency, gain, reference=120.0)
    assert (level_db, level_hz) == (20.0, 100.0)
    assert low == pytest.approx(10 ** (27 / 31))
    assert high == pytest.approx(10 ** (3 + 1.5 / 8.5))


def test_band_edges_outside_the_span_are_none():
    frequency = np.logspace(5, 8, 61)
    peak_db, _, low, high = band_edges(frequency, band_pass(frequency, 1e3, 1e10))
    assert low is None and high is None
    assert peak_db == pytest.approx(20.0, abs=0.01)


def test_band_edges_reject_bad_axes():
    with pytest.raises(ValueError):
        band_edges([1.0, 1.0, 2.0], [0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        band_edges([1.0, 2.0], [0.0])
    with pytest.raises(ValueError):
        band_edges([0.0, 2.0], [0.0, 1.0])
    with pytest.raises(ValueError):
        band_edges([1.0, 2.0], [0.0, math.nan])


# LARGEST PASSING LOAD

def test_largest_passing_interpolates_the_crossing():
    added = np.arange(0, 13) * 0.25
    s11 = -15.0 + 4.0 * added
    value, at_end = largest_passing(added, s11, -8.0)
    assert value == pytest.approx(1.75)
    assert not at_end


def test_largest_passing_stops_at_the_first_failure():
    value, at_end = largest_passing([0.0, 1.0, 2.0, 3.0], [-10.0, -6.0, -9.0, -10.0], -8.0)
    assert value == pytest.approx(0.5)
    assert not at_end


def test_largest_passing_limit_met_exactly_passes():
    value, at_end = largest_passing([0.0, 1.0], [-9.0, -8.0], -8.0)
    assert (value, at_end) == (1.0, True)


def test_largest_passing_none_when_the_first_fails():
    assert largest_passing([0.0, 1.0], [-7.0, -6.0], -8.0) == (None, False)


def test_largest_passing_span_end_when_all_pass():
    assert largest_passing([0.0, 1.5, 3.0], [-20.0, -15.0, -12.0], -8.0) == (3.0, True)


# NOISE DENSITIES

def test_thermal_density_of_400_ohm():
    assert thermal_density(400.0, 27.0) == pytest.approx(math.sqrt(4 * Boltzmann * 300.15 * 400.0))
    assert thermal_density(400.0, 27.0) == pytest.approx(2.575e-9, rel=1e-3)
    with pytest.raises(ValueError):
        thermal_density(400.0, -300.0)
    with pytest.raises(ValueError):
        thermal_density(0.0, 27.0)


def test_refer_density_takes_the_gain_magnitude():
    gain = np.array([3 + 4j, -10.0 + 0j, 1j])
    output = np.array([5e-9, 20e-9, 1e-9])
    assert refer_density(output, gain) == pytest.approx([1e-9, 2e-9, 1e-9])
    assert refer_density(output, np.abs(gain)) == pytest.approx([1e-9, 2e-9, 1e-9])


def test_refer_density_rejects_bad_data():
    with pytest.raises(ValueError):
        refer_density([1e-9, 2e-9], [1.0])
    with pytest.raises(ValueError):
        refer_density([1e-9], [0.0])
    with pytest.raises(ValueError):
        refer_density([-1e-9], [1.0])


def test_excess_density_removes_the_source_in_power():
    source = 3e-9
    assert excess_density([5e-9, 3e-9], source) == pytest.approx([4e-9, 0.0])


def test_excess_density_refuses_a_total_under_the_source():
    with pytest.raises(ValueError):
        excess_density([2e-9], 3e-9)


# PIN CAPACITANCE

def test_capacitance_from_a_parallel_rc():
    frequency = 10e6
    capacitance, resistance = 2.5e-15, 1e6
    voltage = 0.8 * np.exp(0.3j)
    current = voltage * (1 / resistance + 2j * np.pi * frequency * capacitance)
    assert capacitance_from_ac(current, voltage, frequency) == pytest.approx(capacitance, rel=1e-9)


def test_capacitance_over_frequencies():
    frequency = np.array([1e6, 1e7, 1e8])
    current = 2j * np.pi * frequency * 4e-15
    assert capacitance_from_ac(current, np.ones(3), frequency) == pytest.approx([4e-15] * 3)


def test_capacitance_rejects_zero_voltage_and_frequency():
    with pytest.raises(ValueError):
        capacitance_from_ac(1j, 0.0, 1e6)
    with pytest.raises(ValueError):
        capacitance_from_ac(1j, 1.0, 0.0)
