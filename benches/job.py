import os
import sys

from gerlna import trim
from gerlna.bench import Macro, corner_from_environment, print_figures

STARTUP = 20e-6
SETTLE = 20e-6
STOP = 200e-6

corner = corner_from_environment()
with Macro("gerlna powered up, trimmed by the procedure with its real waits, amplifying a 30 MHz EMF", corner,
           folder=os.environ.get("SIGNOFF_DIR")) as macro:
    # OPERATING-POINT SEARCH
    # Each code read by AC at 30 MHz with every pin held, as the other benches' searches read it. It serves
    # only to check the transient search's code within one step, and the power-up starts at its code.
    macro.hold(8)
    reference = trim.search(macro.code_response)
    macro.set_code(reference.code)

    # POWER-UP, SEARCH AND TONE IN ONE TRANSIENT
    macro.power_up(STOP)
    macro.wait(STARTUP)
    found = trim.trim(macro, settle=SETTLE)
    macro.wait(SETTLE)
    gain = macro.tone_gain(0.01)
    finished = macro.now

print_figures({"code": found.code, "op_code": reference.code, "out_of_range": int(found.out_of_range),
               "end_us": finished * 1e6})
if found.out_of_range:
    sys.exit(f"the search in the transient flagged no null in range (code {found.code})")
if abs(found.code - reference.code) > 1:
    sys.exit(f"the transient search found code {found.code}, the operating-point search {reference.code}")
print_figures({"gain_db": gain})
