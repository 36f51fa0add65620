import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")

sys.path.insert(0, str(ROOT / "doc"))
specification = importlib.util.spec_from_file_location("characterise", ROOT / "doc/characterise.py")
characterise = importlib.util.module_from_spec(specification)
specification.loader.exec_module(characterise)
sys.path.remove(str(ROOT / "doc"))


class Records:
    records = ["compression  tt  abc1234  signoff sim ..."]


def band_pass(frequency, low, high, gain):
    s = 1j * np.asarray(frequency)
    return (20 * np.log10(np.abs(gain * (s / low) / (1 + s / low) / (1 + s / high)))).tolist()


def figures(shift=0.0):
    """One corner's synthetic runs with every key the driver reads, moved by shift at the other corners."""
    noise_frequency = np.logspace(6, 8, 41).tolist()
    band_frequency = np.logspace(3, 10, 141).tolist()
    added = np.arange(0, 3.01, 0.25).tolist()
    return {
        "compression": {"code": 8, "emf_mv": [2, 20, 45, 100], "gain_db": [19.6, 19.5, 18.6, 15.3],
                        "small_gain_db": 19.6, "emf_1db_mv": 45.0 - shift, "gain_drop_50mv_db": 1.1,
                        "gain_drop_100mv_db": 4.3},
        "intercept": {"code": 8, "tones_hz": [29e6, 31e6], "levels_mv": [2, 4], "slope_fundamental": 1.0,
                      "slope_im3": 3.0, "iip3_emf_mv": 120.0 - shift, "iip3_dbm": -14.5, "oip3_dbv": -0.3,
                      "fit": "A stated fit."},
        "noise": {"code": 8, "frequency_hz": noise_frequency, "source_nv": 2.575,
                  "en_total_nv": [2.9 + shift] * 41, "en_amplifier_nv": [1.2 + shift] * 41,
                  "nf_db": [1.0 + shift] * 41},
        "band": {"code": 8, "frequency_hz": band_frequency, "gain_db": band_pass(band_frequency, 2e5, 1e8, 10),
                 "peak_db": 20.0, "peak_hz": 4.5e6, "low_hz": 2e5, "high_hz": 1e8},
        "pad": {"code": 8, "added_pf": added, "s11_max_db": [-16.0 + shift + 3 * value for value in added],
                "nf_max_db": [1.1] * len(added), "largest_pf": 2.5 - shift},
        "pins": {"code": 8, "pin_capacitance_ff": dict.fromkeys(characterise.PINS, 100.0 + shift),
                 "out_impedance_ohm": 420.0, "out_resistance_loaded_ohm": 380.0,
                 "method": {"pin_capacitance": "Pins by AC.", "out_impedance": "Out by AC."}},
    }


def corners():
    runs = {corner: figures(shift) for corner, shift in zip(CORNERS, (0.0, 1.0, 0.5, 0.2))}
    merged = {name: {corner: runs[corner][name] for corner in CORNERS} for name in runs["tt"]}
    merged["off_current"] = {corner: (0.03 + index, "uA") for index, corner in enumerate(CORNERS)}
    merged["wake"] = {corner: (7.0 + index, "us") for index, corner in enumerate(CORNERS)}
    merged["supply"] = {"tt": (2.64, "mA")}
    return merged


def test_report_tables_every_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "TEXT", tmp_path / "characterisation.rst")
    characterise.report(Records(), corners(), "abc1234")
    text = (tmp_path / "characterisation.rst").read_text()
    assert "commit abc1234" in text
    assert "     - 44.0 mV peak" in text
    assert "up to 1.50 pF added" in text
    assert "compression  tt  abc1234" in text
    for corner in CORNERS:
        assert f"   * - {corner}" in text


def test_summary_names_the_worst_corner(tmp_path, monkeypatch):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# sheet\n\n<!-- BEGIN GENERATED typical -->\nstale line\n<!-- END GENERATED typical -->\n\nrest\n")
    monkeypatch.setattr(characterise, "DATASHEET", sheet)
    characterise.summary(corners(), "abc1234")
    text = sheet.read_text()
    assert "stale line" not in text and text.endswith("\n\nrest\n")
    line = next(line for line in text.splitlines() if line.startswith("| EMF at 1 dB compression"))
    assert "| 45.0 | 44.0 (slow_hot) | mV peak | at least 50 mV (stretch) | compression |" in line
    line = next(line for line in text.splitlines() if line.startswith("| Upper -3 dB edge"))
    assert "| 109 | 109 (tt) | MHz |  | band |" in line


def test_summary_refuses_a_sheet_without_its_markers(tmp_path, monkeypatch):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# sheet\n")
    monkeypatch.setattr(characterise, "DATASHEET", sheet)
    with pytest.raises(characterise.PlotError, match="exactly one"):
        characterise.summary(corners(), "abc1234")


def test_spot_interpolates_on_log_frequency():
    assert characterise.spot([1e6, 1e7, 1e8], [1, 2, 3], 10 ** 7.5) == pytest.approx(2.5)
    with pytest.raises(characterise.PlotError, match="no point at 3e\\+08"):
        characterise.spot([1e6, 1e7, 1e8], [1, 2, 3], 300e6)
