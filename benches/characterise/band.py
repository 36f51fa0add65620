import json
import os
from pathlib import Path

import numpy as np

from gerlna.bench import Amplifier, corner_from_environment, print_figures
from gerlna.response import band_edges

START = 1e3
STOP = 10e9
POINTS = 20  # a decade

corner = corner_from_environment()
folder = Path(os.environ.get("SIGNOFF_DIR") or "build/characterise/band")
folder.mkdir(parents=True, exist_ok=True)
with Amplifier("gerlna gain from the EMF from 1 kHz to 10 GHz at the production-trim code", corner,
               folder=folder) as amplifier:
    result = amplifier.production_trim("ac")

    # Code held, then the corner's own supply and temperature
    amplifier.conditions(corner["vdd"], corner["temp"])
    frequency, gain, _ = amplifier.small_signal(POINTS, START, STOP)
    peak_db, peak_hz, low_hz, high_hz = band_edges(frequency, gain)

    # Edge attribution
    # Each edge again with one application part changed by ten: the coupling capacitor and the load capacitor.
    amplifier.session.alter("cblk", 10e-9)
    _, gain_coupling, _ = amplifier.small_signal(POINTS, START, STOP)
    amplifier.session.alter("cblk", 1e-9)
    amplifier.session.alter("cl", 0.2e-12)
    _, gain_load, _ = amplifier.small_signal(POINTS, START, STOP)
    amplifier.session.alter("cl", 2e-12)
    _, _, low_coupling_hz, _ = band_edges(frequency, gain_coupling)
    _, _, _, high_load_hz = band_edges(frequency, gain_load)

# ngspice steps by products, so 100 MHz comes out as 99999999.9999996 unless rounded
axis = [float(f"{value:.10g}") for value in frequency]

notes = [f"the {name} -3 dB edge lies outside {START:g} to {STOP:g} Hz"
         for name, edge in (("low", low_hz), ("high", high_hz)) if edge is None]
(folder / "band.json").write_text(json.dumps({
    "code": result.code,
    "out_of_range": result.out_of_range,
    "frequency_hz": axis,
    "gain_db": gain.tolist(),
    "peak_db": peak_db,
    "peak_hz": peak_hz,
    "low_hz": low_hz,
    "high_hz": high_hz,
    "span_hz": [START, STOP],
    "low_hz_coupling_10nf": low_coupling_hz,
    "high_hz_load_0p2pf": high_load_hz,
    **({"note": "; ".join(notes)} if notes else {}),
}))

print_figures({
    "code": result.code,
    "out_of_range": int(result.out_of_range),
    "peak_db": peak_db,
    "peak_mhz": peak_hz / 1e6,
    **({"low_khz": low_hz / 1e3} if low_hz is not None else {}),
    **({"high_mhz": high_hz / 1e6} if high_hz is not None else {}),
    **({"low_coupling_10nf_khz": low_coupling_hz / 1e3} if low_coupling_hz is not None else {}),
    **({"high_load_0p2pf_mhz": high_load_hz / 1e6} if high_load_hz is not None else {}),
})
if notes:
    print("note: " + "; ".join(notes))
