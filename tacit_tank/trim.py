"""Production trim of the capacitor bank: binary search at 0.6 V tuning, closer of the last two codes, verify.

The search takes a function that returns the oscillation frequency in MHz for a code, so the tester's
counter and the ngspice bench call the same procedure. A higher code adds capacitance and lowers f.
"""

import math
from dataclasses import dataclass, field

TARGET_MHZ = 2440.0
TRIM_VTUNE = 0.6
BITS = 5
LIMIT_MHZ = 7.0
VERIFY_MHZ = 1.0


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


def trim(measure, target=TARGET_MHZ, bits=BITS, limit=LIMIT_MHZ):
    """Return the code whose frequency lies closest to target, and its verified error."""
    top = (1 << bits) - 1
    measured = {}

    def frequency(code):
        if code not in measured:
            measured[code] = _reading(measure(code), code)
        return measured[code]

    # successive approximation: the highest code still at or above target
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if frequency(trial) >= target:
            code = trial

    # closer of the two codes around target
    if code == 0 and frequency(0) < target:
        candidates = [0]
    elif code == top:
        candidates = [top]
    else:
        candidates = [code, code + 1]
    lower = min(code, top - 1)
    if frequency(lower + 1) >= frequency(lower):
        raise TrimError(f"code {lower + 1} does not lower the frequency from code {lower}")
    best = min(candidates, key=lambda each: abs(frequency(each) - target))

    # verify with a fresh reading
    verified = _reading(measure(best), best)
    if abs(verified - measured[best]) > VERIFY_MHZ:
        raise TrimError(f"code {best}: verify read {verified:.3f} MHz after {measured[best]:.3f} MHz")
    error = abs(verified - target)
    return TrimResult(best, verified, error, error <= limit, dict(measured))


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
