from pathlib import Path

import numpy as np
import pytest

from gerlna import stress
from gerlna.ngspice import SimulationError

CASES = Path(__file__).parent / "cases" / "stress"
TOP = "xdut vdd 0 a y top"


def test_flat_names_follow_the_instance_path():
    devices = stress.transistors(stress.subcircuits([CASES / "follower.spice"]), TOP)
    assert devices == {
        "xdut.xbuffer.xm1": ("vdd", "a", "xdut.mid"),
        "xdut.xbuffer.xsink": ("xdut.mid", "xdut.local", "0"),
        "xdut.xsecond.xm1": ("vdd", "xdut.mid", "y"),
        "xdut.xsecond.xsink": ("y", "xdut.local", "0"),
        "xdut.xp": ("xdut.local", "xdut.local", "vdd"),
    }


def test_an_instance_short_of_ports_fails():
    with pytest.raises(SimulationError, match="gives 4 nodes"):
        stress.transistors(stress.subcircuits([CASES / "short_port.spice"]), TOP)


def test_a_subcircuit_without_its_end_fails():
    with pytest.raises(SimulationError, match="no .ends"):
        stress.subcircuits([CASES / "unended.spice"])


def test_a_circuit_without_transistors_fails():
    with pytest.raises(SimulationError, match="no transistor"):
        stress.transistors(stress.subcircuits([CASES / "no_transistor.spice"]), "xdut vdd y 0 divider")


def test_a_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        stress.subcircuits([CASES / "absent.spice"])


TIME = np.linspace(0.0, 4e-9, 5)
WAVES = {
    "g": np.array([1.0, 1.0, 1.0, 1.0, 1.0]),
    "d": np.array([0.0, -0.2, -0.9, -0.1, 0.0]),   # 1.9 V below the gate at 2 ns
    "p": np.array([0.0, 0.0, 0.0, 0.0, 0.0]),
    "s": np.array([1.3, 1.3, 1.3, 1.3, 1.3]),
}


def test_the_largest_pair_is_found_with_its_device_and_time():
    devices = {"m1": ("d", "g", "0"), "m2": ("p", "p", "s")}
    value, device, pair, time = stress.gate_stress(TIME, devices, WAVES.__getitem__)
    assert (device, pair) == ("m1", "gd")
    assert value == pytest.approx(1.9)
    assert time == pytest.approx(2e-9)


def test_the_magnitude_counts_in_both_directions_and_orders():
    # A PMOS with its gate at 0 and its source at 1.3 V, against an NMOS at 1.0 V
    for devices in ({"mn": ("0", "g", "0"), "mp": ("p", "p", "s")}, {"mp": ("p", "p", "s"), "mn": ("0", "g", "0")}):
        value, device, pair, _ = stress.gate_stress(TIME, devices, WAVES.__getitem__)
        assert (device, pair, value) == ("mp", "gs", pytest.approx(1.3))


def test_a_peak_before_the_start_is_left_out():
    devices = {"m1": ("d", "g", "0"), "m2": ("p", "p", "s")}
    value, device, pair, time = stress.gate_stress(TIME, devices, WAVES.__getitem__, start=3e-9)
    assert (device, pair, value, time) == ("m2", "gs", pytest.approx(1.3), pytest.approx(3e-9))
    with pytest.raises(ValueError, match="fewer than two"):
        stress.gate_stress(TIME, devices, WAVES.__getitem__, start=4e-9)


def test_a_node_without_a_wave_fails():
    with pytest.raises(KeyError):
        stress.gate_stress(TIME, {"m1": ("d", "g", "missing")}, WAVES.__getitem__)


def test_a_wave_of_another_length_fails():
    with pytest.raises(ValueError, match="points"):
        stress.gate_stress(TIME, {"m1": ("d", "g", "0")}, {"d": WAVES["d"][:4], "g": WAVES["g"]}.__getitem__)


def test_a_wave_that_is_not_finite_fails():
    waves = dict(WAVES, g=np.array([1.0, np.nan, 1.0, 1.0, 1.0]))
    with pytest.raises(ValueError, match="not finite"):
        stress.gate_stress(TIME, {"m1": ("d", "g", "0")}, waves.__getitem__)
