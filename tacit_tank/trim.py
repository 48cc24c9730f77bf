"""Production trim of the capacitor bank: binary search at 0.6 V tuning, closer of the last two codes, verify.

The search takes a function that returns the oscillation frequency in MHz for a code, so the tester's
counter and the ngspice bench call the same procedure. A higher code adds capacitance and lowers f.
"""

import math
from dataclasses import dataclass, field

TARGET_MHZ = 2440.0
TRIM_VTUNE = 0.6
TRIM_VDD = 1.2
TRIM_TEMP = 25.0
BITS = 5
LIMIT_MHZ = 7.0
VERIFY_MHZ = 1.0
# (target / f)^2 gained per code at tt: a step of 8.97 fF on a side of about 1409 fF
CODE_STEP = 0.0064
FIRST_CODE = 1 << (BITS - 1)


class TrimError(RuntimeError):
    pass


@dataclass
class TrimResult:
    code: int
    f_mhz: float
    error_mhz: float
    passed: bool
    measured: dict = field(default_factory=dict)


def _reading(value, code):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: no frequency reading ({value!r})") from None
    if not math.isfinite(number) or number <= 0:
        raise TrimError(f"code {code}: frequency reading {value!r} is not a positive number")
    return number


class _Counts:
    """Each code's first reading, which the search compares; the verify reads afresh."""

    def __init__(self, measure):
        self.measure = measure
        self.measured = {}

    def __call__(self, code):
        if code not in self.measured:
            self.measured[code] = _reading(self.measure(code), code)
        return self.measured[code]


def _closer(frequency, code, target, bits, limit, checked=()):
    """The closer of the highest code at or above target and the next one, then its verified error.

    Each code in checked, and the lower of the two, must give more than the code above it.
    """
    top = (1 << bits) - 1
    if code == 0 and frequency(0) < target:
        candidates = [0]
    elif code == top:
        candidates = [top]
    else:
        candidates = [code, code + 1]
    for lower in [min(code, top - 1), *checked]:
        if frequency(lower + 1) >= frequency(lower):
            raise TrimError(f"code {lower + 1} does not lower the frequency from code {lower}")
    best = min(candidates, key=lambda each: abs(frequency(each) - target))

    # verify with a fresh reading
    verified = _reading(frequency.measure(best), best)
    first = frequency.measured[best]
    if abs(verified - first) > VERIFY_MHZ:
        raise TrimError(f"code {best}: verify read {verified:.3f} MHz after {first:.3f} MHz")
    error = abs(verified - target)
    return TrimResult(best, verified, error, error <= limit, dict(frequency.measured))


def trim(measure, target=TARGET_MHZ, bits=BITS, limit=LIMIT_MHZ):
    """Return the code whose frequency lies closest to target, and its verified error."""
    frequency = _Counts(measure)

    # successive approximation: the highest code still at or above target
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if frequency(trial) >= target:
            code = trial
    return _closer(frequency, code, target, bits, limit)


def trimmed_code(measure, start, target=TARGET_MHZ, bits=BITS):
    """The code that trim() picks, found by stepping from a guess instead of searching from the MSB.

    For a frequency that falls with code, the search ends on the highest code still at or above target
    whatever its path, so stepping from a good guess to that code and its neighbour gives the same answer.
    Every pair of neighbours counted must fall.
    """
    top = (1 << bits) - 1
    if not 0 <= start <= top:
        raise TrimError(f"start code {start} out of range")
    frequency = _Counts(measure)

    # the highest code still at or above target, or 0
    code = start
    if frequency(code) >= target:
        while code < top and frequency(code + 1) >= target:
            code += 1
    else:
        while code > 0 and frequency(code) < target:
            code -= 1
    neighbours = [lower for lower in sorted(frequency.measured) if lower + 1 in frequency.measured]
    return _closer(frequency, code, target, bits, LIMIT_MHZ, neighbours)


def stepped_trim(measure, first=FIRST_CODE, step=CODE_STEP, target=TARGET_MHZ, bits=BITS):
    """trim()'s answer from two to five counts: measure must count each code once (simulated()).

    The bank's capacitance adds with code, so (target / f)^2 is a straight line in code. A count at first
    and the nominal step give a guess, a count there fixes the line, and trimmed_code() steps from the
    second guess.
    """
    top = (1 << bits) - 1

    def level(code):
        return (target / _reading(measure(code), code)) ** 2

    def guess(code, slope):
        return min(max(math.floor(code + (1 - level(code)) / slope), 0), top)

    second = guess(first, step)
    if second != first:
        slope = (level(second) - level(first)) / (second - first)
        if slope <= 0:
            raise TrimError(f"code {second} does not lower the frequency from code {first}")
        second = guess(second, slope)
    return trimmed_code(measure, second, target, bits)


def simulated(measure):
    """A bench's counter for trim: a transient is deterministic, so a code counted again reads its first count.

    The procedure's verify then costs no second run of the same deck. The counts made are in counter.counts.
    """
    counts = {}

    def counter(code):
        if code not in counts:
            counts[code] = measure(code)
        return counts[code]

    counter.counts = counts
    return counter
