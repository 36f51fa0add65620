import importlib.util
import shutil
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "tables"
SCRIPT = Path(__file__).parent.parent / "doc" / "tables.py"

specification = importlib.util.spec_from_file_location("tables", SCRIPT)
tables = importlib.util.module_from_spec(specification)
specification.loader.exec_module(tables)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def generate(folder, *extra):
    return tables.main(["--run", str(folder), "--config", str(folder / "config.toml"),
                        "--readme", str(folder / "readme.md"), "--datasheet", str(folder / "datasheet.md"), *extra])


def table_line(text, part):
    return next(line for line in text.splitlines() if line.startswith("| ") and part in line)


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_known_tables(run):
    assert generate(run) == 0
    readme = (run / "readme.md").read_text()
    datasheet = (run / "datasheet.md").read_text()

    assert table_line(readme, "Voltage gain") == (
        "| gain | Voltage gain from source EMF, 10 to 100 MHz, production-trim code | at least 14 dB | 14.81 dB "
        "| slow_hot | 14.81 to 18.412 dB | extracted layout of gerlna_core | met |")
    assert table_line(readme, "Noise figure at 1 MHz").endswith("| 11.25 dB | slow_hot | 7.1 to 11.25 dB "
                                                                "| extracted layout of gerlna_core | missed |")
    assert "(stretch)" in table_line(readme, "Noise figure at 1 MHz")
    assert table_line(readme, "Model noise figure").startswith("|  | Model noise figure")
    assert table_line(readme, "Model noise figure").endswith("| not measured |  |  |  | not measured |")
    assert "commit 8a56dcf" in readme and "## Ports" in readme

    # Min, typical (tt, or the median of the tt samples) and max
    assert table_line(datasheet, "Voltage gain").split(" | ")[2:7] == \
        ["tt, slow_hot, slow_cold, fast_cold", "14.81", "17.81", "18.41", "dB"]
    assert table_line(datasheet, "Injected-current").split(" | ")[3:6] == ["27.12", "30.5", "31"]
    assert table_line(datasheet, "Injected-current").split(" | ")[2] == "tt, slow_cold, 3 samples each"
    assert table_line(datasheet, "Phase margin").split(" | ")[3:6] == ["73.9", "79.3", "79.3"]
    assert " | schematic | met on the schematic |" in table_line(datasheet, "Phase margin")
    assert "old table" not in datasheet and "## Trim" in datasheet


def test_second_run_replaces_the_first(run):
    assert generate(run) == 0
    first = (run / "datasheet.md").read_text()
    assert generate(run, "--commit", "0d9fb61") == 0
    second = (run / "datasheet.md").read_text()
    assert second == first.replace("8a56dcf", "0d9fb61")


@pytest.mark.parametrize("missing", ["spec/table.md", "spec/values.csv", "commit"])
def test_missing_file_fails(run, missing, capsys):
    (run / missing).unlink()
    before = (run / "datasheet.md").read_text()
    assert generate(run) == 1
    assert "does not exist" in capsys.readouterr().err
    assert (run / "datasheet.md").read_text() == before


@pytest.mark.parametrize("old, new, reason", [
    ("| 14.81 | dB | slow_hot |", "| 14.81 | dB slow_hot |", "cells, not 8"),
    ("| 4.66 | mA | tt |", "| 4.6x | mA | tt |", "not a number"),
    ("| at most 7.5 |", "| below 7.5 |", "garbled limit"),
    ("| met on the schematic |", "| passed |", "unknown status"),
    ("| Row | Limit |", "| Rows | Limit |", "header"),
])
def test_garbled_table_fails(run, old, new, reason, capsys):
    replace_line(run / "spec" / "table.md", old, new)
    assert generate(run) == 1
    assert reason in capsys.readouterr().err


@pytest.mark.parametrize("old, new, reason", [
    ("gain,tt,17.8123,dB,configured", "gain,tt,17.8123,dB", "fields, not 5"),
    ("gain,slow_hot,14.8102,dB", "gain,slow_hot,nan,dB", "'nan'"),
    ("supply_current,tt,4.66,mA,configured", "supply_current,tt,4.66,mA,drawn", "unknown netlist"),
    ("gain,slow_hot,14.8102,dB", "gain,slow_hot,14.9102,dB", "disagree"),
    ("nf_1mhz,tt,7.1,dB,configured\n", "", "disagree"),
])
def test_garbled_values_fail(run, old, new, reason, capsys):
    replace_line(run / "spec" / "values.csv", old, new)
    assert generate(run) == 1
    assert reason in capsys.readouterr().err


def test_garbled_commit_fails(run, capsys):
    (run / "commit").write_text("latest\n")
    assert generate(run) == 1
    assert "not an abbreviated hash" in capsys.readouterr().err


def test_missing_marker_fails(run, capsys):
    replace_line(run / "datasheet.md", "<!-- END GENERATED electrical -->\n", "")
    assert generate(run) == 1
    assert "END GENERATED electrical" in capsys.readouterr().err


def test_configured_netlist_needs_a_layout(run, capsys):
    replace_line(run / "config.toml", 'layout = "build/gds/{cell}.gds"\n', "")
    assert generate(run) == 1
    assert "no layout" in capsys.readouterr().err


def write_values(folder, *lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_layout_figure_has_no_corner(tmp_path):
    values = tables.read_values(write_values(tmp_path, "core_area,the bounding box of gerlna_core,97721.9,um2,configured"))
    assert tables._places(values) == "the bounding box of gerlna_core"
    assert tables._typical(values) == pytest.approx(97721.9)


@pytest.mark.parametrize("where", ["the bounding box of", "bounding box of gerlna_core", "the bounding box of a b"])
def test_garbled_layout_place_fails(tmp_path, where):
    with pytest.raises(tables.TableError, match="garbled place"):
        tables.read_values(write_values(tmp_path, f"core_area,{where},97721.9,um2,configured"))
