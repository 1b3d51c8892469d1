"""Trim search on a synthetic divider"""

import math

import pytest

from trim.search import TrimError, best_code, nominal_gain, search


def divider(error):
    """Output of an ideal trimmed divider with an untrimmed error."""
    return lambda code: 8.0 * (1 + error) * nominal_gain(code)


def test_known_divider_answer_over_trim_range():
    # Sweep untrimmed errors from -3.75 to +3.75 % in 0.05 % steps
    for step in range(-75, 76):
        error = step * 0.0005
        code, readings = search(divider(error), log=lambda line: None)
        residual = readings[code] / 8.0 - 1
        assert abs(residual) <= 0.0025 * (1 + abs(error)) + 1e-9, (error, code, residual)
        exact = min(range(16), key=lambda c: abs(divider(error)(c) - 8.0))
        assert abs(readings[code] - 8.0) <= abs(divider(error)(exact) - 8.0) + 1e-12


def test_known_code_for_zero_error():
    code, readings = search(divider(0.0), log=lambda line: None)
    assert code in (0b0111, 0b1000)
    assert readings[code] == pytest.approx(8.0 * (1 - 0.0025))


def test_direction_of_code():
    # A part reading 2 % high needs a low code; a wrong sign would pick a high one
    code, _ = search(divider(0.02), log=lambda line: None)
    assert code == 0b0100
    code, _ = search(divider(-0.02), log=lambda line: None)
    assert code == 0b1100


def test_keeps_best_of_all_readings():
    # At -2.2 % the search ends on 1011 while 1100 lies nearer
    code, readings = search(divider(-0.022), log=lambda line: None)
    assert 0b1011 in readings
    assert code == 0b1100
    assert abs(readings[code] / 8.0 - 1) < 0.001


def test_best_code_in_both_orders():
    low_first = {0b0110: 7.95, 0b0111: 8.03}
    high_first = {0b0111: 8.03, 0b0110: 7.95}
    assert best_code(low_first) == best_code(high_first) == 0b0111
    assert best_code({0b0101: 8.01, 0b1001: 7.90}) == best_code({0b1001: 7.90, 0b0101: 8.01}) == 0b0101


def test_missing_reading_fails():
    def measure(code):
        return None if code == 0b1000 else 8.0
    with pytest.raises(TrimError):
        search(measure, log=lambda line: None)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -8.0, 0.0, "8.0", "garbled"])
def test_garbled_reading_fails(bad):
    with pytest.raises(TrimError):
        search(lambda code: bad, log=lambda line: None)


def test_empty_readings_fail():
    with pytest.raises(TrimError):
        best_code({})


def test_trim_and_hold_reads_the_held_code_at_the_corner():
    from trim.production import trim_and_hold

    calls = []

    def measure(code, vdd, temp):
        calls.append((code, vdd, temp))
        # 1 % high at 3.3 V and 27 C, and another 0.5 % high at 3.0 V and -10 C
        cold = 0.005 if (vdd, temp) == (3.0, -10.0) else 0.0
        return 8.0 * (1.01 + cold) * nominal_gain(code)

    code, readings, held = trim_and_hold(measure, (3.3, 27.0), (3.0, -10.0), log=lambda line: None)
    assert all((vdd, temp) == (3.3, 27.0) for _, vdd, temp in calls[:-1])
    assert calls[-1] == (code, 3.0, -10.0)
    assert readings[code] == pytest.approx(8.0 * 1.01 * nominal_gain(code))
    assert held == pytest.approx(8.0 * 1.015 * nominal_gain(code))
    assert code == 0b0110


def test_trim_and_hold_at_the_trim_point_reuses_the_reading():
    from trim.production import trim_and_hold

    calls = []

    def measure(code, vdd, temp):
        calls.append(code)
        return 8.0 * 0.99 * nominal_gain(code)

    code, readings, held = trim_and_hold(measure, (3.3, 27.0), (3.3, 27.0), log=lambda line: None)
    assert held == readings[code]
    assert len(calls) == len(readings)


def test_trim_and_hold_refuses_a_garbled_point():
    from trim.production import trim_and_hold

    with pytest.raises(TrimError):
        trim_and_hold(lambda code, vdd, temp: 8.0, (3.3,), (3.0, -10.0), log=lambda line: None)
    with pytest.raises(TrimError):
        trim_and_hold(lambda code, vdd, temp: 8.0, (3.3, 27.0), ("3.0", -10.0), log=lambda line: None)
