import json
import math
import os
import sys
from pathlib import Path

from gerlna.bench import MACRO, PRODUCTION, Amplifier, corner_from_environment, print_figures, search_reading, servo_copy
from gerlna.measure import in_phase
from gerlna.trim import null_code

reading = search_reading()

corner = corner_from_environment()
with Amplifier("gerlna trim at the corner and at production, each code's injected-current response against the "
               "cancelling input grounded", corner, folder=os.environ.get("SIGNOFF_DIR"),
               body=MACRO + servo_copy()) as amplifier:
    result = amplifier.trim(reading)
    responses = dict(result.responses)
    direction = responses[0] - responses[15]
    signs = {code: math.copysign(1, in_phase(responses[code], direction)) for code in (0, 15)}
    print_figures({"code": result.code, "sign_code0": signs[0], "sign_code15": signs[15]})
    if result.out_of_range:
        sys.exit(f"no null in range: codes 0 and 15 give the same sign, and the search stopped at code {result.code}")

    rejection = amplifier.rejection_db()
    servo = {code: amplifier.servo_share_ma(code) for code in (0, 15)}

    # Production code, held at the corner
    # Where the corner is the production condition, a second search would repeat the first one exactly.
    if (corner["vdd"], corner["temp"]) == (PRODUCTION["vdd"], PRODUCTION["temp"]):
        held, held_rejection = result, rejection
    else:
        held = amplifier.production_trim(reading)
        amplifier.conditions(corner["vdd"], corner["temp"])
        held_rejection = amplifier.rejection_db()

figures = {"null_code": null_code(result), "rejection_db": rejection, "held_code": held.code,
           "held_out_of_range": int(held.out_of_range), "held_rejection_db": held_rejection,
           "servo_share_code0_ma": servo[0], "servo_share_code15_ma": servo[15]}
if os.environ.get("SIGNOFF_DIR"):
    record = {"corner": os.environ.get("SIGNOFF_CORNER", "tt"), "seed": corner["seed"], "code": result.code, **figures}
    Path(os.environ["SIGNOFF_DIR"], "cancel.json").write_text(json.dumps(record, indent=1) + "\n")
print_figures(figures)
