import dataclasses
import math
from typing import Callable, Protocol

import numpy as np

from gerlna.measure import in_phase, phasor

SHORTEST_SETTLE = 10e-6
BITS = 4
LAST_CODE = (1 << BITS) - 1


class TrimError(RuntimeError):
    pass


class Tester(Protocol):
    def set_code(self, code: int) -> None: ...

    def set_test(self, enabled: bool) -> None: ...

    def wait(self, seconds: float) -> None: ...

    def capture(self) -> tuple[np.ndarray, np.ndarray, np.ndarray]: ...


@dataclasses.dataclass(frozen=True)
class TrimResult:
    code: int
    out_of_range: bool
    signs: tuple[int, ...]  # trial signs, most significant bit first
    responses: tuple[tuple[int, complex], ...]  # (code, output over injected) in capture order


def response(capture, frequency):
    """Output phasor over injected phasor from one capture (time, injected, output)."""
    if capture is None:
        raise TrimError("the tester returned no capture")
    try:
        time, injected, output = capture
    except (TypeError, ValueError):
        raise TrimError("a capture must be (time, injected, output)") from None
    try:
        injected = np.asarray(injected, dtype=float)
        reference = phasor(time, injected, frequency)
        result = phasor(time, output, frequency) / reference if reference != 0 else None
    except (TypeError, ValueError) as error:
        raise TrimError(f"garbled capture: {error}") from None

    # The injected channel must carry the tone, or the phase reference is meaningless
    spread = math.sqrt(2) * float(np.std(injected))
    if result is None or spread == 0 or abs(reference) < 0.5 * spread:
        raise TrimError(f"the injected signal holds no tone at {frequency:g} Hz")
    return complex(result)


def search(read: Callable[[int], complex]) -> TrimResult:
    """Binary search for the code nearest the null, on read(code), the response at a code as a phasor.

    The caller sets the code found; read may leave any code set.
    """
    responses = []

    def measure(code):
        value = read(code)
        try:
            value = complex(value)
        except (TypeError, ValueError):
            raise TrimError(f"the response at code {code} is not a phasor: {value!r}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise TrimError(f"the response at code {code} is {value}")
        responses.append((code, value))
        return value

    # Direction of a rising code, which also absorbs any cable delay
    lowest = measure(0)
    highest = measure(LAST_CODE)
    direction = lowest - highest
    if direction == 0:
        raise TrimError("codes 0 and 15 give the same response, so the trim has no effect")

    def sign(value):
        return 1 if in_phase(value, direction) > 0 else -1

    if sign(lowest) == sign(highest):
        code = LAST_CODE if sign(lowest) > 0 else 0
        return TrimResult(code, True, (), tuple(responses))

    # Successive approximation, most significant bit first
    code = 0
    signs = []
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        signs.append(sign(measure(trial)))
        if signs[-1] > 0:
            code = trial

    # LAST STEP
    # The bits leave the code below the null, up to a whole step away, so the code above competes on the size
    # of its in-phase response. Both are already read: the code found is code 0 or its last positive trial, and
    # the code above is the trial of its lowest clear bit, which came out negative. A noisy second read at
    # code 15 can end the bits there, with no code above.
    if code < LAST_CODE:
        captured = dict(responses)
        if abs(in_phase(captured[code + 1], direction)) < abs(in_phase(captured[code], direction)):
            code += 1
    return TrimResult(code, False, tuple(signs), tuple(responses))


def null_code(result: TrimResult) -> float:
    """Fractional code of the null, interpolated on the in-phase responses of the two read codes beside it."""
    if result.out_of_range:
        raise TrimError(f"the search found no null in range and stopped at code {result.code}")
    responses = dict(result.responses)
    if 0 not in responses or LAST_CODE not in responses:
        raise TrimError("the search result holds no responses at codes 0 and 15")
    direction = responses[0] - responses[LAST_CODE]
    side = {code: in_phase(value, direction) for code, value in responses.items()}
    for below in (result.code - 1, result.code):
        above = below + 1
        if below in side and above in side and side[below] > 0 >= side[above]:
            return below + side[below] / (side[below] - side[above])
    raise TrimError(f"the codes read do not bracket the null beside code {result.code}")


# The default wait is 20 us because 10 us left the servo short of settled after the step from code 0
# to code 15 at slow_hot and slow_cold, and the sign at code 15 came out wrong.
def trim(tester: Tester, frequency=30e6, settle=20e-6) -> TrimResult:
    """The search on a tester's captures, each taken after settle at its code with the test port enabled."""
    settle = float(settle)
    if not settle >= SHORTEST_SETTLE:
        raise ValueError(f"settle must be at least {SHORTEST_SETTLE:g} s, not {settle:g} s")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, not {frequency}")

    def read(code):
        tester.set_code(code)
        tester.wait(settle)
        return response(tester.capture(), frequency)

    tester.set_test(True)
    try:
        tester.wait(settle)
        result = search(read)
        tester.set_code(result.code)
        return result
    finally:
        tester.set_test(False)
