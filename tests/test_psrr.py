import importlib.util
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", re.I)

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def run_deck(folder, core=CASES / "output_stage_core.spice", change=None):
    text = (ROOT / "benches/psrr.sp").read_text()
    text = text.replace(".include fixture.spi", f'.include "{ROOT}/benches/fixture.spi"')
    text = text.replace(".include ../netlist/gerlna_core.spice", f'.include "{core}"')
    text = text.replace(".include ../netlist/gerlna.spice", f'.include "{ROOT}/netlist/gerlna.spice"')
    if change:
        text = change(text)
    title, body = text.split("\n", 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "psrr.sp").write_text(f"{title}\n.param vdd=1.2\n{body}")
    done = subprocess.run(["ngspice", "-b", "psrr.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}


def stand_in_rejection_db(frequency):
    """The stand-in drives out with 32 mS from in and 2 mS from y, which sits at vdd/2, into one impedance."""
    source = complex(400 + 1000, -1 / (2 * math.pi * frequency * 1e-9))
    return 20 * math.log10(32 * 1000 / abs(source))


# DECK ON THE STAND-IN CORE

def test_rejection_of_the_stand_in(tmp_path):
    figures = run_deck(tmp_path)
    assert figures["rejection_min_db"] == pytest.approx(stand_in_rejection_db(1e6), abs=0.01)
    assert figures["rejection_min_hz"] == pytest.approx(1e6, rel=1e-6)
    for name, frequency in (("1mhz", 1e6), ("10mhz", 10e6), ("30mhz", 30e6), ("100mhz", 100e6)):
        assert figures[f"rejection_{name}_db"] == pytest.approx(stand_in_rejection_db(frequency), abs=0.01)

    frequency, rejection = plots.supply_curve(tmp_path / "psrr.txt")
    assert len(frequency) == 201
    assert rejection[100] == pytest.approx(stand_in_rejection_db(10e6), abs=0.01)


def test_a_supply_path_twice_as_strong_reads_6_db_lower(tmp_path):
    core = tmp_path / "strong_adder.spice"
    core.write_text((CASES / "output_stage_core.spice").read_text().replace("ain vss 2m", "ain vss 4m"))
    figures = run_deck(tmp_path / "run", core)
    assert figures["rejection_30mhz_db"] == pytest.approx(stand_in_rejection_db(30e6) - 20 * math.log10(2), abs=0.01)


def test_a_failed_measure_prints_no_figure_and_no_curve(tmp_path):
    figures = run_deck(tmp_path, change=lambda text: text.replace("at=30meg", "at=300meg"))
    assert figures == {}
    assert not (tmp_path / "psrr.txt").exists()


# CURVE READER

def test_least_point_wherever_it_lies():
    assert plots.least(plots.supply_curve(CASES / "psrr/rising_dip.txt")) == (17.5, 1e7)
    assert plots.least(plots.supply_curve(CASES / "psrr/low_start.txt")) == (17.5, 1e6)


@pytest.mark.parametrize("case", ["nan_point", "extra_word", "short_sweep", "other_column", "missing"])
def test_a_bad_curve_fails(case):
    with pytest.raises(plots.PlotError):
        plots.supply_curve(CASES / f"psrr/{case}.txt")
