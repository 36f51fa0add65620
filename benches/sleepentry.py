import os
from pathlib import Path

from gerlna.bench import Amplifier, corner_from_environment, print_figures
from gerlna.sleep import SLEEP, Stimulus, Wake, step

# GATE STRESS AS EN FALLS
# From the macro settled awake, en falls at FALL and stays low for SLEEP, long enough for every power-down switch
# to pull its node and for Y to come back through Rf. The ends of the code range and the code trimmed at
# 27 C and 1.2 V and held at the corner.
FALL = 0.2e-6

corner = corner_from_environment()
vdd = corner["vdd"]
folder = Path(os.environ.get("SIGNOFF_DIR") or "build/sleepentry")
with Amplifier("gerlna production trim", corner, folder=folder / "trim") as amplifier:
    held = amplifier.production_trim("ac").code

stress = {}
for code in sorted({0, 15, held}):
    macro = Wake("gerlna entry into sleep from the settled macro", corner, code, folder / f"code{code}")
    stimulus = Stimulus(vdd, code)
    stimulus.enable = [(0.0, vdd)] + step(FALL, vdd, 0.0)
    gate, _, _ = macro.stress(stimulus, FALL + SLEEP, name="entry", start=FALL)
    print(f"* code {code}: largest gate voltage {macro.describe(gate)}")
    stress[f"code{code}_stress_v"] = gate[0]

print_figures({**stress, "held_code": held, "gate_stress_v": max(stress.values())})
