import re

import numpy as np
import pytest

from gerlna import bench, ngspice, trim
from gerlna.bench import MACRO, ROOT, TONE, Amplifier, Macro, code_levels, servo_copy, warm_session
from gerlna.ngspice import Session, SimulationError, kit_header

CASES = ROOT / "tests/cases/servo"

NODES = ("v(out)", "v(y)", "v(in)", "v(xcore.vbn2)", "v(xcore.vcas)", "v(xcore.vbp2)", "v(xcore.vg3)")


@pytest.fixture(scope="module")
def amplifier(tmp_path_factory):
    corner = {"process": "tt", "vdd": 1.2, "temp": 27.0, "res": "typ", "cap": "typ", "seed": 7}
    with Amplifier("gerlna repeatability of a trim step", corner, folder=tmp_path_factory.mktemp("amplifier"),
                   body=MACRO + servo_copy()) as bench:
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


# TWO WAYS TO READ A CODE

def assert_ac_reading_gives_the_phasor_of_a_capture(bench_under_test, codes):
    """Each code read by a capture and by AC agrees within 2% of the span of codes 0 to 15."""
    readings = {}
    for code in codes:
        bench_under_test.set_code(code)
        bench_under_test.set_test(True)
        try:
            captured = trim.response(bench_under_test.capture(), TONE)
        finally:
            bench_under_test.set_test(False)
        readings[code] = (captured, bench_under_test.code_response(code))
    span = abs(readings[0][1] - readings[15][1])
    assert span > 0.01
    for captured, computed in readings.values():
        assert abs(captured - computed) < 0.02 * span


def test_ac_reading_gives_the_phasor_of_a_capture(amplifier):
    assert_ac_reading_gives_the_phasor_of_a_capture(amplifier, (0, 8, 15))


def test_ac_search_sets_the_code_it_found(amplifier):
    result = amplifier.trim("ac")
    assert not result.out_of_range
    assert amplifier.code == result.code
    assert [code for code, _ in result.responses][:2] == [0, 15]
    assert len(result.responses) == 6


def test_unknown_reading_is_refused(amplifier):
    with pytest.raises(ValueError):
        amplifier.trim("scope")
    with pytest.raises(ValueError):
        amplifier.code_response(16)


# The powered bench's pins held, read by AC and by a capture
@pytest.fixture(scope="module")
def macro(tmp_path_factory):
    corner = {"process": "tt", "vdd": 1.2, "temp": 27.0, "res": "typ", "cap": "typ", "seed": None}
    with Macro("gerlna pins held, read by AC and by capture", corner, folder=tmp_path_factory.mktemp("macro")) as held:
        held.hold(8)
        yield held


def test_held_macro_ac_reading_gives_the_phasor_of_a_capture(macro):
    assert_ac_reading_gives_the_phasor_of_a_capture(macro, (0, 15))
    with pytest.raises(ValueError):
        macro.code_response(16)


# WARM START

def divider(seed):
    return f"* divider\n{kit_header(seed=seed)}{(ROOT / 'tests/cases/rppd_divider.sp').read_text()}.end\n"


def test_warm_session_starts_from_the_point_of_its_own_sample(tmp_path):
    with Session(divider(3), tmp_path / "cold") as session:
        cold = session.op()
    with warm_session(divider(3), tmp_path / "warm", "divider") as session:
        assert ".nodeset v(drain)=" in session.deck_path.read_text()
        warm = session.op()
    for name, value in cold.items():
        assert warm[name] == pytest.approx(value, rel=1e-9, abs=1e-12)


def test_warm_session_leaves_free_the_nodes_that_another_state_moves(tmp_path):
    with warm_session(divider(3), tmp_path, "divider", vary=lambda first: first.alter("vgate", dc=1.2)) as session:
        nodesets = dict(re.findall(r"(?m)^\.nodeset v\((\S+)\)=(\S+)$", session.deck_path.read_text()))
        point = session.op()
    assert {"vdd", "mid"} <= set(nodesets)
    assert "gate" not in nodesets and "drain" not in nodesets
    assert float(nodesets["mid"]) == pytest.approx(point["mid"], abs=1e-9)


def test_warm_session_stops_on_another_sample(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "with_nodesets",
                        lambda text, voltages: ngspice.with_nodesets(text.replace("seed=3", "seed=4"), voltages))
    with pytest.raises(SimulationError, match="nodesets"):
        warm_session(divider(3), tmp_path, "divider")


# SERVO SHARE AND SUPPLY CURRENT

def test_servo_copy_takes_the_size_of_xmbs():
    lines = servo_copy(CASES / "continued.spice")
    assert "sg13_lv_pmos w=36u l=0.7u ng=6\n" in lines
    assert "servo share" not in lines


@pytest.mark.parametrize("case", ["missing", "twice", "nmos", "multiplied", "unsized"])
def test_servo_copy_refuses_a_garbled_device(case):
    with pytest.raises(SimulationError):
        servo_copy(CASES / f"{case}.spice")


# The copy has a mismatch draw of its own, so it meets the device within a few percent on this sample
def test_servo_share_follows_the_device(amplifier):
    shares = {}
    for code in (0, 15):
        copy = amplifier.servo_share_ma(code)
        printed = " ".join(amplifier.session.command("print @n.xcore.xcancel.xmbs.nsg13_lv_pmos[ids]"))
        device = abs(float(re.search(r"=\s*(\S+)", printed)[1])) * 1e3
        assert copy > 0
        assert abs(copy / device - 1) < 0.1
        shares[code] = copy
    assert shares[0] != pytest.approx(shares[15], rel=0.05)


def test_supply_current_is_the_average_of_a_settled_transient(amplifier):
    amplifier.set_code(8)
    current = amplifier.supply_current_ma()
    amplifier.session.tran(10e-9, 20e-6)
    average = -amplifier.session.measure("tran idd_average avg i(vdd) from=10u to=20u") * 1e3
    assert 1 < current < 20
    assert current == pytest.approx(average, rel=0.005)
