import math

import numpy as np
import pytest

from gerlna import sleep
from gerlna.bench import TONE
from gerlna.ngspice import SimulationError


def test_pulse_end_is_the_last_fall_through_half_supply():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    pulse = np.array([0.0, 1.2, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert sleep.pulse_end(time, pulse, 1.2) == pytest.approx(4.5)


def test_pulse_end_takes_the_fall_not_the_rise():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    pulse = np.array([1.2, 0.3, 0.9, 1.2])
    assert sleep.pulse_end(time, pulse, 1.2) == pytest.approx(2 / 3)


def test_a_pulse_that_never_falls_fails():
    time = np.linspace(0, 1, 5)
    with pytest.raises(SimulationError):
        sleep.pulse_end(time, np.full(5, 1.2), 1.2)


def burst(start, periods, gain, phase=0.0, step=0.2e-9, before=0.3e-6):
    time = np.arange(0.0, start + periods / TONE + before, step)
    on = (time >= start) & (time <= start + periods / TONE)
    source = np.where(on, 0.01 * np.sin(2 * math.pi * TONE * time), 0.0)
    out = np.where(on, 0.01 * gain * np.sin(2 * math.pi * TONE * time + phase), 0.0)
    return time, out, source


def test_window_gain_reads_the_burst_that_starts_there():
    time, out, source = burst(1e-6, 40, 8.0)
    assert sleep.window_gain(time, out, source, 1e-6, 40) == pytest.approx(20 * math.log10(8.0), abs=0.01)


def test_window_gain_of_two_bursts_reads_each():
    first_time, first_out, first_source = burst(1e-6, 40, 8.0)
    late = first_time + 3e-6
    _, second_out, second_source = burst(1e-6, 40, 4.0)
    time = np.concatenate([first_time, late])
    out = np.concatenate([first_out, second_out])
    source = np.concatenate([first_source, second_source])
    assert sleep.window_gain(time, out, source, 1e-6, 40) == pytest.approx(20 * math.log10(8.0), abs=0.01)
    assert sleep.window_gain(time, out, source, 4e-6, 40) == pytest.approx(20 * math.log10(4.0), abs=0.01)


def test_window_response_keeps_magnitude_and_sign():
    time, out, generator = burst(1e-6, 24, 0.5, phase=math.pi)
    response = sleep.window_response(time, out, generator, 1e-6, 24)
    assert abs(response) == pytest.approx(0.5, rel=1e-3)
    assert response.real == pytest.approx(-0.5, rel=1e-3)


def test_window_response_without_a_generator_tone_fails():
    time, out, generator = burst(1e-6, 24, 0.5)
    with pytest.raises(SimulationError):
        sleep.window_response(time, out, np.zeros_like(generator), 1e-6, 24)


def test_windows_switch_the_level_on_for_whole_periods():
    points = sleep.windows([3e-6, 1e-6], 30, 0.1)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert len(points) == 9
    assert points[1:5] == [(1e-6, 0.0), (1e-6 + sleep.EDGE, 0.1), (1e-6 + 1e-6, 0.1),
                           (1e-6 + 1e-6 + sleep.EDGE, 0.0)]


def test_windows_with_a_resolution_hold_the_level_at_each_interval():
    points = sleep.windows([1e-6], 30, 0.1, resolution=0.25e-6)
    inside = [point for point in points if 1e-6 < point[0] < 2.0005e-6]
    assert [round(time * 1e9) for time, _ in inside] == [1001, 1251, 1501, 1751, 2000]
    assert all(level == 0.1 for _, level in inside)
    assert points[-1] == (2e-6 + sleep.EDGE, 0.0)


def test_overlapping_windows_fail():
    with pytest.raises(ValueError):
        sleep.windows([1e-6, 1.5e-6], 30, 0.1)


def test_stimulus_trim_pins_follow_the_supply():
    stimulus = sleep.Stimulus(1.2, 5)
    stimulus.supply = [(0.0, 0.0), (20e-6, 1.2)]
    lines = stimulus.pins().splitlines()
    assert "vt0 t0 0 pwl(0 0 2e-05 1.2)" in lines
    assert "vt1 t1 0 pwl(0 0 2e-05 0)" in lines
    assert "vt2 t2 0 pwl(0 0 2e-05 1.2)" in lines
    assert "vdd vdd 0 pwl(0 0 2e-05 1.2)" in lines


def test_held_nets_are_the_macro_nodes_and_out():
    names = ["in", "out", "vdd", "src", "xdut.y", "xdut.xcore.vbn2", "n.xdut.xcore.x1.nsg13_lv_nmos#gp", "vdd#branch"]
    assert sleep.held_nets(names) == ["xdut.y", "xdut.xcore.vbn2", "out"]


def test_held_nets_of_a_foreign_netlist_fail():
    with pytest.raises(SimulationError):
        sleep.held_nets(["in", "out", "vdd"])


@pytest.mark.parametrize("names, found", [({"xdut.xcore.xcancel.g2"}, "xdut.xcore.xcancel.g2"),
                                          ({"xdut.xcore.xcancel_g2"}, "xdut.xcore.xcancel_g2")])
def test_inner_names_of_schematic_and_extraction(names, found):
    assert sleep.inner_name(names, "xcancel", "g2") == found


def test_a_missing_inner_net_fails():
    with pytest.raises(SimulationError):
        sleep.inner_name({"xdut.xcore.xcancel_g3"}, "xcancel", "g2")
