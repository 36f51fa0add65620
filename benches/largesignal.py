import os

from gerlna.bench import Amplifier, corner_from_environment, print_figures, search_reading

reading = search_reading()

corner = corner_from_environment()
with Amplifier("gerlna gain for a 20 mV and a 2 mV peak 30 MHz EMF at the production-trim code", corner,
               folder=os.environ.get("SIGNOFF_DIR")) as amplifier:
    result = amplifier.production_trim(reading)
    amplifier.conditions(corner["vdd"], corner["temp"])
    large = amplifier.tone_gain(0.02)
    small = amplifier.tone_gain(0.002)

print_figures({
    "code": result.code,
    "gain_20mv_db": large,
    "gain_2mv_db": small,
    "gain_deviation_db": abs(large - small),
})
