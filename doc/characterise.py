import csv
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# The script's own folder leads sys.path, so the plots' runs and drawing are shared
import plots
from gerlna.response import band_edges
from plots import BAND, COLOURS, CORNERS, DOC, PlotError, figure, frequency_axis, save

RUNS = Path("build/characterise")
CONFIG = "signoff/characterise/characterise.toml"
SIGNOFF = "signoff/gerlna.toml"
TEXT = DOC / "characterisation.rst"
DATASHEET = DOC / "datasheet.md"
RECORD = "doc/characterisation.rst"
S11_LIMIT = -8  # dB, the s11 row
COMPRESSION_GOAL = 50  # mV peak, the stretch row compression
SPOT = (1e6, 10e6, 30e6, 100e6)
PINS = ("trim3", "trim2", "trim1", "trim0", "en", "test_en")
PARALLEL = 4  # signoff sim runs at once, one ngspice thread each
BENCHES = {"compression": "compression", "intercept": "IIP3", "noise": "noise density and NF",
           "band": "-3 dB band", "pad": "pad capacitance", "pins": "pin capacitance, out"}
ROWS = {"off_current": ("offcurrent", "off current"), "wake": ("wake", "wake")}


# RUNS

class Runs(plots.Runs):
    """The plots' runs, started a few at a time up front, each once."""

    def __init__(self, revision, folder, reuse=False):
        super().__init__(revision, folder, reuse)
        self.done = {}

    def sim(self, uses, config, bench, corner):
        key = (config, bench, corner)
        if key not in self.done:
            self.done[key] = super().sim(uses, config, bench, corner)
        return self.done[key]

    def start(self, jobs, workers=PARALLEL):
        with ThreadPoolExecutor(workers) as pool:
            for future in [pool.submit(self.sim, *job) for job in jobs]:
                future.result()
        order = [job[0][0] for job in jobs]
        self.records.sort(key=lambda line: (order.index(line.split("  ")[0]), CORNERS.index(line.split("  ")[1])))

    def bench(self, name, corner, uses):
        return self.arrays(uses, name, corner, config=CONFIG)

    def row(self, uses, bench, row, corner):
        path = self.sim(uses, SIGNOFF, bench, corner) / "values.csv"
        if not path.is_file():
            raise PlotError(f"the {bench} run at {corner} left no {path}")
        with open(path, newline="") as stream:
            rows = [line for line in csv.DictReader(stream) if line["row"] == row]
        if len(rows) != 1 or rows[0]["where"] != corner or rows[0]["netlist"] != "configured":
            raise PlotError(f"{path} holds {len(rows)} values of {row}, not one at {corner} on the extraction")
        return float(rows[0]["value"]), rows[0]["unit"]


