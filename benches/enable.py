import os
from pathlib import Path

from gerlna.bench import corner_from_environment, print_figures
from gerlna.sleep import HOLD, LIMIT, SLEEP, Stimulus, Wake, step

# Code 15, whose wake from a long sleep was the slowest on the schematic
CODE = 15
LOWS = [50e-9, 300e-9]
RAMPS = [20e-6, 100e-6]

corner = corner_from_environment()
vdd = corner["vdd"]
folder = Path(os.environ.get("SIGNOFF_DIR") or "build/enable")
macro = Wake("gerlna short lows on en, and power-ups with en tied high", corner, CODE, folder)
figures, stress = {}, {}

# SHORT LOWS ON EN
# From the settled macro, so every held node is at its operating point when en falls
for low in LOWS:
    stimulus = Stimulus(vdd, CODE)
    stimulus.enable = [(0.0, vdd)] + step(SLEEP, vdd, 0.0) + step(SLEEP + low, 0.0, vdd)
    rise = SLEEP + low
    gate, time, waves = macro.stress(stimulus, rise + LIMIT + HOLD, name=f"low{low * 1e9:.0f}ns")
    settle = macro.settling(time, waves, rise)
    last = max(settle, key=settle.get)
    print(f"* en low for {low * 1e9:.0f} ns: {last} settles last; largest gate voltage {macro.describe(gate)}")
    figures[f"low_{low * 1e9:.0f}ns_us"] = settle[last] * 1e6
    stress[f"low_{low * 1e9:.0f}ns_stress_v"] = gate[0]

# POWER-UPS WITH EN TIED HIGH
# The reference is up first on its own supply. en and the trim pins are driven by logic on the macro's supply,
# so they ramp with it, and the wake time counts from the end of the ramp.
for ramp in RAMPS:
    stimulus = Stimulus(vdd, CODE)
    stimulus.supply = stimulus.enable = [(0.0, 0.0), (ramp, vdd)]
    gate, time, waves = macro.stress(stimulus, ramp + LIMIT + HOLD, name=f"ramp{ramp * 1e6:.0f}us")
    settle = macro.settling(time, waves, ramp)
    last = max(settle, key=settle.get)
    print(f"* supply ramp of {ramp * 1e6:.0f} us: {last} settles last; largest gate voltage {macro.describe(gate)}")
    figures[f"ramp_{ramp * 1e6:.0f}us_us"] = settle[last] * 1e6
    stress[f"ramp_{ramp * 1e6:.0f}us_stress_v"] = gate[0]

print_figures({**figures, **stress, "wake_us": max(figures.values()), "gate_stress_v": max(stress.values())})
