import json
import os
from pathlib import Path

import numpy as np

from gerlna import distortion
from gerlna.bench import MACRO, SOURCE_RESISTANCE, Amplifier, corner_from_environment, print_figures

TONES = (29e6, 31e6)
PRODUCTS = (27e6, 33e6)
LEVELS = (0.0025, 0.005, 0.01)  # V peak of each tone, 10 dB and more under the 1 dB point at every corner
MAX_STEP = 0.4e-9

# The window of 1 us holds whole periods of all four lines. The tones start at the operating point, so the
# window waits 2 us for the coupling to settle, because the product read over 1 to 2 us differed from that
# over 2 to 3 us by up to 0.6 dB at 10 mV (extraction, tt).
SETTLE = 2e-6
WINDOW = 1e-6

TWO_TONES = """* TWO-TONE EMF SOURCE AND ELECTRODE COUPLING
vemf_level emf_level 0 0
bemf emf 0 v=v(emf_level)*(sin(2*pi*29e6*time)+sin(2*pi*31e6*time))
vs src emf dc 0 ac 1
rs src inx 400
cblk inx in 1n
"""

corner = corner_from_environment()
folder = Path(os.environ.get("SIGNOFF_DIR") or "build/characterise")
folder.mkdir(parents=True, exist_ok=True)
fundamental, im3 = [], []
with Amplifier("gerlna two-tone intermodulation at 29 and 31 MHz at the production-trim code", corner,
               folder=folder, body=MACRO, electrode=TWO_TONES) as amplifier:
    result = amplifier.production_trim("ac")
    amplifier.conditions(corner["vdd"], corner["temp"])
    session = amplifier.session
    for level in LEVELS:
        session.alter("vemf_level", dc=level)
        try:
            session.tran(0.1e-9, SETTLE + WINDOW, max_step=MAX_STEP)
            time = np.real(session.vector("time"))
            lines = distortion.line_dbv(time, np.real(session.vector("v(out)")), TONES + PRODUCTS, SETTLE, WINDOW)
        finally:
            session.alter("vemf_level", dc=0.0)
        fundamental.append(float(np.mean(lines[:2])))
        im3.append(float(np.max(lines[2:])))

input_level, oip3 = distortion.third_order_intercept(LEVELS[0], fundamental[0], im3[0])
figures = {
    "code": result.code,
    "slope_fundamental": distortion.slope(LEVELS, fundamental),
    "slope_im3": distortion.slope(LEVELS, im3),
    "iip3_emf_mv": input_level * 1e3,
    "iip3_dbm": distortion.available_power_dbm(input_level, SOURCE_RESISTANCE),
    "oip3_dbv": oip3,
}
(folder / "intercept.json").write_text(json.dumps({
    **figures,
    "tones_hz": list(TONES),
    "levels_mv": [level * 1e3 for level in LEVELS],
    "fundamental_dbv": fundamental,
    "im3_dbv": im3,
    "fit": f"Extrapolated from the lowest level, {LEVELS[0] * 1e3:g} mV, with slopes forced to 1 for the mean of "
           "the two tones and 3 for the larger of the products at 27 and 33 MHz.",
}))
print_figures(figures)
