import json
import os
from pathlib import Path

from gerlna.bench import BAND, Amplifier, corner_from_environment, print_figures

# Both analyses end half a decade above 100 MHz because the noise analysis steps on whole twentieths of a
# decade from its start and would stop short of 300 MHz.
START = 1e6
STOP = 10 ** 8.5
POINTS = 20  # a decade


def band(axis):
    return (axis >= BAND[0] * (1 - 1e-9)) & (axis <= BAND[1] * (1 + 1e-9))


corner = corner_from_environment()
folder = Path(os.environ.get("SIGNOFF_DIR") or "build/datasheet")
folder.mkdir(parents=True, exist_ok=True)
with Amplifier("gerlna gain, noise figure and input match from 1 MHz to 300 MHz at the production-trim code",
               corner, folder=folder) as amplifier:
    result = amplifier.production_trim("ac")

    # Code held, then the corner's own supply and temperature
    amplifier.conditions(corner["vdd"], corner["temp"])
    frequency, gain, s11 = amplifier.small_signal(POINTS, START, STOP)
    noise_frequency, noise_figure = amplifier.noise_figure(START, STOP, POINTS)

(folder / "sweep.json").write_text(json.dumps({
    "code": result.code,
    "out_of_range": result.out_of_range,
    "frequency_hz": frequency.tolist(),
    "gain_db": gain.tolist(),
    "s11_db": s11.tolist(),
    "noise_frequency_hz": noise_frequency.tolist(),
    "nf_db": noise_figure.tolist(),
}))
print_figures({
    "code": result.code,
    "out_of_range": int(result.out_of_range),
    "gain_min_db": gain[band(frequency)].min(),
    "nf_max_db": noise_figure[band(noise_frequency)].max(),
    "s11_max_db": s11[band(frequency)].max(),
})
