import math

import numpy as np
import skrf
from scipy.interpolate import CubicSpline
from scipy.constants import Boltzmann

T0 = 290.0
SAMPLES_PER_PERIOD = 64
MOST_SAMPLES_PER_PERIOD = 4096


# CHECKS

def _waveform(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size == 0:
        raise ValueError("the time axis is empty or not one-dimensional")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal)
        if signal.shape != time.shape:
            raise ValueError(f"a signal has {signal.size} samples against {time.size} time points")
        arrays.append(signal)
    for array in (time, *arrays):
        if not np.all(np.isfinite(array)):
            raise ValueError("the waveform holds NaN or infinite samples")
    if time.size > 1 and not np.all(np.diff(time) > 0):
        raise ValueError("the time axis is not strictly increasing")
    return time, arrays


def _positive(value, what):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be positive and finite, not {value}")
    return value


# TONES

def phasor(time, signal, frequency, start=None, periods=None):
    """Complex amplitude A*exp(j*phi) of A*cos(2*pi*f*t + phi), with t the simulator's own time."""
    time, (signal,) = _waveform(time, signal)
    frequency = _positive(frequency, "the frequency")
    if np.iscomplexobj(signal):
        raise ValueError("a waveform must be real")
    signal = signal.astype(float)
    start = time[0] if start is None else float(start)
    if not math.isfinite(start) or start < time[0] or start >= time[-1]:
        raise ValueError(f"the window start {start} is outside the record {time[0]} to {time[-1]}")

    available = (time[-1] - start) * frequency
    whole = math.floor(available * (1 + 1e-9))
    if periods is None:
        periods = whole
    elif int(periods) != periods or periods < 1 or periods > whole:
        raise ValueError(f"{periods} periods asked, {available:.3f} available")
    periods = int(periods)
    if periods < 1:
        raise ValueError(f"the window holds {available:.3f} periods, less than one whole period")

    # Resampled uniformly so that the sum over whole periods is exact for a tone
    inside = (time >= start) & (time <= start + periods / frequency)
    per_period = 2 * int(np.count_nonzero(inside)) // periods
    per_period = min(max(SAMPLES_PER_PERIOD, per_period), MOST_SAMPLES_PER_PERIOD)
    points = periods * per_period
    grid = start + np.arange(points) / (per_period * frequency)
    grid = np.minimum(grid, time[-1])
    values = CubicSpline(time, signal)(grid) if time.size > 3 else np.interp(grid, time, signal)
    return 2.0 / points * np.sum(values * np.exp(-2j * np.pi * frequency * grid))


def in_phase(response, reference):
    """Component of phasor response along phasor reference, signed."""
    reference = complex(reference)
    if reference == 0 or not np.isfinite(reference):
        raise ValueError(f"the reference phasor {reference} has no direction")
    response = complex(response)
    if not np.isfinite(response):
        raise ValueError("the response phasor is not finite")
    return (response * reference.conjugate()).real / abs(reference)


# GAIN

def gain_db(output, input):
    output = np.asarray(output)
    input = np.asarray(input)
    if output.shape != input.shape:
        raise ValueError(f"output has shape {output.shape}, input {input.shape}")
    if output.size == 0:
        raise ValueError("no AC data")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(input))):
        raise ValueError("the AC data hold NaN or infinite values")
    if np.any(input == 0):
        raise ValueError("the input is zero at some point")
    result = 20 * np.log10(np.abs(output) / np.abs(input))
    return float(result) if result.ndim == 0 else result


def gain_db_transient(time, out, source, frequency, start=None):
    time, (out, source) = _waveform(time, out, source)
    reference = phasor(time, source, frequency, start)
    if abs(reference) == 0:
        raise ValueError("the source waveform has no component at the frequency")
    return 20 * math.log10(abs(phasor(time, out, frequency, start)) / abs(reference))


# NOISE

