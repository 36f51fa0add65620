import json
import os
from pathlib import Path

from gerlna.bench import corner_from_environment, print_figures
from gerlna.sleep import OFFSET, SLEEP, Wake, pulse_end

# STATES OF THE PLOT
# Two of the wake bench's four states: every net of the macro at vss with X below its operating point at
# code 0, and every net at vdd with X above it at code 15. The wake row judges all four, at every corner.
STATES = [(-OFFSET, "vss", 0), (OFFSET, "vdd", 15)]


def label(probe):
    """xdut.xcore.vbn2 is vbn2, and a gate inside a block, xcancel.g2 or xcancel_g2, is g2."""
    net = probe.split(".")[-1]
    if net.startswith("x") and "_" in net:
        net = net.split("_", 1)[1]
    return {"in": "X"}.get(net, net)


corner = corner_from_environment()
vdd = corner["vdd"]
folder = Path(os.environ.get("SIGNOFF_DIR") or "build/datasheet")
folder.mkdir(parents=True, exist_ok=True)
record, figures = {}, {}
for offset, rail, code in STATES:
    name = f"from_{rail}_code{code}"
    macro = Wake("gerlna wake from a long sleep for the datasheet plot", corner, code, folder / name)
    stimulus, initial, stop = macro.asleep(offset, vdd if rail == "vdd" else 0.0)
    time, waves = macro.run(stimulus, stop, initial, name="wake")
    settle = macro.settling(time, waves, SLEEP)
    record[name] = {
        "rail": rail, "code": code, "offset_v": offset,
        "time_s": (time - SLEEP).tolist(),
        "waves": {label(probe): waves[probe].tolist() for probe in macro.probes},
        "pulse": waves["pulse"].tolist(),
        "settle_s": {label(probe): seconds for probe, seconds in settle.items()},
        "pulse_end_s": pulse_end(time, waves["pulse"], vdd) - SLEEP,
    }
    figures[f"{name}_us"] = max(settle.values()) * 1e6
(folder / "wake.json").write_text(json.dumps({"vdd": vdd, "states": record}))
print_figures(figures)
