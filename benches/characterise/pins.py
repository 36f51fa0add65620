import json
import os
from pathlib import Path

import numpy as np

from gerlna.bench import MACRO, Amplifier, corner_from_environment, print_figures
from gerlna.ngspice import SimulationError
from gerlna.response import capacitance_from_ac

PIN_FREQUENCY = 10e6
OUTPUT_FREQUENCY = 30e6
LOAD_RESISTANCE = 5e3  # rl of the bench
LOAD_CAPACITANCE = 2e-12  # cl of the bench

# Each control pin is driven through 1 kohm from its source, so the source's current is the pin's
SOURCES = {"trim3": "vt3", "trim2": "vt2", "trim1": "vt1", "trim0": "vt0", "en": "ven", "test_en": "vtest"}

# A 1 A AC current into out, off until the impedance is read
body = MACRO + "iprobe 0 out dc 0 ac 0\n"

corner = corner_from_environment()
folder = Path(os.environ.get("SIGNOFF_DIR") or "build/characterise/pins")
folder.mkdir(parents=True, exist_ok=True)


def pin_capacitance(amplifier, pin):
    source = SOURCES[pin]
    amplifier.session.alter(source, acmag=1.0)
    try:
        amplifier.session.ac(PIN_FREQUENCY, PIN_FREQUENCY, 1, "lin")
        current = -complex(amplifier.session.vector(f"{source}#branch")[0])
        voltage = complex(amplifier.session.vector(f"v({pin})")[0])
    finally:
        amplifier.session.alter(source, acmag=0.0)
    return capacitance_from_ac(current, voltage, PIN_FREQUENCY)


def set_pin(amplifier, pin, high, code):
    if pin.startswith("trim"):
        bit = 1 << int(pin[-1])
        amplifier.set_code(code | bit if high else code & ~bit)
    elif pin == "en":
        amplifier.session.alter("ven", dc=amplifier.vdd if high else 0.0)
    else:
        amplifier.set_test(high)


def rest(amplifier, code):
    amplifier.set_code(code)
    amplifier.session.alter("ven", dc=amplifier.vdd)
    amplifier.set_test(False)


def output_impedance(amplifier):
    amplifier.session.alter("iprobe", acmag=1.0)
    try:
        amplifier.session.ac(OUTPUT_FREQUENCY, OUTPUT_FREQUENCY, 1, "lin")
        return complex(amplifier.session.vector("v(out)")[0])
    finally:
        amplifier.session.alter("iprobe", acmag=0.0)


low_ff, high_ff = {}, {}
with Amplifier("gerlna control pin capacitance and output impedance at the production-trim code", corner,
               folder=folder, body=body) as amplifier:
    result = amplifier.production_trim("ac")

    # Code held, then the corner's own supply and temperature
    amplifier.conditions(corner["vdd"], corner["temp"])
    rest(amplifier, result.code)
    amplifier.session.alter("vs", acmag=0.0)

    # Control pins, each low then high
    for pin in SOURCES:
        for high, store in ((False, low_ff), (True, high_ff)):
            set_pin(amplifier, pin, high, result.code)
            store[pin] = pin_capacitance(amplifier, pin) * 1e15
        rest(amplifier, result.code)

    # Output impedance, EMF zeroed, with the load and then without it
    loaded = output_impedance(amplifier)
    amplifier.session.alter("rl", 1e12)
    amplifier.session.alter("cl", 0.0)
    unloaded = output_impedance(amplifier)

pin_ff = {pin: max(low_ff[pin], high_ff[pin]) for pin in SOURCES}
if not all(value > 0 for value in pin_ff.values()):
    raise SimulationError(f"a pin reads no capacitance: {pin_ff}")

# The load taken out of the loaded reading, with the operating point of the application
load_admittance = 1 / LOAD_RESISTANCE + 2j * np.pi * OUTPUT_FREQUENCY * LOAD_CAPACITANCE
from_loaded = 1 / (1 / loaded - load_admittance)

(folder / "pins.json").write_text(json.dumps({
    "code": result.code,
    "out_of_range": result.out_of_range,
    "pin_capacitance_ff": pin_ff,
    "pin_capacitance_low_ff": low_ff,
    "pin_capacitance_high_ff": high_ff,
    "pin_frequency_hz": PIN_FREQUENCY,
    "out_frequency_hz": OUTPUT_FREQUENCY,
    "out_impedance_ohm": abs(unloaded),
    "out_impedance_real_ohm": unloaded.real,
    "out_impedance_imag_ohm": unloaded.imag,
    "out_resistance_loaded_ohm": abs(loaded),
    "out_impedance_loaded_real_ohm": loaded.real,
    "out_impedance_loaded_imag_ohm": loaded.imag,
    "out_impedance_from_loaded_ohm": abs(from_loaded),
    "method": {
        "pin_capacitance": (f"Each control pin is driven through the bench's 1 kohm from a source with a 1 V AC "
                            f"component at {PIN_FREQUENCY / 1e6:g} MHz, and the capacitance is the imaginary part "
                            "of the source current over the pin voltage divided by 2 pi f, taken with the pin low "
                            "and high while the others hold the code, en high and test_en low, and the larger "
                            "value is given."),
        "out_impedance": (f"A 1 A AC current at {OUTPUT_FREQUENCY / 1e6:g} MHz is driven into out with the EMF "
                          "at zero and the 400 ohm source and 1 nF coupling capacitor in place, and the impedance "
                          "is v(out) over it, first with the 5 kohm and 2 pF load and then with both removed and "
                          "the operating point found again."),
    },
}))

print_figures({
    "code": result.code,
    "out_of_range": int(result.out_of_range),
    **{f"{pin}_ff": value for pin, value in pin_ff.items()},
    "out_impedance_ohm": abs(unloaded),
    "out_impedance_real_ohm": unloaded.real,
    "out_impedance_imag_ohm": unloaded.imag,
    "out_resistance_loaded_ohm": abs(loaded),
    "out_impedance_from_loaded_ohm": abs(from_loaded),
})
