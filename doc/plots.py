import csv
import json
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
RUNS = Path("build/plots")
DATASHEET = "signoff/datasheet/datasheet.toml"
SIGNOFF = "signoff/gerlna.toml"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
COLOURS = dict(zip(CORNERS, ("tab:blue", "tab:red", "tab:cyan", "tab:green")))
BAND = (10e6, 100e6)
SUPPLY_SPAN = (1e6, 100e6)
SUPPLY_GOAL = 15  # dB, the stretch row supply_rejection
SAMPLES = 20
CORES = 2
LARGEST_PNG = 80_000  # bytes
WIDTH, HEIGHT, DPI = 640, 420, 100


class PlotError(RuntimeError):
    pass


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)


def commit():
    head = git("rev-parse", "--short=7", "HEAD")
    if head.returncode:
        raise PlotError(f"git can't name the commit: {head.stderr.strip()}")
    changed = git("status", "--porcelain", "--", ".", ":!doc/*.png", ":!doc/plots.txt").stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


# RUNS

class Runs:
    """Each run once, or with reuse the finished runs of an earlier call, which must all be there."""

    def __init__(self, revision, folder=RUNS, reuse=False):
        self.revision = revision
        self.folder = folder
        self.reuse = reuse
        self.records = []

    def sim(self, plots, config, bench, corner):
        out = self.folder / bench / corner
        command = ["signoff", "sim", config, bench, "--corner", corner, "-j", str(CORES), "--out", str(out)]
        text = " ".join(command)
        for plot in plots:
            line = f"{plot}  {corner}  {self.revision}  {text}"
            self.records.append(line)
            print(line, flush=True)
        finished = ROOT / out / "finished"
        if self.reuse:
            if not finished.is_file() or finished.read_text() != text:
                raise PlotError(f"no finished run of {text} to reuse")
        else:
            finished.unlink(missing_ok=True)
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            if done.returncode:
                raise PlotError(f"{text} exited with {done.returncode}:\n{done.stdout}{done.stderr}")

        # Only an extraction backs the plots' captions
        netlist = ROOT / out / "netlists/gerlna_core.spice"
        if not netlist.is_file() or "extracted by Magic" not in netlist.read_text().split("\n", 1)[0]:
            raise PlotError(f"{text} did not simulate the extraction of gerlna_core ({netlist})")
        finished.write_text(text)
        return ROOT / out / "spec"

    def arrays(self, plots, bench, corner, config=DATASHEET):
        path = self.sim(plots, config, bench, corner) / bench / corner / f"{bench}.json"
        if not path.is_file():
            raise PlotError(f"the {bench} bench left no {path}")
        return json.loads(path.read_text())

    def rejection(self, plots, corner):
        path = self.sim(plots, SIGNOFF, "cancel", corner) / "values.csv"
        if not path.is_file():
            raise PlotError(f"the cancel run left no {path}")
        with open(path, newline="") as stream:
            rows = [row for row in csv.DictReader(stream) if row["row"] == "cancellation"]
        values = [float(row["value"]) for row in rows
                  if row["where"].startswith(f"{corner} sample ") and row["netlist"] == "configured"]
        if len(values) != SAMPLES or len(rows) != SAMPLES or any(row["unit"] != "dB" for row in rows):
            raise PlotError(f"{path} holds {len(values)} extracted rejection samples at {corner}, not {SAMPLES}")
        return values

    def supply_rejection(self, plots, corner):
        return supply_curve(self.sim(plots, DATASHEET, "psrr", corner) / "psrr" / corner / "psrr.txt")


# SUPPLY-REJECTION CURVE
# The psrr deck writes its curve by wrdata, a header line and then frequency and rejection a line.

def supply_curve(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"the psrr bench left no {path}")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["frequency", "rejection"]:
        raise PlotError(f"{path} does not begin with the columns frequency and rejection")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"{path} holds a line that is no pair of numbers ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or len(rows) < 2 or not np.isfinite(rows).all():
        raise PlotError(f"{path} holds no curve of finite frequency and rejection pairs")
    frequency, rejection = rows.T
    if np.any(np.diff(frequency) <= 0) or not np.allclose((frequency[0], frequency[-1]), SUPPLY_SPAN, rtol=1e-6):
        raise PlotError(f"{path} does not sweep upward from {SUPPLY_SPAN[0]:g} to {SUPPLY_SPAN[1]:g} Hz")
    return frequency, rejection


def least(curve):
    frequency, rejection = curve
    place = int(np.argmin(rejection))
    return rejection[place], frequency[place]


# DRAWING

def figure(height=HEIGHT, rows=1):
    return plt.subplots(rows, 1, figsize=(WIDTH / DPI, height / DPI), dpi=DPI, sharex=True, squeeze=False)


