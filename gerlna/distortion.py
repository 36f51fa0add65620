import math

import numpy as np

from gerlna import measure

# Growth of the gain drop with level, assumed while only one point has compressed. On the extracted core the
# drop grew as the level to the power 2.7 to 5.3 from 20 to 50 mV (tt and slow_hot).
SMALL_SIGNAL_ORDER = 3.0


def _points(levels, drops):
    levels = np.asarray(levels, dtype=float)
    drops = np.asarray(drops, dtype=float)
    if levels.ndim != 1 or levels.shape != drops.shape or levels.size == 0:
        raise ValueError("levels and drops must be one-dimensional, of the same length and not empty")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(drops))):
        raise ValueError("the levels or drops hold NaN or infinite values")
    if np.any(levels <= 0):
        raise ValueError("every level must be positive")
    order = np.argsort(levels)
    levels, drops = levels[order], drops[order]
    if np.any(np.diff(levels) == 0):
        raise ValueError("a level is given twice")
    return levels, drops


def _between(low, high, target):
    """Level where the drop reaches target between two points (level, drop) that bracket it.

    A power law through both points where both drops are positive, else a straight line in log level.
    """
    (low_level, low_drop), (high_level, high_drop) = low, high
    if low_drop > 0 and high_drop > 0:
        share = math.log(target / low_drop) / math.log(high_drop / low_drop)
    else:
        share = (target - low_drop) / (high_drop - low_drop)
    return math.exp(math.log(low_level) + share * math.log(high_level / low_level))


# COMPRESSION

def gain_drop_db(gains_db, reference_db):
    """Drop of each gain under the small-signal gain, positive where the gain has compressed."""
    return reference_db - np.asarray(gains_db, dtype=float)


def compression_level(levels, drops, target=1.0):
    """Lowest level at which the drop, interpolated between the points around it, reaches target.

    None when no point reaches target.
    """
    levels, drops = _points(levels, drops)
    reached = np.flatnonzero(drops >= target)
    if reached.size == 0:
        return None
    index = reached[0]
    if index == 0:
        if drops[0] == target:
            return float(levels[0])
        raise ValueError(f"the lowest level {levels[0]:g} is already {drops[0]:g} dB down, above {target:g} dB")
    return _between((levels[index - 1], drops[index - 1]), (levels[index], drops[index]), target)


def compression_estimate(levels, drops, target=1.0):
    """Level of the drop of target from a few points: interpolated inside a bracket where one exists, else
    extrapolated as a power law through the two compressed points nearest to target."""
    levels, drops = _points(levels, drops)
    level = compression_level(levels, drops, target)
    if level is not None:
        return level
    compressed = np.flatnonzero(drops > 0)
    if compressed.size < 2:
        raise ValueError("an extrapolation needs two levels that have compressed")
    low, high = compressed[-2], compressed[-1]
    if drops[high] <= drops[low]:
        raise ValueError("the drop does not grow between the two highest levels")
    return _between((levels[low], drops[low]), (levels[high], drops[high]), target)


def next_level(levels, drops, target=1.0, widest=2.0):
    """Next level of a search for the drop of target: inside the bracket where one exists, else above.

    Without a bracket the drop is extrapolated as a power law through the two highest points that have
    compressed, or as SMALL_SIGNAL_ORDER through the only one, and the step is kept from 1.1 to widest
    times the highest level.
    """
    levels, drops = _points(levels, drops)
    if widest <= 1.1:
        raise ValueError(f"widest must exceed 1.1, not {widest}")
    reached = np.flatnonzero(drops >= target)
    if reached.size:
        index = reached[0]
        if index == 0:
            return float(levels[0]) / widest
        return _between((levels[index - 1], drops[index - 1]), (levels[index], drops[index]), target)

    top = levels[-1]
    compressed = np.flatnonzero(drops > 0)
    if compressed.size >= 2:
        low, high = compressed[-2], compressed[-1]
        order = math.log(drops[high] / drops[low]) / math.log(levels[high] / levels[low])
    elif compressed.size == 1:
        high, order = compressed[-1], SMALL_SIGNAL_ORDER
    else:
        return float(top * widest)
    if order <= 0:
        return float(top * widest)
    guess = levels[high] * (target / drops[high]) ** (1 / order)
    return float(min(max(guess, 1.1 * top), widest * top))


# TWO-TONE INTERCEPT

def line_dbv(time, signal, frequencies, start, window):
    """Peak amplitude in dBV of each line of frequencies over window seconds from start.

    Every line must fall on a whole number of periods in the window, so that each reads no leakage from the
    others.
    """
    window = float(window)
    if not math.isfinite(window) or window <= 0:
        raise ValueError(f"the window must be positive, not {window}")
    result = []
    for frequency in frequencies:
        periods = frequency * window
        whole = round(periods)
        if whole < 1 or abs(periods - whole) > 1e-6 * periods:
            raise ValueError(f"{frequency:g} Hz makes {periods:.6g} periods in the window, not a whole number")
        amplitude = abs(measure.phasor(time, signal, frequency, start, whole))
        if amplitude == 0:
            raise ValueError(f"the line at {frequency:g} Hz is exactly zero")
        result.append(20 * math.log10(amplitude))
    return np.array(result)


def slope(levels, values_db):
    """Least-squares slope of values_db against the levels in dB, in dB/dB."""
    levels = np.asarray(levels, dtype=float)
    values_db = np.asarray(values_db, dtype=float)
    if levels.ndim != 1 or levels.shape != values_db.shape or levels.size < 2:
        raise ValueError("a slope needs two or more levels, each with one value")
    if np.any(levels <= 0) or not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values_db))):
        raise ValueError("the levels must be positive and every value finite")
    level_db = 20 * np.log10(levels)
    if np.ptp(level_db) == 0:
        raise ValueError("a slope needs two different levels")
    return float(np.polyfit(level_db, values_db, 1)[0])


def third_order_intercept(level, fundamental_dbv, im3_dbv):
    """Input level (V peak) and output (dBV) of the intercept, from one level on slopes of 1 and 3."""
    level = float(level)
    if not math.isfinite(level) or level <= 0:
        raise ValueError(f"the level must be positive, not {level}")
    if not (math.isfinite(fundamental_dbv) and math.isfinite(im3_dbv)):
        raise ValueError("the line amplitudes must be finite")
    if im3_dbv >= fundamental_dbv:
        raise ValueError("the third-order product is not below the fundamental")
    rise = (fundamental_dbv - im3_dbv) / 2
    return level * 10 ** (rise / 20), fundamental_dbv + rise


def available_power_dbm(peak, resistance):
    """Available power of a source of peak EMF behind resistance, in dBm."""
    peak = float(peak)
    resistance = float(resistance)
    if not (peak > 0 and resistance > 0 and math.isfinite(peak) and math.isfinite(resistance)):
        raise ValueError("the EMF and the resistance must be positive and finite")
    return 10 * math.log10(peak ** 2 / (8 * resistance) / 1e-3)
