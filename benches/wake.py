import os
from pathlib import Path

import numpy as np

from gerlna.bench import Amplifier, corner_from_environment, print_figures
from gerlna.sleep import LEVEL, LIMIT, OFFSET, SLEEP, TONE, Stimulus, Wake, pulse_end, step, window_gain, windows

# STATES AT THE WAKE
# X above and below its operating point, every other net at one rail, and the two ends of the code range,
# where the servo's share lies furthest from its preset. Gate stress counts from en rising, since before it
# the nets relax from a start that no chip holds.
STATES = [(OFFSET, "vdd", 15), (-OFFSET, "vss", 0), (OFFSET, "vss", 0), (-OFFSET, "vdd", 15)]
PERIODS = 12

corner = corner_from_environment()
vdd = corner["vdd"]
folder = Path(os.environ.get("SIGNOFF_DIR") or "build/wake")
title = "gerlna wake from a long sleep, code held on the pins"
macros = {code: Wake(title, corner, code, folder / f"code{code}") for code in sorted({code for *_, code in STATES})}

figures, stress, worst = {}, {}, None
for offset, rail, code in STATES:
    name = f"x{'above' if offset > 0 else 'below'}_{rail}_code{code}"
    macro = macros[code]
    stimulus, initial, stop = macro.asleep(offset, vdd if rail == "vdd" else 0.0)
    gate, time, waves = macro.stress(stimulus, stop, initial, name=name, start=SLEEP)
    settle = macro.settling(time, waves, SLEEP)
    last = max(settle, key=settle.get)
    end = pulse_end(time, waves["pulse"], vdd)
    x_left = float(np.interp(end, time, waves["in"]) - waves["in"][-1])
    print(f"* {name}: {last} settles last, {settle[last] * 1e6:.3f} us after en rises; the pulse ends at "
          f"{(end - SLEEP) * 1e6:.3f} us with X {x_left * 1e3:.3f} mV from its final value")
    print(f"* {name}: largest gate voltage {macro.describe(gate)}")
    figures[f"{name}_us"] = settle[last] * 1e6
    figures[f"{name}_x_mv"] = x_left * 1e3
    stress[f"{name}_stress_v"] = gate[0]
    if worst is None or settle[last] > worst[0]:
        worst = (settle[last], offset, rail, code)

# GAIN RIGHT AFTER THE WAKE TIME
# The worst state again, with a 30 MHz tone from the wake time, against the same tone on the macro held awake
# at its operating point. The step control resolves both tones alike.
wake_time, offset, rail, code = worst
macro = macros[code]
stimulus, initial, _ = macro.asleep(offset, vdd if rail == "vdd" else 0.0)
first = SLEEP + wake_time
stimulus.emf = windows([first], PERIODS, LEVEL)
time, waves = macro.run(stimulus, first + PERIODS / TONE, initial, name="tone")
gain_wake = window_gain(time, waves["out"], waves["src"], first, PERIODS)

awake = Stimulus(vdd, code)
awake.emf = windows([SLEEP], PERIODS, LEVEL)
time, waves = macro.run(awake, SLEEP + PERIODS / TONE, name="settled")
gain_settled = window_gain(time, waves["out"], waves["src"], SLEEP, PERIODS)

# GATE STRESS FROM A LONG SLEEP
# The record starts at the sleep's own operating point, where leakage has left X and Y, or with X held at a
# rail through the sleep, which takes Y with it through Rf. The ends of the code range and the held code.
with Amplifier("gerlna production trim", corner, folder=folder / "trim") as amplifier:
    held = amplifier.production_trim("ac").code
if held not in macros:
    macros[held] = Wake(title, corner, held, folder / f"code{held}")
SLEEPS = {"sleep": "", "x_vss": ".ic v(in)=0\n", "x_vdd": f".ic v(in)={vdd:g}\n"}
for code in sorted({0, 15, held}):
    for state, initial in SLEEPS.items():
        stimulus = Stimulus(vdd, code)
        stimulus.enable = [(0.0, 0.0)] + step(SLEEP, 0.0, vdd)
        gate, _, _ = macros[code].stress(stimulus, SLEEP + LIMIT, initial, name=f"{state}_code{code}", start=SLEEP)
        print(f"* {state}, code {code}: largest gate voltage {macros[code].describe(gate)}")
        stress[f"{state}_code{code}_stress_v"] = gate[0]

print_figures({**figures, **stress, "held_code": held, "gate_stress_v": max(stress.values()),
               "x_pulse_end_mv": max(abs(value) for key, value in figures.items() if key.endswith("_x_mv")),
               "gain_wake_db": gain_wake, "gain_settled_db": gain_settled,
               "gain_step_db": abs(gain_wake - gain_settled), "wake_us": wake_time * 1e6})
