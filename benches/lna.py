import os

from gerlna.bench import BAND, Amplifier, corner_from_environment, print_figures, search_reading
from gerlna.measure import figure_of_merit

reading = search_reading()

corner = corner_from_environment()
with Amplifier("gerlna production trim, then gain, noise figure and input match", corner,
               folder=os.environ.get("SIGNOFF_DIR")) as amplifier:
    result = amplifier.production_trim(reading)

    # Code held, then the corner's own supply and temperature
    amplifier.conditions(corner["vdd"], corner["temp"])
    frequency, gain, s11 = amplifier.small_signal()
    _, noise_figure = amplifier.noise_figure(*BAND)
    _, noise_figure_1mhz = amplifier.noise_figure(1e6, 1e6, 1, "lin")
    _, noise_figure_30mhz = amplifier.noise_figure(30e6, 30e6, 1, "lin")
    supply_current = amplifier.supply_current_ma()

print_figures({
    "code": result.code,
    "out_of_range": int(result.out_of_range),
    "gain_min_db": gain.min(),
    "gain_10mhz_db": gain[0],
    "gain_100mhz_db": gain[-1],
    "nf_max_db": noise_figure.max(),
    "nf_30mhz_db": noise_figure_30mhz[0],
    "nf_1mhz_db": noise_figure_1mhz[0],
    "s11_max_db": s11.max(),
    "idd_ma": supply_current,
    "fom_per_mw": figure_of_merit(gain, noise_figure, supply_current, corner["vdd"], BAND),
})
