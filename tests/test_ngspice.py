import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gerlna import ngspice
from gerlna.measure import noise_figure_db
from gerlna.ngspice import (MeasureFailed, Schedule, Session, SimulationError, corner_header, kit_header,
                            with_nodesets)

CASES = Path(__file__).parent / "cases"
TAU = 1e-6


def deck(case, header=""):
    return f"* {case}\n{header}{(CASES / f'{case}.sp').read_text()}.end\n"


@pytest.fixture(autouse=True)
def standalone(monkeypatch):
    """Tests run as outside sign-off unless they set its variables themselves."""
    for name in ("SPICE_USERINIT_DIR", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)


def rppd_resistance(length, width=1e-6):
    """Body plus both heads of the kit's rppd at res_typ, 27 C."""
    return 260.0 * length / (width + 0.006e-6) + 2 * 35e-6 / width


# KIT PARTS

def test_divider_and_transistor_operating_point(tmp_path):
    with Session(deck("rppd_divider", kit_header()), tmp_path) as session:
        point = session.op()
        session.alter("vgate", 0.8)
        harder = session.op()

    upper, lower = rppd_resistance(30e-6), rppd_resistance(10e-6)
    assert point["mid"] == pytest.approx(1.2 * lower / (upper + lower), rel=0.01)
    assert point["vdd"] == pytest.approx(1.2)
    assert 0.05 < point["drain"] < 1.15
    assert harder["drain"] < point["drain"] - 0.05


def test_mismatch_sample_survives_alter_and_reset(tmp_path):
    with Session(deck("rppd_divider", kit_header(seed=3)), tmp_path) as session:
        first = session.op()
        session.alter("vgate", dc=0.75)
        moved = session.op()
        session.alter("vgate", dc=0.6)
        again = session.op()
        session.reset()
        after_reset = session.op()
        session.alterparam("vdd", 1.1)
        session.reset()
        lower = session.op()
        session.alterparam("vdd", 1.2)
        session.reset()
        restored = session.op()

    assert abs(moved["drain"] - first["drain"]) > 0.01
    assert lower["vdd"] == pytest.approx(1.1)
    for name in ("mid", "drain", "vdd#branch"):
        assert again[name] == pytest.approx(first[name], abs=1e-9)
        assert after_reset[name] == pytest.approx(first[name], abs=1e-9)
        assert restored[name] == pytest.approx(first[name], abs=1e-9)


def test_each_session_holds_its_own_sample(tmp_path):
    sessions = [Session(deck("rppd_divider", kit_header(seed=seed)), tmp_path / f"{index}")
                for index, seed in enumerate((3, 3, 4))]
    try:
        points = [session.op() for session in sessions]
    finally:
        for session in sessions:
            session.close()
    with Session(deck("rppd_divider", kit_header()), tmp_path / "nominal") as session:
        nominal = session.op()

    assert points[0]["mid"] == points[1]["mid"]
    assert points[0]["drain"] == points[1]["drain"]
    assert abs(points[2]["mid"] - points[0]["mid"]) > 1e-5
    assert abs(points[0]["mid"] - nominal["mid"]) > 1e-5


# NODESETS

def test_nodesets_choose_the_state_of_a_latch(tmp_path):
    text = deck("latch", kit_header())
    states = {}
    for high in ("q", "qb"):
        low = "qb" if high == "q" else "q"
        with Session(with_nodesets(text, {high: 1.2, low: 0.0}), tmp_path / high) as session:
            states[high] = session.node_voltages()
    assert states["q"]["q"] > 1.15 and states["q"]["qb"] < 0.05
    assert states["qb"]["qb"] > 1.15 and states["qb"]["q"] < 0.05
    assert set(states["q"]) == {"vdd", "q", "qb"}


