import json
import os
import re
from pathlib import Path

from gerlna.bench import ROOT, cells, corner_from_environment, print_figures
from gerlna.measure import settling_time
from gerlna.ngspice import Session, corner_header


def node(probe):
    return probe[2:-1].split(".")[-1]


# STIMULUS OF THE START-UP BENCH
# Its ramps, analysis and probes are read from benches/startup.sp, so that the plot shows the very run that
# the start-up row judges. Only its control block is left out, to keep the waves.
deck = (ROOT / "benches/startup.sp").read_text()
body, after = deck.split("\n.tran", 1)
stimulus = [line for line in body.splitlines()[1:] if not line.lower().startswith(".include")]
analysis = "tran" + after.splitlines()[0]
probes = re.findall(r"^let wave = (v\(\S+\))", deck, re.M)
if not probes:
    raise SystemExit("benches/startup.sp names no probes")

corner = corner_from_environment()
folder = Path(os.environ.get("SIGNOFF_DIR") or "build/datasheet")
folder.mkdir(parents=True, exist_ok=True)
text = (f"* gerlna power-up of the bias nodes and out from the supply ramp, mid-code\n{corner_header(**corner)}"
        f'{cells()}.include "{ROOT}/netlist/gerlna.spice"\n' + "\n".join(stimulus) + "\n.end\n")
with Session(text, folder=folder, name="powerup") as session:
    session.command(analysis)
    time = session.vector("time")
    supply = session.vector("v(vdd)")
    waves = {node(probe): session.vector(probe) for probe in probes}

settle = {name: settling_time(time, wave) for name, wave in waves.items()}
(folder / "powerup.json").write_text(json.dumps({
    "time_s": time.tolist(),
    "supply": supply.tolist(),
    "waves": {name: wave.tolist() for name, wave in waves.items()},
    "settle_s": settle,
}))
print_figures({f"{name}_us": seconds * 1e6 for name, seconds in settle.items()})
print_figures({"settle_us": max(settle.values()) * 1e6})
