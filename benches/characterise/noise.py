import json
import os
from pathlib import Path

import numpy as np

from gerlna.bench import SOURCE_RESISTANCE, Amplifier, corner_from_environment, print_figures
from gerlna.ngspice import SimulationError
from gerlna.response import excess_density, refer_density, thermal_density

START = 1e6
STOP = 100e6
POINTS = 20  # a decade

# ngspice's referred spectrum and ours from the AC gain differ only by rounding
AGREEMENT = 1e-4


def same_axis(first, second):
    return first.shape == second.shape and np.allclose(first, second, rtol=1e-9, atol=0)


corner = corner_from_environment()
folder = Path(os.environ.get("SIGNOFF_DIR") or "build/characterise/noise")
folder.mkdir(parents=True, exist_ok=True)
with Amplifier("gerlna noise density referred to the EMF from 1 MHz to 100 MHz at the production-trim code",
               corner, folder=folder) as amplifier:
    result = amplifier.production_trim("ac")

    # Code held, then the corner's own supply and temperature
    amplifier.conditions(corner["vdd"], corner["temp"])
    frequency, gain, _ = amplifier.small_signal(POINTS, START, STOP)
    noise_frequency, noise_figure = amplifier.noise_figure(START, STOP, POINTS)
    plot = amplifier.session.noise("v(out)", "vs", START, STOP, POINTS, "dec")
    spectrum_frequency = np.real(amplifier.session.vector(f"{plot}.frequency"))
    output_density = np.real(amplifier.session.vector(f"{plot}.onoise_spectrum"))
    input_density = np.real(amplifier.session.vector(f"{plot}.inoise_spectrum"))

if not (same_axis(frequency, noise_frequency) and same_axis(frequency, spectrum_frequency)):
    raise SimulationError("the AC and noise analyses stepped on different frequencies")
if not np.isclose(frequency[-1], STOP, rtol=1e-9, atol=0):
    raise SimulationError(f"the sweeps end at {frequency[-1]:g} Hz, not at {STOP:g} Hz")

# Referral
total = refer_density(output_density, 10 ** (gain / 20))
if np.max(np.abs(total / input_density - 1)) > AGREEMENT:
    raise SimulationError("the density referred through the AC gain departs from ngspice's input-referred spectrum")
source = thermal_density(SOURCE_RESISTANCE, corner["temp"])
own = excess_density(total, source)

# ngspice steps by products, so 100 MHz comes out as 99999999.9999996 unless rounded
axis = [float(f"{value:.10g}") for value in frequency]
(folder / "noise.json").write_text(json.dumps({
    "code": result.code,
    "out_of_range": result.out_of_range,
    "frequency_hz": axis,
    "en_total_nv": (total * 1e9).tolist(),
    "source_nv": source * 1e9,
    "en_amplifier_nv": (own * 1e9).tolist(),
    "nf_db": noise_figure.tolist(),
    "gain_db": gain.tolist(),
}))


def at(frequency_hz, values):
    return values[int(np.argmin(np.abs(np.log(frequency / frequency_hz))))]


print_figures({
    "code": result.code,
    "out_of_range": int(result.out_of_range),
    "source_nv": source * 1e9,
    "en_total_1mhz_nv": at(1e6, total) * 1e9,
    "en_total_10mhz_nv": at(10e6, total) * 1e9,
    "en_total_30mhz_nv": at(30e6, total) * 1e9,
    "en_total_100mhz_nv": at(100e6, total) * 1e9,
    "en_amplifier_30mhz_nv": at(30e6, own) * 1e9,
    "nf_1mhz_db": at(1e6, noise_figure),
    "nf_30mhz_db": at(30e6, noise_figure),
})
