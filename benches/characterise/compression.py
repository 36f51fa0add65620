import json
import math
import os
from pathlib import Path

import numpy as np

from gerlna import distortion
from gerlna.bench import TONE, Amplifier, corner_from_environment, print_figures

SMALL = 0.002  # V peak, the small-signal reference
GRID = (0.002, 0.01, 0.02, 0.03, 0.04, 0.05, 0.07, 0.1, 0.15)  # V peak
REFINE = 2  # levels added inside the grid step that holds the 1 dB point

corner = corner_from_environment()
folder = Path(os.environ.get("SIGNOFF_DIR") or "build/characterise")
folder.mkdir(parents=True, exist_ok=True)
with Amplifier("gerlna gain from the EMF against the level of a 30 MHz tone at the production-trim code", corner,
               folder=folder) as amplifier:
    result = amplifier.production_trim("ac")
    amplifier.conditions(corner["vdd"], corner["temp"])
    gains = {level: amplifier.tone_gain(level) for level in GRID}

    # Denser near the 1 dB point
    small = gains[SMALL]
    levels = sorted(gains)
    drops = distortion.gain_drop_db([gains[level] for level in levels], small)
    above = np.flatnonzero(drops >= 1.0)
    if above.size and above[0] > 0:
        low, high = levels[above[0] - 1], levels[above[0]]
        for step in range(1, REFINE + 1):
            level = round(math.exp(math.log(low) + step / (REFINE + 1) * math.log(high / low)), 5)
            gains[level] = amplifier.tone_gain(level)

levels = sorted(gains)
gain = [gains[level] for level in levels]
drops = distortion.gain_drop_db(gain, small)
one_db = distortion.compression_level(levels, drops)
if one_db is None:
    raise SystemExit(f"the gain never falls 1 dB up to {levels[-1] * 1e3:g} mV, so the sweep has no 1 dB point")

figures = {
    "code": result.code,
    "small_gain_db": small,
    "emf_1db_mv": one_db * 1e3,
    "gain_drop_50mv_db": small - gains[0.05],
    "gain_drop_100mv_db": small - gains[0.1],
}
(folder / "compression.json").write_text(json.dumps({
    **figures,
    "frequency_hz": TONE,
    "emf_mv": [level * 1e3 for level in levels],
    "gain_db": gain,
}))
print_figures(figures)
