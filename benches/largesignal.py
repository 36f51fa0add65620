import os

from gerlna import distortion
from gerlna.bench import Amplifier, corner_from_environment, print_figures, search_reading

# 1 DB POINT SEARCH
# Two more tone runs after the 20 mV one, each at a level found from the points so far, and the 1 dB level
# interpolated or extrapolated from the two points nearest it. Every run is read in the settled window.
SEARCH_RUNS = 2
WIDEST_STEP = 2.5

# The 2 mV reference keeps a short run. Its gain read the same within 0.002 dB from 1 us to 9 us after the tone
# starts (extraction, tt and slow_cold), since so small a tone leaves out's DC where it is.
SMALL_SKIP = 30

reading = search_reading()

corner = corner_from_environment()
with Amplifier("gerlna gain for a 20 mV and a 2 mV peak 30 MHz EMF at the production-trim code", corner,
               folder=os.environ.get("SIGNOFF_DIR")) as amplifier:
    result = amplifier.production_trim(reading)
    amplifier.conditions(corner["vdd"], corner["temp"])
    large = amplifier.tone_gain(0.02)
    small = amplifier.tone_gain(0.002, skip=SMALL_SKIP)

    levels, drops = [0.002, 0.02], [0.0, small - large]
    for _ in range(SEARCH_RUNS):
        level = distortion.next_level(levels, drops, widest=WIDEST_STEP)
        levels.append(level)
        drops.append(small - amplifier.tone_gain(level))

one_db = distortion.compression_estimate(levels, drops)

print_figures({
    "code": result.code,
    "gain_20mv_db": large,
    "gain_2mv_db": small,
    "gain_deviation_db": abs(large - small),
    "emf_1db_mv": one_db * 1e3,
})
