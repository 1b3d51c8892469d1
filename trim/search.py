"""Trim code search"""

import math

CODES = 16
STEP = 0.005
TARGET_V = 8.0

# A good part rises by about one step (40 mV at 8.0 V) per code, so a fitted rise below half a step means a
# reversed or broken mux rather than a spread part.
LEAST_GAIN = 0.5

# Stop the search once readings that span this many codes already reject the part, as a tester would, rather than
# spend the rest of the search on it. Over 4 codes a good part rises about 160 mV, far from the 80 mV bound.
EARLY_SPAN = 4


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


def response_gain(readings, target=TARGET_V):
    """Least-squares rise of the output per code over the readings, in nominal steps."""
    if len(readings) < 2:
        raise TrimError(f"{len(readings)} readings, at least two codes are needed to judge the response")
    codes = sorted(readings)
    for code in codes:
        checked(code, readings[code])
    mean_code = sum(codes) / len(codes)
    mean_value = sum(readings[code] for code in codes) / len(codes)
    spread = sum((code - mean_code) ** 2 for code in codes)
    slope = sum((code - mean_code) * (readings[code] - mean_value) for code in codes) / spread
    return slope / (target * STEP)


def rejection(readings, target=TARGET_V):
    """Reason to reject a part whose output does not rise with the code, or None for a good part."""
    gain = response_gain(readings, target)
    if gain < 0:
        return (f"output falls as the code rises, {1000 * gain * target * STEP:.1f} mV per code over "
                f"{len(readings)} readings")
    if gain < LEAST_GAIN:
        return (f"output rises {100 * gain:.0f} % of a step per code over {len(readings)} readings, "
                f"at least {100 * LEAST_GAIN:.0f} % needed")
    return None


class Rejected(Exception):
    pass


def search(measure, target=TARGET_V, log=print):
    """Binary-search the code on measured output, then try the result's neighbours.

    measure(code) returns the output in volts. A higher code gives a higher output. Every reading is
    kept, and the best of all of them is returned with the readings. The search stops early where readings that
    span EARLY_SPAN codes or more already reject the part.
    """
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = checked(code, measure(code))
            log(f"trim: code {code:04b} gives {readings[code]:.4f} V")
            if max(readings) - min(readings) >= EARLY_SPAN and rejection(readings, target):
                raise Rejected
        return readings[code]

    try:
        # Decide the bits from the top
        code = 0
        for bit in (8, 4, 2, 1):
            if read(code | bit) <= target:
                code |= bit

        # Measure the result, which the bits alone may not have, and both its neighbours
        for neighbour in (code, code - 1, code + 1):
            if 0 <= neighbour < CODES:
                read(neighbour)
    except Rejected:
        log(f"trim: search stopped after {len(readings)} readings, the response already rejects the part")

    chosen = best_code(readings, target)
    log(f"trim: chose {chosen:04b} at {readings[chosen]:.4f} V after {len(readings)} readings")
    return chosen, readings
