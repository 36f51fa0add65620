import math

import numpy as np
import pytest
from scipy.optimize import brentq

from gerlna import distortion


def power_law(level, at_one_db=0.04, order=4.0):
    return (level / at_one_db) ** order


# COMPRESSION

def test_gain_drop_is_positive_when_compressed():
    assert np.allclose(distortion.gain_drop_db([18.0, 17.0, 18.5], 18.0), [0.0, 1.0, -0.5])


def test_compression_level_exact_on_a_power_law():
    levels = np.array([0.002, 0.01, 0.02, 0.03, 0.05, 0.08])
    level = distortion.compression_level(levels, power_law(levels))
    assert level == pytest.approx(0.04, rel=1e-9)


def test_compression_level_sorts_and_takes_the_first_crossing():
    levels = [0.1, 0.002, 0.03, 0.05]
    drops = [0.5, 0.0, 0.2, 2.0]
    expected = math.exp(math.log(0.03) + math.log(1 / 0.2) / math.log(2.0 / 0.2) * math.log(0.05 / 0.03))
    assert distortion.compression_level(levels, drops) == pytest.approx(expected)


def test_compression_level_line_in_log_level_from_zero_drop():
    level = distortion.compression_level([0.01, 0.04], [0.0, 2.0])
    assert level == pytest.approx(0.02)


def test_compression_level_none_when_never_reached():
    assert distortion.compression_level([0.002, 0.02, 0.15], [0.0, 0.1, 0.8]) is None


def test_compression_level_rejects_bad_input():
    with pytest.raises(ValueError):
        distortion.compression_level([0.01, 0.01], [0.0, 2.0])
    with pytest.raises(ValueError):
        distortion.compression_level([0.0, 0.01], [0.0, 2.0])
    with pytest.raises(ValueError):
        distortion.compression_level([0.01, 0.02], [0.0, math.nan])
    with pytest.raises(ValueError):
        distortion.compression_level([0.01, 0.02], [1.5, 2.0])


def test_compression_estimate_extrapolates_a_power_law():
    levels = np.array([0.002, 0.02, 0.03])
    drops = np.concatenate([[0.0], power_law(levels[1:])])
    assert distortion.compression_estimate(levels, drops) == pytest.approx(0.04)


def test_compression_estimate_interpolates_a_bracket():
    levels, drops = [0.002, 0.02, 0.035, 0.05], [0.0, 0.1, 0.8, 1.4]
    assert distortion.compression_estimate(levels, drops) == distortion.compression_level(levels, drops)


def test_compression_estimate_needs_two_compressed_points():
    with pytest.raises(ValueError):
        distortion.compression_estimate([0.002, 0.02, 0.04], [0.0, -0.1, 0.5])
    with pytest.raises(ValueError):
        distortion.compression_estimate([0.002, 0.02, 0.04], [0.0, 0.5, 0.4])


def test_next_level_from_one_compressed_point():
    level = distortion.next_level([0.002, 0.02], [0.0, 0.125], widest=10)
    assert level == pytest.approx(0.04)


def test_next_level_keeps_the_step_within_widest():
    assert distortion.next_level([0.002, 0.02], [0.0, 0.001]) == pytest.approx(0.04)
    assert distortion.next_level([0.002, 0.02], [0.0, -0.05]) == pytest.approx(0.04)
    assert distortion.next_level([0.002, 0.02], [0.0, 0.99]) == pytest.approx(0.022)


def test_next_level_lands_on_a_power_law():
    levels = [0.002, 0.02, 0.03]
    assert distortion.next_level(levels, power_law(np.array(levels)), widest=3) == pytest.approx(0.04)


def test_search_converges_on_a_knee():
    def drop(level):
        return 0.05 * (level / 0.02) ** 2 + max(0.0, level / 0.028 - 1) * 12

    levels, drops = [0.002, 0.02], [0.0, drop(0.02)]
    for _ in range(4):
        level = distortion.next_level(levels, drops)
        levels.append(level)
        drops.append(drop(level))
    truth = brentq(lambda level: drop(level) - 1, 0.02, 0.1)
    assert distortion.compression_level(levels, drops) == pytest.approx(truth, abs=3e-4)


# TWO-TONE INTERCEPT

def two_tone(fundamental=0.1, im3=1e-4, step=0.5e-9, stop=3.01e-6, jitter=True):
    time = np.arange(0, stop, step)
    if jitter:
        time = time + np.random.default_rng(1).uniform(-0.1, 0.1, time.size) * step
    signal = 0.6 + fundamental * (np.sin(2 * np.pi * 29e6 * time) + np.cos(2 * np.pi * 31e6 * time + 0.3))
    signal += im3 * np.sin(2 * np.pi * 27e6 * time) + 0.5 * im3 * np.sin(2 * np.pi * 33e6 * time + 1.0)
    return time, signal


def test_line_dbv_reads_each_line_without_leakage():
    time, signal = two_tone()
    lines = distortion.line_dbv(time, signal, [27e6, 29e6, 31e6, 33e6, 30e6], start=1e-6, window=2e-6)
    expected = 20 * np.log10([1e-4, 0.1, 0.1, 0.5e-4])
    assert np.allclose(lines[:4], expected, atol=1e-3)
    assert lines[4] < -140


def test_line_dbv_needs_whole_periods():
    time, signal = two_tone()
    with pytest.raises(ValueError):
        distortion.line_dbv(time, signal, [29.5e6], start=1e-6, window=1e-6)


def test_slope_of_a_cubic_product():
    levels = np.array([0.003, 0.006, 0.012])
    assert distortion.slope(levels, 60 * np.log10(levels) - 10) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        distortion.slope([0.01], [1.0])


def test_third_order_intercept_on_ideal_slopes():
    gain_db, intercept = 18.0, 0.1
    level = 0.005
    fundamental = 20 * math.log10(level) + gain_db
    im3 = fundamental - 2 * 20 * math.log10(intercept / level)
    input_level, output_dbv = distortion.third_order_intercept(level, fundamental, im3)
    assert input_level == pytest.approx(intercept)
    assert output_dbv == pytest.approx(20 * math.log10(intercept) + gain_db)
    with pytest.raises(ValueError):
        distortion.third_order_intercept(level, im3, fundamental)


def test_available_power():
    assert distortion.available_power_dbm(math.sqrt(8 * 400 * 1e-3), 400) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        distortion.available_power_dbm(0.0, 400)
