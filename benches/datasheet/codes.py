import json
import os
from pathlib import Path

from gerlna.bench import Amplifier, corner_from_environment, print_figures
from gerlna.measure import in_phase
from gerlna.trim import LAST_CODE, null_code

corner = corner_from_environment()
folder = Path(os.environ.get("SIGNOFF_DIR") or "build/datasheet")
folder.mkdir(parents=True, exist_ok=True)
with Amplifier("gerlna injected-current response against the trim code at 30 MHz, production conditions",
               corner, folder=folder) as amplifier:
    result = amplifier.production_trim("ac")
    responses = {code: amplifier.code_response(code) for code in range(LAST_CODE + 1)}

# IN-PHASE PART ALONG CODE 0 MINUS CODE 15
direction = responses[0] - responses[LAST_CODE]
along = [in_phase(responses[code], direction) for code in range(LAST_CODE + 1)]

# NULL BETWEEN THE CODES
# The search's own codes bracket the null; a result out of range has none.
null = None if result.out_of_range else null_code(result)

(folder / "codes.json").write_text(json.dumps({
    "code": result.code,
    "out_of_range": result.out_of_range,
    "codes": list(range(LAST_CODE + 1)),
    "in_phase": along,
    "real": [responses[code].real for code in range(LAST_CODE + 1)],
    "imag": [responses[code].imag for code in range(LAST_CODE + 1)],
    "search": [[code, value.real, value.imag] for code, value in result.responses],
    "null_code": null,
}))
print_figures({"code": result.code, "out_of_range": int(result.out_of_range)})
if null is None:
    raise SystemExit("the in-phase response does not change sign between codes 0 and 15")
print_figures({"null_code": null})
