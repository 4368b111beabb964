"""Closed-loop offset trim search over the sign-magnitude trim DAC."""

import dataclasses
import math

LSB_NA = 10.0
CODE_LIMIT = 15
EXTRA_READS = 3


class TrimError(RuntimeError):
    """A reading that the search can't use."""


@dataclasses.dataclass(frozen=True)
class TrimResult:
    code: int
    residual: float
    readings: tuple

    @property
    def untrimmed(self):
        return self.readings[0][1]

    def reading(self, code):
        return dict(self.readings).get(code)


def pins(code):
    """Levels of TRIM4 .. TRIM0: TRIM4 = 1 sinks (negative code), TRIM3..0 = |code| in binary."""
    if isinstance(code, bool) or not isinstance(code, int) or abs(code) > CODE_LIMIT:
        raise ValueError(f"trim code {code!r} is not a whole number within +-{CODE_LIMIT}")
    magnitude = abs(code)
    return (int(code < 0),) + tuple((magnitude >> bit) & 1 for bit in (3, 2, 1, 0))


def _nearest(value):
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def search(read):
    """Trim against read(code) -> output offset in nA (positive out of IOUT).

    The DAC adds LSB_NA * code out of the pin, so a positive offset takes a negative code. The code
    picked from the nominal LSB is only a start: a low LSB or a carry error at 7 -> 8 can leave it
    more than an LSB off, so the search steps towards zero residual and keeps the best code read.
    """
    readings = []

    def take(code):
        value = float(read(code))
        if not math.isfinite(value):
            raise TrimError(f"reading at code {code} is {value}")
        readings.append((code, value))
        return value

    offset = take(0)
    code = max(-CODE_LIMIT, min(CODE_LIMIT, -_nearest(offset / LSB_NA)))
    residual = offset if code == 0 else take(code)

    # Step until the residual changes sign
    for _ in range(EXTRA_READS):
        if residual == 0:
            break
        following = code - 1 if residual > 0 else code + 1
        if abs(following) > CODE_LIMIT:
            break
        value = take(following)
        if (value > 0) != (residual > 0) or value == 0:
            break
        code, residual = following, value

    best_code, best_residual = min(readings, key=lambda pair: abs(pair[1]))
    return TrimResult(best_code, best_residual, tuple(readings))