def noise_figure_db(input_noise_density, source_resistance, temperature_c):
    """NF from the input-referred density (V/sqrt(Hz)) to the EMF, source noise included at temperature_c."""
    density = np.asarray(input_noise_density)
    if density.size == 0:
        raise ValueError("no noise data")
    if np.iscomplexobj(density) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the noise density must be real, finite and not negative")
    resistance = _positive(source_resistance, "the source resistance")
    temperature = float(temperature_c) + 273.15
    if not math.isfinite(temperature) or temperature <= 0:
        raise ValueError(f"temperature {temperature_c} C is below absolute zero")

    source = 4 * Boltzmann * temperature * resistance
    factor = 1 + (density.astype(float) ** 2 - source) / (4 * Boltzmann * T0 * resistance)

    # A density under the source's own noise means the source or the temperature is not the simulated one
    if np.any(density.astype(float) ** 2 < source * (1 - 1e-6)):
        raise ValueError("the density is below the source resistor's own thermal noise")
    result = 10 * np.log10(np.maximum(factor, 1.0))
    return float(result) if result.ndim == 0 else result


# REFLECTION

def s11_db(z_in, reference=400.0):
    impedance = np.asarray(z_in, dtype=complex)
    if impedance.size == 0:
        raise ValueError("no impedance data")
    if not np.all(np.isfinite(impedance)):
        raise ValueError("the impedance holds NaN or infinite values")
    reference = _positive(reference, "the reference impedance")
    reflection = skrf.network.z2s(impedance.reshape(-1, 1, 1), reference)[:, 0, 0]
    with np.errstate(divide="ignore"):
        result = 20 * np.log10(np.abs(reflection)).reshape(impedance.shape)
    return float(result) if result.ndim == 0 else result


def s11_from_ac(v_in, i_in, reference=400.0):
    """i_in flows into the port."""
    voltage = np.asarray(v_in, dtype=complex)
    current = np.asarray(i_in, dtype=complex)
    if voltage.shape != current.shape:
        raise ValueError(f"voltage has shape {voltage.shape}, current {current.shape}")
    if np.any(current == 0):
        raise ValueError("the port current is zero at some point")
    return s11_db(voltage / current, reference)


# FIGURE OF MERIT

def figure_of_merit(gain_db, noise_figure_db, supply_current_ma, supply_voltage, band):
    """S21 (BW/fc) / (F Pdc) per mW, from the least gain and the worst noise figure over the band.

    Equation (10) of Design of a Wideband LNA for Human Body Communication (section IV), with S21 the linear
    voltage gain, F the noise factor, fc the band's centre and Pdc in mW.
    """
    noise_figure = worst(noise_figure_db, "max")
    if noise_figure < 0:
        raise ValueError(f"a noise figure of {noise_figure} dB is below 0 dB")
    try:
        start, stop = (_positive(edge, "a band edge") for edge in band)
    except TypeError:
        raise ValueError(f"the band must be two frequencies, not {band!r}") from None
    if not stop > start:
        raise ValueError(f"the band {start:g} to {stop:g} Hz is empty")
    power = _positive(supply_current_ma, "the supply current") * _positive(supply_voltage, "the supply voltage")

    gain = 10 ** (worst(gain_db, "min") / 20)
    factor = 10 ** (noise_figure / 10)
    relative_bandwidth = (stop - start) / ((start + stop) / 2)
    return gain * relative_bandwidth / (factor * power)


# SETTLING

def settling_time(time, signal, tolerance=0.01, final=None, start=0.0, hold=0.0):
    """Last time after which |signal - final| stays within tolerance*|final|, to the end of the record."""
    time, (signal,) = _waveform(time, signal)
    if np.iscomplexobj(signal):
        raise ValueError("a waveform must be real")
    tolerance = _positive(tolerance, "the tolerance")
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise ValueError(f"fewer than two samples after {start}")
    time, signal = time[window], signal[window].astype(float)
    final = signal[-1] if final is None else float(final)
    band = tolerance * abs(final)
    if not band > 0:
        raise ValueError("a relative tolerance needs a final value other than zero")

    error = np.abs(signal - final)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError(f"the signal is still outside {band:g} of {final:g} at the end of the record")

    # Band crossing by linear interpolation between the last sample out and the next one in
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - settled < hold:
        raise ValueError(f"the signal stays within the band for {time[-1] - settled:g} s only, less than {hold:g} s")
    return float(settled)


# WORST CASE

def worst(values, kind="min"):
    if kind not in ("min", "max"):
        raise ValueError(f"kind is 'min' or 'max', not {kind!r}")
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values to pick from")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is NaN or infinite")
    return float(values.min() if kind == "min" else values.max())