def spot(frequency, values, at):
    """The curve at one frequency, interpolated on log frequency between its points."""
    frequency = np.asarray(frequency)
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise PlotError(f"no point at {at:g} Hz in a curve from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log(at), np.log(frequency), values))


def at_added(run, key, added):
    place = int(np.argmin(np.abs(np.asarray(run["added_pf"]) - added)))
    if abs(run["added_pf"][place] - added) > 1e-6:
        raise PlotError(f"the pad sweep holds no point at {added} pF")
    return run[key][place]


def in_band(frequency, values):
    frequency = np.asarray(frequency)
    inside = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
    if not inside.any():
        raise PlotError("a curve holds no point from 10 to 100 MHz")
    return np.asarray(values)[inside]


def centred(run):
    """Gain at 30 MHz and the edges 3 dB under it."""
    return band_edges(run["frequency_hz"], run["gain_db"], reference=30e6)


def number(value, digits=3):
    if value is None:
        return "outside the span"
    return f"{value:.{digits}g}"


def hertz(value):
    if value is None:
        return "outside the span"
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Hz"


# TABLES

def wrap(line, width=110):
    """Prose wrapped to the project's width; tables, directives and literal lines as they are."""
    if line.startswith((" ", ".")) or len(line) <= width:
        return line
    return textwrap.fill(line, width, break_on_hyphens=False)


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines.extend("| " + " | ".join(str(cell) for cell in row) + " |" for row in rows)
    return "\n".join(lines) + "\n"


def worst(values, lowest=True):
    corner = (min if lowest else max)(values, key=values.get)
    return values[corner], corner


# PLOTS

def noise_plot(noise, revision):
    fig, axes = figure(480, 2)
    density, factor = axes[:, 0]
    for corner, run in noise.items():
        colour = COLOURS[corner]
        density.plot(run["frequency_hz"], run["en_total_nv"], color=colour, label=f"{corner}, with the source")
        density.plot(run["frequency_hz"], run["en_amplifier_nv"], color=colour, linestyle="--",
                     label=f"{corner}, amplifier only")
        factor.plot(run["frequency_hz"], run["nf_db"], color=colour, label=f"{corner}, code {run['code']}")
    for axis in axes[:, 0]:
        frequency_axis(axis)
        axis.set_xlim(1e6, 100e6)
    density.set_ylabel("Noise at the EMF (nV/rtHz)")
    density.set_ylim(0, None)
    density.legend(fontsize=7, ncol=2)
    factor.set_ylabel("Noise figure (dB)")
    factor.set_xlabel("Frequency (Hz)")
    factor.set_ylim(0, None)
    factor.legend(fontsize=8)
    density.set_title("Input-referred noise and noise figure, 400 ohm source, production-trim code held", fontsize=10)
    save(fig, "noise.png", revision, colours=32, runs=RECORD)


def compression_plot(compression, revision):
    fig, axes = figure()
    axis = axes[0, 0]
    for corner, run in compression.items():
        axis.plot(run["emf_mv"], run["gain_db"], "o-", color=COLOURS[corner], markersize=3,
                  label=f"{corner}, 1 dB at {run['emf_1db_mv']:.1f} mV")
        axis.axhline(run["small_gain_db"] - 1, color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axis.axvline(COMPRESSION_GOAL, color="k", linestyle="--", linewidth=1, label="stretch goal, 50 mV")
    axis.axvline(20, color="0.5", linestyle="-.", linewidth=1, label="large_signal row, 20 mV")
    axis.set_xscale("log")
    axis.set_xlabel("EMF, peak (mV)")
    axis.set_ylabel("Gain from the EMF at 30 MHz (dB)")
    axis.grid(True, which="both", color="0.85", linewidth=0.5)
    axis.legend(fontsize=8, loc="lower left")
    axis.set_title("Gain against the level of a 30 MHz tone, dotted 1 dB under each small-signal gain", fontsize=10)
    save(fig, "compression.png", revision, colours=32, runs=RECORD)


# REPORT

def report(runs, figures, revision):
    noise, band, pad, pins = figures["noise"], figures["band"], figures["pad"], figures["pins"]
    compression, intercept = figures["compression"], figures["intercept"]
    off, wake = figures["off_current"], figures["wake"]
    text = [
        "Integration figures",
        "===================",
        "",
        f"Generated by ``make characterise`` (``doc/characterise.py``) at commit {revision}. Every figure is from",
        "the Magic extraction of ``gerlna_core`` in the application circuit, 400 ohm and 1 nF at in and 2 pF in",
        "parallel with 5 kohm at out, at the code that the trim procedure finds at 27 C and 1.2 V (by AC),",
        "held at the corner's own supply and temperature. The runs are listed at the end.",
        "",
    ]

    text += ["Compression", "-----------", "",
             "A 30 MHz tone of rising amplitude, gain from the EMF by transient against its value at 2 mV peak,",
             "each read over 30 periods from 6 us after the tone starts, once out's DC servo has settled.",
             "The stretch row ``compression`` asks for at least 50 mV peak at every corner.", ""]
    text.append(rst_table(
        ["Corner", "Code", "Gain at 2 mV", "Drop at 50 mV", "Drop at 100 mV", "EMF at 1 dB compression"],
        [[corner, run["code"], f"{run['small_gain_db']:.2f} dB", f"{run['gain_drop_50mv_db']:.2f} dB",
          f"{run['gain_drop_100mv_db']:.2f} dB", f"{run['emf_1db_mv']:.1f} mV peak"]
         for corner, run in compression.items()]))
    text += ["", ".. image:: compression.png", ""]

    first = next(iter(intercept.values()))
    text += ["Third-order intercept", "---------------------", "",
             f"Two tones at {first['tones_hz'][0] / 1e6:g} and {first['tones_hz'][1] / 1e6:g} MHz, equal in "
             "amplitude, by transient. The intercept is given as the peak EMF of each tone and as the available "
             "power of each tone from the 400 ohm source. " + first["fit"], ""]
    text.append(rst_table(
        ["Corner", "Tone levels (mV peak)", "Slopes, fundamental / IM3", "IIP3 (EMF, mV peak)", "IIP3 (dBm)",
         "OIP3 (dBV)"],
        [[corner, ", ".join(f"{level:g}" for level in run["levels_mv"]),
          f"{run['slope_fundamental']:.2f} / {run['slope_im3']:.2f}", f"{run['iip3_emf_mv']:.0f}",
          f"{run['iip3_dbm']:.1f}", f"{run['oip3_dbv']:.1f}"] for corner, run in intercept.items()]))

    text += ["", "Noise", "-----", "",
             "Output noise by .noise, referred to the EMF through the gain from the EMF. The total includes the "
             "source's own thermal noise at the corner's temperature, and the amplifier's share is the total "
             "with it removed in quadrature.", ""]
    rows = []
    for corner, run in noise.items():
        frequency = run["frequency_hz"]
        rows.append([corner, f"{run['source_nv']:.2f}"]
                    + [f"{spot(frequency, run['en_total_nv'], at):.2f} / {spot(frequency, run['en_amplifier_nv'], at):.2f}"
                       for at in SPOT]
                    + [f"{max(in_band(frequency, run['nf_db'])):.2f}"])
    text.append(rst_table(["Corner", "Source (nV/rtHz)"]
                          + [f"Total / amplifier at {hertz(at)} (nV/rtHz)" for at in SPOT]
                          + ["Worst NF, 10 to 100 MHz (dB)"], rows))
    text += ["", ".. image:: noise.png", ""]

    text += ["Band", "----", "",
             "The -3 dB edges of the gain from the EMF by AC, under its peak and under its value at 30 MHz. The "
             "output-DC servo lifts the gain by about a decibel near its own corner, below 1 MHz, so the edges "
             "under the peak lie closer in than those under the 30 MHz gain.", ""]
    rows = []
    for corner, run in band.items():
        level, _, low, high = centred(run)
        rows.append([corner, f"{run['peak_db']:.2f} dB at {hertz(run['peak_hz'])}", hertz(run["low_hz"]),
                     hertz(run["high_hz"]), f"{level:.2f} dB", hertz(low), hertz(high)])
    text.append(rst_table(["Corner", "Peak gain", "Lower edge", "Upper edge", "Gain at 30 MHz", "Lower edge",
                           "Upper edge"], rows))

    largest = {corner: run["largest_pf"] for corner, run in pad.items()}
    text += ["", "Pad capacitance", "---------------", "",
             "A capacitance added from in to ground, as a pad and its protection would add, with the worst S11 "
             "and noise figure over 10 to 100 MHz. The last column is the largest added capacitance that keeps "
             "S11 at or under -8 dB at that corner.", ""]
    rows = []
    for corner, run in pad.items():
        cells = [f"{at_added(run, 's11_max_db', added):.2f} / {at_added(run, 'nf_max_db', added):.2f}"
                 for added in (0, 0.5, 1)]
        rows.append([corner, *cells, number(run["largest_pf"])])
    text.append(rst_table(["Corner", "S11 / NF at 0 pF (dB)", "At 0.5 pF", "At 1 pF", "Largest (pF)"], rows))
    text += ["", f"At every corner S11 stays within its limit with up to {min(largest.values()):.2f} pF added.", ""]

    method = next(iter(pins.values()))["method"]
    text += ["Pins", "----", "", method["pin_capacitance"], "",
             "Nearly all of a digital pin's capacitance is the extraction's wiring capacitance, much of it to the "
             "neighbouring pins on the top edge, which count as AC ground here. The trim pins and en are static "
             "while the macro amplifies, so this loads only the logic that drives them.", "",
             method["out_impedance"], ""]
    text.append(rst_table(
        ["Corner"] + [f"{pin} (fF)" for pin in PINS] + ["Out, load removed (ohm)", "Out, with load (ohm)"],
        [[corner] + [f"{run['pin_capacitance_ff'][pin]:.1f}" for pin in PINS]
         + [f"{run['out_impedance_ohm']:.0f}", f"{run['out_resistance_loaded_ohm']:.0f}"]
         for corner, run in pins.items()]))

    text += ["", "Power-down", "----------", "",
             "The rows off_current (supply current 20 us after en falls, mid-code) and wake (en rising to every "
             "bias node, X and out within 1%, from a long sleep with held nodes at either rail) of "
             "``signoff/gerlna.toml``, from their own benches.", ""]
    text.append(rst_table(["Corner", "Supply current, en low (uA)", "Wake (us)"],
                          [[corner, f"{off[corner][0]:.3g}", f"{wake[corner][0]:.2f}"] for corner in CORNERS]))

    text += ["", "Runs", "----", "", "Figure, corner, commit and command, every one on the extracted layout.", "",
             "::", ""]
    text += [f"   {record}" for record in runs.records]
    TEXT.write_text("\n".join(wrap(line) for line in text) + "\n")
    print(f"wrote {TEXT}")


# DATASHEET SUMMARY

def summary(figures, revision):
    noise, band, pad, pins = figures["noise"], figures["band"], figures["pad"], figures["pins"]
    compression, intercept = figures["compression"], figures["intercept"]
    off, wake, supply = figures["off_current"], figures["wake"], figures["supply"]
    gain = {corner: min(in_band(run["frequency_hz"], run["gain_db"])) for corner, run in band.items()}
    factor = {corner: max(in_band(run["frequency_hz"], run["nf_db"])) for corner, run in noise.items()}
    reflection = {corner: at_added(run, "s11_max_db", 0) for corner, run in pad.items()}
    density = {corner: spot(run["frequency_hz"], run["en_amplifier_nv"], 30e6) for corner, run in noise.items()}

    def line(name, values, digits, unit, limit, lowest, source):
        value, corner = worst(values, lowest)
        return [name, f"{values['tt']:.{digits}f}", f"{value:.{digits}f} ({corner})", unit, limit, source]

    rows = [
        line("Gain from the EMF, least over 10 to 100 MHz", gain, 2, "dB", "at least 14 dB", True, "band"),
        line("Noise figure, worst over 10 to 100 MHz", factor, 2, "dB", "at most 3 dB", False, "noise"),
        line("S11 against 400 ohm, worst over 10 to 100 MHz", reflection, 2, "dB", "at most -8 dB", False,
             "pad, nothing added"),
        ["Supply current at 1.2 V, 27 C", f"{supply['tt'][0]:.3f}", "", "mA", "at most 7.5 mA", "supply_current row"],
        line("Supply current with en low", {corner: value for corner, (value, _) in off.items()}, 3, "uA",
             "at most 1 uA", False, "off_current row"),
        line("Wake from a long sleep", {corner: value for corner, (value, _) in wake.items()}, 2, "us",
             "at most 20 us", False, "wake row"),
        line("EMF at 1 dB compression, 30 MHz", {c: r["emf_1db_mv"] for c, r in compression.items()}, 1,
             "mV peak", "at least 50 mV (stretch)", True, "compression"),
        line("IIP3, 29 and 31 MHz tones, EMF of each tone", {c: r["iip3_emf_mv"] for c, r in intercept.items()},
             0, "mV peak", "", True, "intercept"),
        line("IIP3 as available power from 400 ohm", {c: r["iip3_dbm"] for c, r in intercept.items()}, 1, "dBm",
             "", True, "intercept"),
        line("Amplifier noise referred to the EMF at 30 MHz", density, 2, "nV/rtHz", "", False, "noise"),
        line("Lower -3 dB edge, under the gain at 30 MHz", {c: centred(r)[2] / 1e3 for c, r in band.items()}, 0,
             "kHz", "", False, "band"),
        line("Upper -3 dB edge, under the gain at 30 MHz", {c: centred(r)[3] / 1e6 for c, r in band.items()}, 0,
             "MHz", "", True, "band"),
        line("Capacitance added at in that keeps S11 at or under -8 dB", {c: r["largest_pf"] for c, r in pad.items()},
             2, "pF", "", True, "pad"),
        line("Input capacitance of a digital pin, largest",
             {c: max(r["pin_capacitance_ff"].values()) for c, r in pins.items()}, 0, "fF", "", False, "pins"),
        line("Output impedance at 30 MHz, load removed", {c: r["out_impedance_ohm"] for c, r in pins.items()}, 0,
             "ohm", "", False, "pins"),
    ]
    block = [
        wrap(f"Generated by `make characterise` at commit {revision} from the extracted layout of gerlna_core. "
             "Typical is tt, and worst is the worst of tt, slow_hot, slow_cold and fast_cold. The last column names "
             "the bench or row whose runs are listed in `doc/characterisation.rst`, with its tables by corner."),
        "",
        markdown_table(["Parameter", "Typ", "Worst (corner)", "Unit", "Limit", "From"], rows),
    ]
    begin, end = "<!-- BEGIN GENERATED typical -->", "<!-- END GENERATED typical -->"
    sheet = DATASHEET.read_text()
    if sheet.count(begin) != 1 or sheet.count(end) != 1:
        raise PlotError(f"{DATASHEET} must hold exactly one {begin} and one {end}")
    head, rest = sheet.split(begin)
    _, tail = rest.split(end)
    DATASHEET.write_text(head + begin + "\n" + "\n".join(block) + end + tail)
    print(f"wrote the typical table of {DATASHEET}")


def main():
    reuse = "--reuse" in sys.argv[1:]
    if sys.argv[1:] not in ([], ["--reuse"]):
        raise PlotError("the only option is --reuse, which redraws from the finished runs of the last call")
    stamp = RUNS / "commit"
    if reuse:
        if not stamp.is_file():
            raise PlotError(f"no {stamp} names the commit of the runs to reuse")
        revision = stamp.read_text().strip()
    else:
        revision = plots.commit()
        stamp.unlink(missing_ok=True)
    runs = Runs(revision, RUNS, reuse)
    jobs = [((uses,), CONFIG, name, corner) for name, uses in BENCHES.items() for corner in CORNERS]
    jobs += [((uses,), SIGNOFF, bench, corner) for bench, uses in ROWS.values() for corner in CORNERS]
    jobs.append((("supply current",), SIGNOFF, "supply", "tt"))
    runs.start(jobs)
    if not reuse:
        stamp.write_text(revision + "\n")

    figures = {name: {corner: runs.bench(name, corner, (uses,)) for corner in CORNERS}
               for name, uses in BENCHES.items()}
    for row, (bench, uses) in ROWS.items():
        figures[row] = {corner: runs.row((uses,), bench, row, corner) for corner in CORNERS}
    figures["supply"] = {"tt": runs.row(("supply current",), "supply", "supply_current", "tt")}

    compression_plot(figures["compression"], revision)
    noise_plot(figures["noise"], revision)
    report(runs, figures, revision)
    summary(figures, revision)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"characterise: {error}")
