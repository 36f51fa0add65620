import math
import os
from pathlib import Path

from gerlna.bench import Amplifier, corner_from_environment, print_figures
from gerlna.sleep import (INJECTION, LIMIT, OFFSET, RESOLUTION, SLEEP, TONE, Stimulus, Wake, step, window_response,
                          windows)

PERIODS = 24
STATES = [(OFFSET, "vss"), (-OFFSET, "vdd")]

corner = corner_from_environment()
vdd = corner["vdd"]
folder = Path(os.environ.get("SIGNOFF_DIR") or "build/wakecancel")

# PRODUCTION TRIM
with Amplifier("gerlna production trim", corner, folder=folder / "trim") as amplifier:
    code = amplifier.production_trim("ac").code

# INJECTED-CURRENT RESPONSE AT THE HELD CODE
# Every record takes its capture at the same time, LIMIT after en rises in a wake, with a point every RESOLUTION
# in the window. The test port is enabled with en, as the tester enables it at a wake.
macro = Wake("gerlna injected-current response at the held code, settled and after a wake", corner, code, folder)
capture = SLEEP + LIMIT


def response(name, initial="", stop=capture + PERIODS / TONE, asleep=None):
    stimulus = asleep or Stimulus(vdd, code)
    stimulus.test = [(0.0, vdd if asleep is None else 0.0)] + ([] if asleep is None else step(SLEEP, 0.0, vdd))
    stimulus.injection = windows([capture], PERIODS, INJECTION, RESOLUTION)
    time, waves = macro.run(stimulus, stop, initial, name=name)
    return window_response(time, waves["out"], waves["inj"], capture, PERIODS)


settled = response("settled")
figures = {"code": code, "settled_response": abs(settled)}
for offset, rail in STATES:
    stimulus, initial, _ = macro.asleep(offset, vdd if rail == "vdd" else 0.0)
    name = f"x{'above' if offset > 0 else 'below'}_{rail}"
    woken = response(name, initial, asleep=stimulus)
    figures[f"{name}_response"] = abs(woken)
    figures[f"{name}_change_db"] = 20 * math.log10(abs(woken) / abs(settled))

print_figures({**figures, "rejection_change_db": max(abs(value) for key, value in figures.items()
                                                     if key.endswith("_change_db"))})
