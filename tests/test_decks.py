import re
from pathlib import Path

import pytest

from gerlna.ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
CORE = Path(__file__).parent / "cases/output_stage_core.spice"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", re.I)


def run(bench, tmp_path, core=CORE):
    """A bench deck on a stand-in core at 1.2 V, and the figures that it prints."""
    text = (ROOT / f"benches/{bench}.sp").read_text()
    text = text.replace(".include fixture.spi", f'.include "{ROOT}/benches/fixture.spi"')
    text = text.replace(".include ../netlist/gerlna_core.spice", f'.include "{core}"')
    title, body = text.split("\n", 1)
    with Session(f"{title}\n.param vdd=1.2\n{body}", tmp_path) as session:
        lines = session.lines
    return {match[1]: float(match[2]) for match in map(FIGURE.match, lines) if match}


def supply_current_ma():
    """What the stand-in and the fixture draw from vdd: bias, the y divider, the adder and the reference."""
    level = 1e4 * (20e-6 + 1.2 / 1e6) / (1 + 1e4 / 1e6)
    reference = 20e-6 + (1.2 - level) / 1e6
    return 1e3 * (1.2 / 1.2e3 + 1.2 / 2e3 + 2e-3 * 0.6 + reference)


def test_output_stage_figures_through_the_pins(tmp_path):
    figures = run("outg", tmp_path)
    assert figures["gm2_ms"] == pytest.approx(32, rel=1e-3)
    assert figures["gm3_ms"] == pytest.approx(2, rel=1e-3)
    assert figures["gm_ratio"] == pytest.approx(16, rel=1e-3)
    assert figures["g_total_ms"] == pytest.approx(1.5 + 0.2, rel=1e-3)
    assert figures["out_v"] == pytest.approx(2e-3 * 0.6 / 1.7e-3, rel=1e-3)


def test_bias_match_figures_through_the_pins(tmp_path):
    figures = run("biasmatch", tmp_path)
    assert figures["gm_ratio"] == pytest.approx(16, rel=1e-3)
    assert figures["gm2_ms"] == pytest.approx(32, rel=1e-3)
    assert figures["gm3_ms"] == pytest.approx(2, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(supply_current_ma(), rel=1e-3)


@pytest.mark.parametrize("bench", ["outg", "biasmatch"])
def test_swapped_paths_read_with_their_signs(bench, tmp_path):
    core = tmp_path / "swapped.spice"
    text = CORE.read_text().replace("gcancel out vss cin vss 32m", "gcancel vss out cin vss 32m")
    core.write_text(text.replace("gadder vdd out ain vss 2m", "gadder vdd out ain vss 4m"))
    figures = run(bench, tmp_path / "run", core)
    assert figures["gm2_ms"] == pytest.approx(-32, rel=1e-3)
    assert figures["gm3_ms"] == pytest.approx(4, rel=1e-3)
    assert figures["gm_ratio"] == pytest.approx(-8, rel=1e-3)


@pytest.mark.parametrize("bench", ["outg", "biasmatch"])
def test_a_core_without_its_pins_fails(bench, tmp_path):
    core = tmp_path / "short.spice"
    core.write_text(CORE.read_text().replace("+ test_in en\n", "\n"))
    with pytest.raises(SimulationError):
        run(bench, tmp_path / "run", core)
