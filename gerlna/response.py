import math

import numpy as np
from scipy.constants import Boltzmann


# CHECKS

def _curve(axis, values, what):
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise ValueError(f"{what} needs at least two points on a one-dimensional axis")
    if values.shape != axis.shape:
        raise ValueError(f"{what} has {values.size} values against {axis.size} points")
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(values))):
        raise ValueError(f"{what} holds NaN or infinite values")
    if not np.all(np.diff(axis) > 0):
        raise ValueError(f"the axis of {what} is not strictly increasing")
    return axis, values


def _crossing(x0, y0, x1, y1, level):
    return x0 + (level - y0) / (y1 - y0) * (x1 - x0)


# BAND EDGES

def band_edges(frequency, gain_db, drop=3.0, reference=None):
    """Peak gain, its frequency and the edges where the gain first falls drop dB under it on either side.

    Each edge is interpolated linearly in dB against log frequency, and is None when the gain stays within
    drop of the peak to that end of the sweep. With a reference frequency, the point nearest it stands in for
    the peak.
    """
    frequency, gain = _curve(frequency, gain_db, "the gain")
    if np.any(frequency <= 0):
        raise ValueError("the frequencies must be positive")
    if not drop > 0:
        raise ValueError(f"the drop must be positive, not {drop}")
    logarithm = np.log10(frequency)
    if reference is None:
        peak = int(np.argmax(gain))
    else:
        peak = int(np.argmin(np.abs(logarithm - math.log10(reference))))
    level = gain[peak] - drop

    low = None
    below = np.flatnonzero(gain[:peak] < level)
    if below.size:
        index = below[-1]
        low = 10 ** _crossing(logarithm[index], gain[index], logarithm[index + 1], gain[index + 1], level)

    high = None
    above = np.flatnonzero(gain[peak:] < level)
    if above.size:
        index = peak + above[0]
        high = 10 ** _crossing(logarithm[index - 1], gain[index - 1], logarithm[index], gain[index], level)

    return float(gain[peak]), float(frequency[peak]), low, high


# LARGEST PASSING LOAD

def largest_passing(values, figures, limit):
    """Largest value up to which every figure stays at or under limit, from the first value on.

    Returns (value, at_end): value is interpolated linearly at the first crossing, None when the first
    figure already fails, and the last value with at_end True when none fails.
    """
    values, figures = _curve(values, figures, "the figures")
    limit = float(limit)
    if not math.isfinite(limit):
        raise ValueError(f"the limit must be finite, not {limit}")
    failing = np.flatnonzero(figures > limit)
    if failing.size == 0:
        return float(values[-1]), True
    index = failing[0]
    if index == 0:
        return None, False
    return float(_crossing(values[index - 1], figures[index - 1], values[index], figures[index], limit)), False


# NOISE DENSITIES

def thermal_density(resistance, temperature_c):
    """Open-circuit thermal noise of a resistor, sqrt(4kTR), in V/sqrt(Hz)."""
    resistance = float(resistance)
    temperature = float(temperature_c) + 273.15
    if not (math.isfinite(resistance) and resistance > 0):
        raise ValueError(f"the resistance must be positive and finite, not {resistance}")
    if not (math.isfinite(temperature) and temperature > 0):
        raise ValueError(f"temperature {temperature_c} C is below absolute zero")
    return math.sqrt(4 * Boltzmann * temperature * resistance)


def refer_density(output_density, gain):
    """Output noise density referred to an input through the complex or magnitude gain to the output."""
    density = np.asarray(output_density)
    gain = np.asarray(gain)
    if density.shape != gain.shape or density.size == 0:
        raise ValueError(f"the density has shape {density.shape} against the gain's {gain.shape}")
    if np.iscomplexobj(density) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the output density must be real, finite and not negative")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ValueError("the gain must be finite and not zero")
    return density.astype(float) / np.abs(gain)


def excess_density(total, source, tolerance=1e-6):
    """sqrt(total^2 - source^2): the amplifier's own density once the source's is taken out."""
    total = np.asarray(total, dtype=float)
    source = np.broadcast_to(np.asarray(source, dtype=float), total.shape)
    if total.size == 0 or not (np.all(np.isfinite(total)) and np.all(np.isfinite(source))):
        raise ValueError("the densities must be finite")
    if np.any(source < 0) or np.any(total < 0):
        raise ValueError("a density is negative")

    # A total under the source's own noise means the source is not the one simulated
    if np.any(total ** 2 < source ** 2 * (1 - tolerance)):
        raise ValueError("the total density is below the source's own")
    return np.sqrt(np.maximum(total ** 2 - source ** 2, 0.0))


# PIN CAPACITANCE

def capacitance_from_ac(current, voltage, frequency):
    """Capacitance of a pin from the AC current into it and its AC voltage, Im(I/V)/(2 pi f), in F."""
    current = np.asarray(current, dtype=complex)
    voltage = np.asarray(voltage, dtype=complex)
    frequency = np.asarray(frequency, dtype=float)
    if current.shape != voltage.shape:
        raise ValueError(f"the current has shape {current.shape} against the voltage's {voltage.shape}")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage)) and np.all(np.isfinite(frequency))):
        raise ValueError("the AC data hold NaN or infinite values")
    if np.any(voltage == 0):
        raise ValueError("the pin voltage is zero at some point")
    if np.any(frequency <= 0):
        raise ValueError("the frequency must be positive")
    result = np.imag(current / voltage) / (2 * np.pi * frequency)
    return float(result) if result.ndim == 0 else result
