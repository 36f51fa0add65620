import json
import os
from pathlib import Path

import numpy as np

from gerlna.bench import BAND, MACRO, Amplifier, corner_from_environment, print_figures
from gerlna.response import largest_passing

ADDED_PF = np.arange(0, 13) * 0.25
S11_LIMIT = -8.0  # dB, the s11 row's bar

corner = corner_from_environment()
folder = Path(os.environ.get("SIGNOFF_DIR") or "build/characterise/pad")
folder.mkdir(parents=True, exist_ok=True)

# The added pad and wiring capacitance, altered for each step. At 0 pF it stamps nothing.
body = MACRO + "cpad in 0 0\n"
s11_max, nf_max, gain_min = [], [], []
with Amplifier("gerlna input match, noise figure and gain with capacitance added from in to ground", corner,
               folder=folder, body=body) as amplifier:
    result = amplifier.production_trim("ac")

    # Code held, then the corner's own supply and temperature
    amplifier.conditions(corner["vdd"], corner["temp"])
    for added in ADDED_PF:
        amplifier.session.alter("cpad", float(added) * 1e-12)
        _, gain, s11 = amplifier.small_signal()
        _, noise_figure = amplifier.noise_figure(*BAND)
        s11_max.append(float(s11.max()))
        nf_max.append(float(noise_figure.max()))
        gain_min.append(float(gain.min()))

largest_pf, at_end = largest_passing(ADDED_PF, s11_max, S11_LIMIT)
(folder / "pad.json").write_text(json.dumps({
    "code": result.code,
    "out_of_range": result.out_of_range,
    "added_pf": ADDED_PF.tolist(),
    "s11_max_db": s11_max,
    "nf_max_db": nf_max,
    "gain_min_db": gain_min,
    "largest_pf": largest_pf,
    "largest_pf_at_span_end": at_end,
    "s11_limit_db": S11_LIMIT,
}))


def at(added):
    return int(np.argmin(np.abs(ADDED_PF - added)))


print_figures({
    "code": result.code,
    "out_of_range": int(result.out_of_range),
    **{f"s11_max_{name}_db": s11_max[at(added)] for name, added in (("0pf", 0), ("0p5pf", 0.5), ("1pf", 1))},
    **{f"nf_max_{name}_db": nf_max[at(added)] for name, added in (("0pf", 0), ("0p5pf", 0.5), ("1pf", 1))},
    **{f"gain_min_{name}_db": gain_min[at(added)] for name, added in (("0pf", 0), ("0p5pf", 0.5), ("1pf", 1))},
    **({"largest_pf": largest_pf} if largest_pf is not None else {}),
    "largest_pf_at_span_end": int(at_end),
})
if largest_pf is None:
    print(f"note: S11 exceeds {S11_LIMIT:g} dB with no capacitance added")
