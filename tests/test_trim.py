
import numpy as np
import pytest

from gerlna.trim import TrimError, TrimResult, null_code, response, search, trim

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
@pytest.mark.parametrize("null, code", [(0.4, 0), (3.3, 3), (7.7, 8), (8.2, 8), (11.7, 12), (14.6, 15)])
def test_search_finds_the_code_nearest_the_null(null, code, delay):
    tester = SyntheticTester(null_at(null), delay)
    result = trim(tester, FREQUENCY)
    assert isinstance(result, TrimResult)
    assert result.code == code
    assert not result.out_of_range
    assert len(result.signs) == 4
    assert tester.captures == 6
    assert tester.events[-2:] == [("code", code), ("test", False)]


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

    for null, code in ((2.5, 2), (9.4, 9), (13.6, 14)):
        tester = SyntheticTester(law(null), 15e-9, law=law)
        assert trim(tester, FREQUENCY).code == code


def test_cable_delay_would_fool_a_search_referred_to_the_injected_current():
    tester = SyntheticTester(null_at(7.5), delay=10e-9)
    tester.set_test(True)
    tester.wait(10e-6)
    tester.set_code(0)
    tester.wait(10e-6)
    below_null = response(tester.capture(), FREQUENCY)
    assert below_null.real < 0  # the naive sign says "above the null"
    assert trim(SyntheticTester(null_at(7.4), delay=10e-9), FREQUENCY).code == 7


# LAST STEP
# Field case for the last step: tt mismatch sample 18 landed at code 7 (23.8 dB of rejection) while code 8
# gives 32.8 dB, because its capture at code 8 read a small negative in-phase response.

def phasor_law(null, law=gain, delay=10e-9, quadrature=0.02):
    rotation = 0.8 * np.exp(-2j * np.pi * FREQUENCY * delay)

    def read(code):
        read.codes.append(code)
        return rotation * ((null - law(code)) + 1j * quadrature)

    read.codes = []
    return read


def bits_code(signs):
    """The code that the four signs alone give, before the last step."""
    return sum(1 << bit for bit, sign in zip(reversed(range(4)), signs) if sign > 0)


@pytest.mark.parametrize("law", [gain, lambda code: 0.7 + 0.05 * code], ids=["geometric", "linear"])
@pytest.mark.parametrize("code", [1, 7, 8, 13])
def test_last_step_keeps_the_smaller_of_the_two_codes(law, code):
    # Just above the code: the bits find it and it stays
    above = search(phasor_law(law(code) + 0.1 * (law(code + 1) - law(code)), law))
    assert above.code == code
    assert bits_code(above.signs) == code

    # Just below the code: the bits find the code under it, and the last step moves up
    read = phasor_law(law(code) - 0.1 * (law(code) - law(code - 1)), law)
    below = search(read)
    assert below.code == code
    assert bits_code(below.signs) == code - 1
    assert read.codes[:2] == [0, 15] and len(read.codes) == 6


def test_last_step_moves_up_when_the_sign_at_the_code_above_is_read_wrong():
    # Code 8 sits 0.2% of the span below the null, but its reading carries -0.5% of error
    span = gain(0) - gain(15)
    truth = phasor_law(gain(8) + 0.002 * abs(span))

    def read(code):
        error = -0.005 * abs(span) * 0.8 * np.exp(-2j * np.pi * FREQUENCY * 10e-9) if code == 8 else 0
        return truth(code) + error

    result = search(read)
    assert bits_code(result.signs) == 7
    assert result.code == 8


def test_a_second_read_at_code_15_that_turns_positive_ends_there():
    reads = {15: [complex(-0.1, 0), complex(0.02, 0)]}
    result = search(lambda code: reads[code].pop(0) if code in reads else complex(14.7 - code, 0))
    assert result.signs == (1, 1, 1, 1)
    assert result.code == 15
    assert not result.out_of_range


def test_last_step_on_equal_sizes_keeps_the_code_found():
    result = search(lambda code: complex(7.5 - code, 0.3))
    assert result.code == 7


def test_search_takes_the_same_code_from_captures_and_from_phasors():
    for null in (0.3, 2.9, 6.1, 7.9, 9.5, 12.2, 14.8, -1.0, 16.0):
        tester = SyntheticTester(null_at(null), 20e-9)
        captured = trim(tester, FREQUENCY)
        computed = search(phasor_law(null_at(null), delay=20e-9))
        assert (captured.code, captured.signs, captured.out_of_range) == \
            (computed.code, computed.signs, computed.out_of_range)
        assert [code for code, _ in captured.responses] == [code for code, _ in computed.responses]


@pytest.mark.parametrize("reading", [None, "garbled", float("nan"), complex(0, float("inf")), [1, 2]])
def test_search_refuses_a_read_that_is_no_phasor(reading):
    with pytest.raises(TrimError):
        search(lambda code: reading if code == 15 else complex(1, 0))


def test_search_refuses_a_trim_with_no_effect():
    with pytest.raises(TrimError):
        search(lambda code: complex(0.5, 0.1))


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


# FRACTIONAL NULL

def linear_read(null, turn=0.9 - 0.4j):
    """A response linear in code, zero at a fractional null."""
    return lambda code: turn * (null - code)


@pytest.mark.parametrize("null", [0.3, 6.3, 6.7, 7.5, 14.2])
def test_null_code_interpolates_a_linear_law_exactly(null):
    assert null_code(search(linear_read(null))) == pytest.approx(null, abs=1e-9)


def test_null_code_of_the_geometric_law_lies_within_its_bracket():
    result = search(lambda code: null_at(7.7) - gain(code))
    assert 7 < null_code(result) < 8
    assert null_code(result) == pytest.approx(7.7, abs=0.02)


def test_null_code_refuses_a_null_out_of_range():
    with pytest.raises(TrimError, match="no null"):
        null_code(search(linear_read(-2.0)))


def test_null_code_refuses_reads_that_do_not_bracket_the_null():
    result = search(linear_read(6.3))
    unbracketed = TrimResult(result.code, False, result.signs,
                             tuple((code, value) for code, value in result.responses if code != 7))
    with pytest.raises(TrimError, match="bracket"):
        null_code(unbracketed)
