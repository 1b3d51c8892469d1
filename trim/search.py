"""Trim code search"""

import math

CODES = 16
STEP = 0.005
TARGET_V = 8.0


class TrimError(Exception):
    pass


def nominal_gain(code):
    """Output scale that code gives against the middle of the range."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} is outside 0 to {CODES - 1}")
    return 1.0 + (code - (CODES - 1) / 2) * STEP


def checked(code, reading):
    # Refuse anything but a finite, positive voltage
    if isinstance(reading, bool) or not isinstance(reading, (int, float)):
        raise TrimError(f"code {code:04b}: reading {reading!r} is not a number")
    if not math.isfinite(reading) or reading <= 0:
        raise TrimError(f"code {code:04b}: reading {reading!r} is not a valid output voltage")
    return float(reading)


def best_code(readings, target=TARGET_V):
    """Code whose reading lies nearest the target; the lower code wins a tie."""
    if not readings:
        raise TrimError("no readings")
    for code, value in readings.items():
        checked(code, value)
    return min(sorted(readings), key=lambda code: abs(readings[code] - target))


def search(measure, target=TARGET_V, log=print):
    """Binary-search the code on measured output, then try the result's neighbours.

    measure(code) returns the output in volts. A higher code gives a higher output. Every reading is
    kept, and the best of all of them is returned with the readings.
    """
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = checked(code, measure(code))
            log(f"trim: code {code:04b} gives {readings[code]:.4f} V")
        return readings[code]

    # Decide the bits from the top
    code = 0
    for bit in (8, 4, 2, 1):
        if read(code | bit) <= target:
            code |= bit

    # Measure the result, which the bits alone may not have, and both its neighbours
    for neighbour in (code, code - 1, code + 1):
        if 0 <= neighbour < CODES:
            read(neighbour)

    chosen = best_code(readings, target)
    log(f"trim: chose {chosen:04b} at {readings[chosen]:.4f} V after {len(readings)} readings")
    return chosen, readings