def frequency_axis(axis):
    axis.set_xscale("log")
    axis.set_xlim(1e6, 300e6)
    axis.axvspan(*BAND, color="0.92", zorder=0)
    axis.grid(True, which="both", color="0.85", linewidth=0.5)


def band_limit(axis, level, label):
    axis.hlines(level, *BAND, colors="k", linestyles="--", linewidth=1, label=label)


def save(fig, name, revision, colours=None, runs="doc/plots.txt"):
    """Write the figure; with colours, as a palette image of that many colours, for a plot of many lines."""
    fig.text(0.99, 0.005, f"Extracted layout of gerlna_core, commit {revision}, runs in {runs}",
             ha="right", va="bottom", fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = DOC / name
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    if colours:
        from PIL import Image
        with Image.open(path) as image:
            image.convert("RGB").quantize(colours).save(path, optimize=True)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise PlotError(f"{path} is {size} bytes, more than {LARGEST_PNG}")
    print(f"wrote doc/{name} ({size // 1000} kB)", flush=True)


# PLOTS

def gain_and_noise(sweeps, revision):
    fig, axes = figure(480, 2)
    gain, noise = axes[:, 0]
    for corner, sweep in sweeps.items():
        label = f"{corner}, code {sweep['code']}"
        gain.plot(sweep["frequency_hz"], sweep["gain_db"], color=COLOURS[corner], label=label)
        noise.plot(sweep["noise_frequency_hz"], sweep["nf_db"], color=COLOURS[corner], label=label)
    band_limit(gain, 14, "limit, 10 to 100 MHz")
    band_limit(noise, 3, "limit, 10 to 100 MHz")
    for axis in axes[:, 0]:
        frequency_axis(axis)
    gain.set_ylabel("Gain from EMF (dB)")
    noise.set_ylabel("Noise figure (dB)")
    noise.set_xlabel("Frequency (Hz)")
    noise.set_ylim(0, None)
    noise.legend(fontsize=8, loc="upper right", ncol=2)
    gain.set_title("Gain and noise figure, 400 ohm source, production-trim code held", fontsize=10)
    save(fig, "gain_nf.png", revision)


def reflection(sweeps, revision):
    fig, axes = figure()
    axis = axes[0, 0]
    for corner, sweep in sweeps.items():
        label = f"{corner}, code {sweep['code']}"
        axis.plot(sweep["frequency_hz"], sweep["s11_db"], color=COLOURS[corner], label=label)
    band_limit(axis, -8, "limit, 10 to 100 MHz")
    frequency_axis(axis)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("S11 against 400 ohm (dB)")
    axis.set_ylim(None, -6)
    axis.legend(fontsize=8)
    axis.set_title("Input reflection through the 1 nF coupling capacitor", fontsize=10)
    save(fig, "s11.png", revision)


def trim_codes(codes, revision):
    fig, axes = figure()
    axis = axes[0, 0]
    response = 1e3 * np.asarray(codes["in_phase"])
    axis.axhline(0, color="0.5", linewidth=0.8)
    axis.plot(codes["codes"], response, "o-", color=COLOURS["tt"], markersize=4, label="in-phase response")
    found = codes["code"]
    axis.plot(found, response[found], "o", markersize=11, markerfacecolor="none", markeredgecolor="k",
              label=f"code found, {found}")
    axis.plot(codes["null_code"], 0, "x", color="k", markersize=9, markeredgewidth=2,
              label=f"null, code {codes['null_code']:.2f}")
    axis.set_xticks(codes["codes"])
    axis.set_xlabel("Trim code")
    axis.set_ylabel("In-phase out / generator (mV/V)")
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.legend(fontsize=8)
    axis.set_title("Injected-current response by AC at 30 MHz, along code 0 less code 15, tt", fontsize=10)
    save(fig, "trim_codes.png", revision)


def rejection(values, revision):
    fig, axes = figure()
    axis = axes[0, 0]
    spread = np.linspace(-0.2, 0.2, SAMPLES)
    for place, (corner, samples) in enumerate(values.items()):
        axis.plot(place + spread, samples, "o", color=COLOURS[corner], markersize=4)
        axis.text(place, max(samples) + 0.6, f"least {min(samples):.1f}", ha="center", fontsize=8)
    axis.axhline(20, color="k", linestyle="--", linewidth=1, label="limit, at least 20 dB")
    axis.set_xticks(range(len(values)), list(values))
    axis.set_xlim(-0.6, len(values) - 0.4)
    axis.set_ylim(15, max(max(samples) for samples in values.values()) + 3)
    axis.set_ylabel("Rejection at 30 MHz (dB)")
    axis.grid(True, axis="y", color="0.85", linewidth=0.5)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title(f"Rejection of the injected current at the code found there, {SAMPLES} samples a corner",
                   fontsize=10)
    save(fig, "rejection.png", revision)


def power_up(run, revision):
    fig, axes = figure()
    axis = axes[0, 0]
    time = 1e6 * np.asarray(run["time_s"])
    axis.plot(time, run["supply"], color="0.6", linestyle=":", label="vdd")
    for name, wave in run["waves"].items():
        settled = 1e6 * run["settle_s"][name]
        line, = axis.plot(time, wave, linewidth=1.2, label=f"{name}, {settled:.1f} us")
        axis.plot(settled, np.interp(settled, time, wave), "o", color=line.get_color(), markersize=4)
    axis.axvline(20, color="k", linestyle="--", linewidth=1, label="limit, 20 us")
    axis.set_xlim(0, 30)
    axis.set_ylim(-0.05, 1.65)
    axis.set_xlabel("Time from the start of the supply ramp (us)")
    axis.set_ylabel("Voltage (V)")
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.legend(fontsize=7, ncol=4, loc="upper right")
    axis.set_title("Power-up at tt, code 8, dots where each node enters 1% of its final value", fontsize=10)
    save(fig, "powerup.png", revision)


def wake(run, revision):
    fig, axes = figure(height=600, rows=2)
    colours = plt.get_cmap("tab20").colors
    for axis, state in zip(axes[:, 0], run["states"].values()):
        time = 1e6 * np.asarray(state["time_s"])
        axis.plot(time, state["pulse"], color="0.6", linestyle=":", label="wake pulse")
        for colour, (name, wave) in zip(colours, state["waves"].items()):
            settled = 1e6 * state["settle_s"][name]
            axis.plot(time, wave, color=colour, linewidth=1.0, label=f"{name}, {settled:.1f} us")
            axis.plot(settled, np.interp(settled, time, wave), "o", color=colour, markersize=3)
        axis.axvline(20, color="k", linestyle="--", linewidth=1, label="limit, 20 us")
        axis.set_xlim(-0.5, 21)
        axis.set_ylim(-0.05, run["vdd"] + 0.45)
        axis.set_ylabel("Voltage (V)")
        axis.grid(True, color="0.85", linewidth=0.5)
        axis.legend(fontsize=6, ncol=5, loc="upper right")
        side = "above" if state["offset_v"] > 0 else "below"
        offset = abs(state["offset_v"])
        axis.set_title(f"Wake at tt, code {state['code']}, every net from {state['rail']}, X {offset} V {side} its "
                       "operating point", fontsize=9)
    axes[-1, 0].set_xlabel("Time from en rising (us)")
    save(fig, "wake.png", revision, colours=64)


def supply_rejection(curves, revision):
    fig, axes = figure()
    axis = axes[0, 0]
    for corner, curve in curves.items():
        level, frequency = least(curve)
        axis.plot(*curve, color=COLOURS[corner],
                  label=f"{corner}, least {level:.1f} dB at {frequency / 1e6:.3g} MHz")
    axis.axhline(SUPPLY_GOAL, color="k", linestyle="--", linewidth=1, label=f"stretch goal, {SUPPLY_GOAL} dB")
    frequency_axis(axis)
    axis.set_xlim(*SUPPLY_SPAN)
    axis.set_ylim(SUPPLY_GOAL - 5, max(curve[1].max() for curve in curves.values()) + 3)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain from EMF over gain from vdd (dB)")
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title("Supply rejection at out, code 8, iref hung from vdd", fontsize=10)
    save(fig, "psrr.png", revision)


def main():
    revision = commit()
    runs = Runs(revision)

    sweeps = {corner: runs.arrays(("doc/gain_nf.png", "doc/s11.png"), "sweep", corner) for corner in CORNERS}
    gain_and_noise(sweeps, revision)
    reflection(sweeps, revision)

    trim_codes(runs.arrays(("doc/trim_codes.png",), "codes", "tt"), revision)
    rejection({corner: runs.rejection(("doc/rejection.png",), corner) for corner in CORNERS}, revision)
    power_up(runs.arrays(("doc/powerup.png",), "powerup", "tt"), revision)
    wake(runs.arrays(("doc/wake.png",), "wake", "tt"), revision)
    supply_rejection({corner: runs.supply_rejection(("doc/psrr.png",), corner) for corner in CORNERS}, revision)

    heading = ("Runs behind the datasheet plots, written by doc/plots.py (make plots). Every run simulates the "
               "Magic extraction of gerlna_core.\n\nplot  corner  commit  command\n")
    (DOC / "plots.txt").write_text(heading + "\n".join(runs.records) + "\n")
    print("wrote doc/plots.txt")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plots: {error}")
