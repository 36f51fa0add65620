import numpy as np
import pytest

from gerlna.bench import Amplifier, code_levels

NODES = ("v(out)", "v(y)", "v(in)", "v(vbn2)", "v(vcas)", "v(vbp2)", "v(vg3)")


@pytest.fixture(scope="module")
def amplifier(tmp_path_factory):
    corner = {"process": "tt", "vdd": 1.2, "temp": 27.0, "res": "typ", "cap": "typ", "seed": 7}
    with Amplifier("gerlna repeatability of a trim step", corner, folder=tmp_path_factory.mktemp("amplifier")) as bench:
        yield bench


def operating_point(amplifier, code):
    amplifier.set_code(code)
    point = amplifier.session.op()
    return np.array([point[node.removeprefix("v(").removesuffix(")")] for node in NODES])


def test_two_steps_at_one_code_give_one_operating_point(amplifier):
    first = operating_point(amplifier, 8)
    other = operating_point(amplifier, 3)
    again = operating_point(amplifier, 8)
    assert np.max(np.abs(again - first)) < 1e-9
    assert np.max(np.abs(other - first)) > 1e-3


def test_code_levels_follow_the_bits():
    assert code_levels(8, 1.2) == {"vt0": 0.0, "vt1": 0.0, "vt2": 0.0, "vt3": 1.2}
    assert code_levels(5, 1.0) == {"vt0": 1.0, "vt1": 0.0, "vt2": 1.0, "vt3": 0.0}
    with pytest.raises(ValueError):
        code_levels(16, 1.2)
    with pytest.raises(ValueError):
        code_levels(-1, 1.2)
