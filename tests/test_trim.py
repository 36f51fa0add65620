import math

import numpy as np
import pytest

from gerlna.trim import TrimError, TrimResult, response, trim

FREQUENCY = 30e6
DELAYS = [0.0, 5e-9, 10e-9, 20e-9, 33.3e-9]


def gain(code, low=0.65, high=1.35):
    """A(code) of a DAC that spans low to high of A0 in a geometric law, mid-code near A0."""
    return low * (high / low) ** (code / 15)


def null_at(code):
    """A_null placed at a fractional code, so that no code sits exactly on it."""
    return gain(code)


class SyntheticTester:
    """Injected current and LNA output with r(code) = k * (A_null - A(code)), k carrying a cable delay."""

    def __init__(self, null, delay=0.0, law=gain, quadrature=0.02, noise=1e-4, seed=5):
        self.null = null
        self.law = law
        self.coupling = 0.8 * np.exp(-2j * np.pi * FREQUENCY * delay)
        self.quadrature = quadrature
        self.noise = noise
        self.rng = np.random.default_rng(seed)
        self.code = None
        self.test = False
        self.settled = 0.0
        self.events = []
        self.captures = 0
        self.garble_at = None
        self.garble = None

    def set_code(self, code):
        assert isinstance(code, int) and 0 <= code <= 15
        self.code = code
        self.settled = 0.0
        self.events.append(("code", code))

    def set_test(self, enabled):
        self.test = enabled
        self.settled = 0.0
        self.events.append(("test", enabled))

    def wait(self, seconds):
        self.settled += seconds
        self.events.append(("wait", seconds))

    def capture(self):
        assert self.test and self.settled >= 10e-6, "captured before the test path settled"
        self.captures += 1
        steps = self.rng.uniform(0.4, 1.6, 3000) / FREQUENCY / 50
        time = 30e-6 + np.cumsum(steps)
        phase = 2 * np.pi * FREQUENCY * time + 0.7
        injected = 20e-6 * np.cos(phase)
        ratio = self.coupling * ((self.null - self.law(self.code)) + 1j * self.quadrature)
        output = np.real(20e-6 * 1e3 * ratio * np.exp(1j * phase)) + 0.4
        output = output + self.noise * self.rng.standard_normal(time.size)
        if self.captures == self.garble_at:
            return self.garble(time, injected, output)
        return time, injected, output


# SEARCH

@pytest.mark.parametrize("delay", DELAYS)
@pytest.mark.parametrize("null", [0.4, 3.3, 7.5, 8.2, 11.7, 14.6])
def test_search_finds_the_code_below_the_null(null, delay):
    tester = SyntheticTester(null_at(null), delay)
    result = trim(tester, FREQUENCY)
    assert isinstance(result, TrimResult)
    assert result.code == math.floor(null)
    assert not result.out_of_range
    assert len(result.signs) == 4
    assert tester.captures == 6


@pytest.mark.parametrize("delay", DELAYS)
@pytest.mark.parametrize("null, code", [(-0.6, 0), (-3.0, 0), (15.4, 15), (19.0, 15)])
def test_null_outside_the_range_sets_the_flag(null, code, delay):
    tester = SyntheticTester(null_at(null), delay)
    result = trim(tester, FREQUENCY)
    assert result.out_of_range
    assert result.code == code
    assert tester.events[-2:] == [("code", code), ("test", False)]


def test_signs_follow_the_bits():
    tester = SyntheticTester(null_at(10.5))
    result = trim(tester, FREQUENCY)
    assert result.code == 10
    assert result.signs == (1, -1, 1, -1)
    assert [code for code, _ in result.responses] == [0, 15, 8, 12, 10, 11]


def test_a_convex_law_is_searched_on_its_own_steps():
    def law(code):
        return 0.7 + 0.02 * code + 0.0015 * code ** 2

    for null in (2.5, 9.4, 13.9):
        tester = SyntheticTester(law(null), 15e-9, law=law)
        assert trim(tester, FREQUENCY).code == math.floor(null)


def test_cable_delay_would_fool_a_search_referred_to_the_injected_current():
    tester = SyntheticTester(null_at(7.5), delay=10e-9)
    tester.set_test(True)
    tester.wait(10e-6)
    tester.set_code(0)
    tester.wait(10e-6)
    below_null = response(tester.capture(), FREQUENCY)
    assert below_null.real < 0  # the naive sign says "above the null"
    assert trim(SyntheticTester(null_at(7.5), delay=10e-9), FREQUENCY).code == 7


# TESTER PROTOCOL

def test_sequence_waits_and_holds_the_code():
    tester = SyntheticTester(null_at(5.5))
    result = trim(tester, FREQUENCY, settle=12e-6)
    events = tester.events
    assert events[:2] == [("test", True), ("wait", 12e-6)]
    assert events[-2:] == [("code", 5), ("test", False)]
    codes = [value for kind, value in events if kind == "code"]
    assert codes[:2] == [0, 15]
    assert all(value == 12e-6 for kind, value in events if kind == "wait")
    assert result.code == 5


def test_settle_below_ten_microseconds_is_refused():
    tester = SyntheticTester(null_at(7.5))
    with pytest.raises(ValueError):
        trim(tester, FREQUENCY, settle=9.9e-6)
    assert tester.events == []


def nan_output(time, injected, output):
    output = output.copy()
    output[100] = np.nan
    return time, injected, output


GARBLES = {
    "missing": lambda time, injected, output: None,
    "nan": nan_output,
    "short_output": lambda time, injected, output: (time, injected, output[:-5]),
    "under_one_period": lambda time, injected, output: (time[:30], injected[:30], output[:30]),
    "no_injected_signal": lambda time, injected, output: (time, 0 * injected, output),
    "injected_is_noise": lambda time, injected, output: (time, np.random.default_rng(1).standard_normal(time.size), output),
    "two_channels": lambda time, injected, output: (time, injected),
    "empty": lambda time, injected, output: (np.array([]), np.array([]), np.array([])),
}


@pytest.mark.parametrize("capture", [1, 3, 6])
@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_capture_raises_and_yields_no_code(garble, capture):
    tester = SyntheticTester(null_at(6.5))
    tester.garble_at = capture
    tester.garble = GARBLES[garble]
    with pytest.raises(TrimError):
        trim(tester, FREQUENCY)
    assert tester.events[-1] == ("test", False)
    assert tester.captures == capture