def test_nodesets_from_the_solution_keep_it(tmp_path):
    text = deck("rppd_divider", kit_header(seed=3))
    with Session(text, tmp_path / "cold") as session:
        cold = session.op()
        voltages = session.node_voltages()
    assert {"vdd", "gate", "mid", "drain"} <= set(voltages)
    assert not [name for name in voltages if "#" in name or name.startswith("@")]
    with Session(with_nodesets(text, voltages), tmp_path / "warm") as session:
        warm = session.op()
    for name, value in cold.items():
        assert warm[name] == pytest.approx(value, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("voltages", [{}, {"q": math.nan}, {"v(q)": 1.0}, {"vdd#branch": 1e-3}, {"q": "high"}])
def test_garbled_nodesets_are_refused(voltages):
    with pytest.raises(ValueError):
        with_nodesets(deck("latch"), voltages)


def test_nodesets_need_the_closing_end():
    with pytest.raises(ValueError, match=".end"):
        with_nodesets("* title\nr1 a 0 1k\n", {"a": 1.0})
    assert with_nodesets("* title\nr1 a 0 1k\n.end\n", {"a": 0.5}).endswith(".nodeset v(a)=0.5\n.end\n")


# FAILURES

def test_undefined_subcircuit_raises(tmp_path):
    with pytest.raises(SimulationError, match="no_such_block"):
        Session(deck("undefined_subcircuit", kit_header()), tmp_path)


def test_missing_vector_and_failed_measure_raise(tmp_path):
    with Session(deck("rc_sine"), tmp_path) as session:
        session.tran(10e-9, 10e-6)
        with pytest.raises(SimulationError):
            session.vector("nothere")
        with pytest.raises(MeasureFailed):
            session.measure("tran never when v(out)=5")
        assert session.measure("tran never when v(out)=5", allow_failure=True) is None
        peak = session.measure("tran peak max v(out) from=6u to=10u")
        assert peak == pytest.approx(1 / math.hypot(1, 2 * math.pi * 700e3 * TAU), rel=0.02)


def test_external_source_without_a_function_raises(tmp_path):
    with Session(deck("rc_external"), tmp_path) as session:
        with pytest.raises(SimulationError, match="vdrive"):
            session.tran(10e-9, 1e-6)


def test_failing_external_function_raises(tmp_path):
    def broken(time):
        if time > 0.5e-6:
            raise RuntimeError("tester lost")
        return 0.0

    with Session(deck("rc_external"), tmp_path) as session:
        session.external("vdrive", broken)
        with pytest.raises(SimulationError, match="tester lost"):
            session.tran(10e-9, 1e-6)


# EXTERNAL SOURCES

def ramp_response(session):
    time, drive, out = (session.vector(name) for name in ("time", "in", "out"))
    return time, drive, out


def test_schedule_ramps_between_levels():
    schedule = Schedule(1.2, edge=10e-9).set(2e-6, 0.0).set(5e-6, 1.2, edge=40e-9)
    assert schedule(0.0) == 1.2 and schedule(2e-6) == 1.2
    assert schedule(2.005e-6) == pytest.approx(0.6)
    assert schedule(3e-6) == 0.0
    assert schedule(5.01e-6) == pytest.approx(0.3)
    assert schedule(9e-6) == 1.2
    assert schedule.breakpoints() == [2e-6, 2.01e-6, 5e-6, 5.04e-6]
    with pytest.raises(ValueError):
        schedule.set(5.02e-6, 0.0)
    with pytest.raises(ValueError):
        schedule.set(6e-6, 0.0, edge=0.0)


def test_external_schedule_drives_the_rc(tmp_path):
    schedule = Schedule(0.0, edge=20e-9).set(1e-6, 1.0)
    with Session(deck("rc_external"), tmp_path) as session:
        assert session.external("Vdrive", schedule) == "child"
        session.tran(5e-9, 8e-6, max_step=20e-9)
        time, drive, out = ramp_response(session)

    assert 1e-6 in time and 1.02e-6 in time
    assert np.interp(1.01e-6, time, drive) == pytest.approx(0.5, abs=1e-9)
    assert np.all(out[time <= 1e-6] == 0)

    late = time > 1.5e-6
    slope = np.polyfit(time[late], np.log(1 - out[late]), 1)[0]
    assert -1 / slope == pytest.approx(TAU, rel=2e-3)
    half = time[np.argmax(out > 0.5)]
    assert half - 1.01e-6 == pytest.approx(TAU * math.log(2), rel=0.01)


def test_python_callback_matches_a_shipped_schedule(tmp_path):
    schedule = Schedule(0.0, edge=20e-9).set(1e-6, 1.0)
    with Session(deck("rc_external"), tmp_path / "child") as session:
        session.external("vdrive", schedule)
        session.tran(5e-9, 3e-6, max_step=20e-9)
        shipped = session.vector("out")
    with Session(deck("rc_external"), tmp_path / "remote") as session:
        assert session.external("vdrive", lambda time: schedule(time), schedule.breakpoints()) == "remote"
        session.tran(5e-9, 3e-6, max_step=20e-9)
        called = session.vector("out")
    assert called.shape == shipped.shape
    assert np.max(np.abs(called - shipped)) < 1e-12


def test_schedule_changed_between_segments(tmp_path):
    with Session(deck("rc_external"), tmp_path) as session:
        session.external("vdrive", Schedule(0.0, edge=20e-9).set(1e-6, 1.0))
        assert session.tran(5e-9, 10e-6, max_step=20e-9, until=2e-6) == 2e-6
        assert session.paused

        # The tester decides the next edge only now
        session.external("vdrive", Schedule(0.0, edge=20e-9).set(1e-6, 1.0).set(5e-6, 0.0))
        assert session.run_until(4e-6) == 4e-6
        assert session.resume() == pytest.approx(10e-6)
        assert not session.paused
        time, drive, out = ramp_response(session)

    assert 5e-6 in time and 5.02e-6 in time
    assert drive[time == 4e-6][0] == 1.0 and drive[time == 5.02e-6][0] == 0.0
    at_edge = np.interp(5.01e-6, time, out)
    expected = at_edge * np.exp(-(time - 5.01e-6) / TAU)
    late = time > 5.5e-6
    assert np.max(np.abs(out[late] - expected[late])) < 2e-3


def test_paused_transient_matches_an_uninterrupted_one(tmp_path):
    with Session(deck("rc_sine"), tmp_path) as session:
        session.tran(2e-9, 5e-6, max_step=5e-9)
        whole_time, whole = session.vector("time"), session.vector("out")

        assert session.tran(2e-9, 5e-6, max_step=5e-9, until=1.3e-6) == 1.3e-6
        assert session.time() == 1.3e-6
        partial = session.vector("out")
        assert session.run_until(2.7e-6) == 2.7e-6
        session.resume()
        time, out = session.vector("time"), session.vector("out")

    assert partial.size < out.size
    assert np.max(np.abs(np.interp(whole_time, time, out) - whole)) < 1e-4
    assert np.max(np.abs(out)) > 0.2


def test_alter_between_segments_of_one_transient(tmp_path):
    with Session(deck("rppd_divider", kit_header()), tmp_path) as session:
        low = session.op()["drain"]
        session.alter("vgate", 0.8)
        high = session.op()["drain"]
        session.alter("vgate", 0.6)

        session.tran(1e-9, 2e-6, until=1e-6)
        session.alter("vgate", 0.8)
        session.resume()
        time, drain = session.vector("time"), session.vector("drain")

    assert drain[time <= 1e-6] == pytest.approx(low, abs=1e-6)
    assert drain[time > 1.5e-6] == pytest.approx(high, abs=1e-5)


def test_run_until_and_resume_need_a_paused_transient(tmp_path):
    with Session(deck("rc_sine"), tmp_path) as session:
        with pytest.raises(SimulationError):
            session.resume()
        session.tran(2e-9, 2e-6, until=1e-6)
        with pytest.raises(ValueError):
            session.run_until(0.5e-6)
        session.op()
        with pytest.raises(SimulationError):
            session.run_until(1.5e-6)


# SMALL SIGNAL

def test_ac_vectors_are_complex(tmp_path):
    corner = 1 / (2 * math.pi * TAU)
    with Session(deck("rc_sine"), tmp_path) as session:
        session.ac(corner, corner, points=1)
        out = session.vector("v(out)")
    assert np.iscomplexobj(out)
    assert abs(out[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert np.angle(out[0], deg=True) == pytest.approx(-45, abs=1e-4)


def test_noise_figure_from_a_noise_analysis(tmp_path):
    with Session(deck("resistor_noise"), tmp_path) as session:
        room = session.vector(session.noise("v(out)", "vsource", 1e6, 1e8, points=2) + ".inoise_spectrum")
        session.command("option temp=85")
        hot = session.vector(session.noise("v(out)", "vsource", 1e6, 1e8, points=2) + ".inoise_spectrum")

    # The second 400 ohm adds T/T0 of the source's noise at 290 K
    assert noise_figure_db(room, 400, 27) == pytest.approx(10 * math.log10(1 + 300.15 / 290), abs=1e-4)
    assert noise_figure_db(hot, 400, 85) == pytest.approx(10 * math.log10(1 + 358.15 / 290), abs=1e-4)


# START-UP FILE AND HEADER

def test_spice_userinit_dir_is_honoured(tmp_path, monkeypatch):
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    folder = tmp_path / "init"
    folder.mkdir()
    lines = ["set num_threads=1", "echo start-up file read", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    with Session(deck("rppd_divider", kit_header()), tmp_path / "run") as session:
        assert "start-up file read" in session.log
        assert session.op()["drain"] < 1.15

    # Without the OSDI lines in that file the transistor has no model
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(SimulationError):
        Session(deck("rppd_divider", kit_header()), tmp_path / "bare")

    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "nowhere"))
    with pytest.raises(SimulationError, match="spiceinit"):
        Session(deck("rc_sine"), tmp_path / "lost")


def sections(path):
    return {match.lower() for match in re.findall(r"(?im)^\.lib\s+(\S+)", Path(path).read_text())}


@pytest.mark.parametrize("process, res, cap, hbt, seed", [
    ("tt", "typ", "typ", "typ", None), ("ss", "bcs", "wcs", "wcs", 7), ("ss", "wcs", "wcs", "wcs", None),
    ("ff", "wcs", "bcs", "bcs", 2)])
def test_kit_header_names_sections_that_exist(process, res, cap, hbt, seed):
    text = kit_header(process, 1.14, -20, res, cap, seed, hbt)
    libraries = re.findall(r"(?m)^\.lib (\S+) (\S+)$", text)
    assert len(libraries) == 6
    for path, section in libraries:
        assert section in sections(path), f"{section} is not in {path}"
        if seed is not None and "DIO" not in path:
            assert section.endswith("_mismatch")
    assert f"mos_{process}" in text and f"res_{res}" in text and f"cap_{cap}" in text
    assert re.search(r"(?m)^\.include \S+/sg13g2_bondpad\.lib$", text)
    assert f".option seed={seed or 1}\n" in text
    assert ".temp -20\n" in text and ".param vdd=1.14\n" in text


def test_kit_header_refuses_what_it_does_not_know(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        kit_header("slow")
    with pytest.raises(ValueError):
        kit_header(res="high")
    with pytest.raises(ValueError):
        kit_header(seed=0)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError):
        kit_header()


def test_corner_header_prefers_the_sign_off_header(monkeypatch, tmp_path):
    assert corner_header(process="ff").startswith(".lib ")
    header = tmp_path / "header.spice"
    header.write_text(kit_header())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert corner_header(process="ff") == f'.include "{header}"\n'
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    with pytest.raises(SimulationError):
        corner_header()


# SHARED LIBRARY

def test_library_named_by_the_environment(monkeypatch, tmp_path):
    link = tmp_path / "libngspice-elsewhere.so"
    link.symlink_to(Path(ngspice.library()).resolve())
    monkeypatch.setenv("NGSPICE_LIBRARY", str(link))
    with Session(deck("rc_sine"), tmp_path / "run") as session:
        assert session.library == str(link)
        session.ac(1 / (2 * math.pi * TAU), 1 / (2 * math.pi * TAU), points=1)
        assert abs(session.vector("v(out)")[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_library_defaults_to_the_installed_one(monkeypatch, tmp_path):
    link = tmp_path / "libngspice.so"
    link.symlink_to(Path(ngspice.library()).resolve())
    monkeypatch.delenv("NGSPICE_LIBRARY", raising=False)
    monkeypatch.setattr(ngspice, "LIBRARY", str(link))
    assert ngspice.library() == str(link)

    monkeypatch.setattr(ngspice, "LIBRARY", str(tmp_path / "absent.so"))
    monkeypatch.setattr(ngspice.ctypes.util, "find_library", lambda name: None)
    with pytest.raises(SimulationError, match="neither at"):
        ngspice.library()


def test_missing_or_garbled_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("NGSPICE_LIBRARY", str(tmp_path / "absent.so"))
    with pytest.raises(SimulationError, match="NGSPICE_LIBRARY names .*absent.so"):
        Session(deck("rc_sine"), tmp_path / "absent")

    text = tmp_path / "libngspice.so"
    text.write_text("not a shared object\n")
    monkeypatch.setenv("NGSPICE_LIBRARY", str(text))
    with pytest.raises(SimulationError, match="can't be loaded"):
        Session(deck("rc_sine"), tmp_path / "garbled")


def test_ci_checks_the_same_library(tmp_path):
    environment = dict(os.environ, NGSPICE_LIBRARY=str(tmp_path / "absent.so"))
    run = subprocess.run(["bash", str(Path(__file__).parent.parent / ".ci/run")], env=environment,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert f"libngspice is not at {tmp_path / 'absent.so'}" in run.stderr
