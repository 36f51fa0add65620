import dataclasses
import math
from typing import Protocol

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


# The default wait is 20 us because 10 us left the servo short of settled after the step from code 0
# to code 15 at slow_hot and slow_cold, and the sign at code 15 came out wrong.
def trim(tester: Tester, frequency=30e6, settle=20e-6) -> TrimResult:
    settle = float(settle)
    if not settle >= SHORTEST_SETTLE:
        raise ValueError(f"settle must be at least {SHORTEST_SETTLE:g} s, not {settle:g} s")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, not {frequency}")

    responses = []

    def measure(code):
        tester.set_code(code)
        tester.wait(settle)
        result = response(tester.capture(), frequency)
        responses.append((code, result))
        return result

    tester.set_test(True)
    try:
        tester.wait(settle)

        # Direction of a rising code, which also absorbs any cable delay
        lowest = measure(0)
        highest = measure(LAST_CODE)
        direction = lowest - highest
        if direction == 0:
            raise TrimError("codes 0 and 15 give the same response, so the trim has no effect")
        low_sign = 1 if in_phase(lowest, direction) > 0 else -1
        high_sign = 1 if in_phase(highest, direction) > 0 else -1

        if low_sign == high_sign:
            code = LAST_CODE if low_sign > 0 else 0
            tester.set_code(code)
            return TrimResult(code, True, (), tuple(responses))

        # Successive approximation, most significant bit first
        code = 0
        signs = []
        for bit in reversed(range(BITS)):
            trial = code | 1 << bit
            sign = 1 if in_phase(measure(trial), direction) > 0 else -1
            signs.append(sign)
            if sign > 0:
                code = trial

        tester.set_code(code)
        return TrimResult(code, False, tuple(signs), tuple(responses))
    finally:
        tester.set_test(False)
