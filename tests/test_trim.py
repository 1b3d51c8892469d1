"""Trim search on a synthetic divider"""

import math

import pytest

from measure.waveform import MeasureError
from trim.production import trim_and_hold
from trim.search import TrimError, best_code, nominal_gain, rejection, response_gain, search


def divider(error):
    """Output of an ideal trimmed divider with an untrimmed error."""
    return lambda code: 8.0 * (1 + error) * nominal_gain(code)


def reversed_divider(error):
    """The same divider with its mux taps in reverse order."""
    return lambda code: 8.0 * (1 + error) * nominal_gain(15 - code)


def quiet(line):
    pass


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
    calls = []

    def measure(code, vdd, temp):
        calls.append((code, vdd, temp))
        # 1 % high at 3.3 V and 27 C, and another 0.5 % high at 3.0 V and -10 C
        cold = 0.005 if (vdd, temp) == (3.0, -10.0) else 0.0
        return 8.0 * (1.01 + cold) * nominal_gain(code)

    code, readings, held, rejected = trim_and_hold(measure, (3.3, 27.0), (3.0, -10.0), log=lambda line: None)
    assert rejected is None
    assert all((vdd, temp) == (3.3, 27.0) for _, vdd, temp in calls[:-1])
    assert calls[-1] == (code, 3.0, -10.0)
    assert readings[code] == pytest.approx(8.0 * 1.01 * nominal_gain(code))
    assert held == pytest.approx(8.0 * 1.015 * nominal_gain(code))
    assert code == 0b0110


def test_trim_and_hold_at_the_trim_point_reuses_the_reading():
    calls = []

    def measure(code, vdd, temp):
        calls.append(code)
        return 8.0 * 0.99 * nominal_gain(code)

    code, readings, held, rejected = trim_and_hold(measure, (3.3, 27.0), (3.3, 27.0), log=lambda line: None)
    assert rejected is None
    assert held == readings[code]
    assert len(calls) == len(readings)


def test_trim_and_hold_refuses_a_garbled_point():
    with pytest.raises(TrimError):
        trim_and_hold(lambda code, vdd, temp: 8.0, (3.3,), (3.0, -10.0), log=lambda line: None)
    with pytest.raises(TrimError):
        trim_and_hold(lambda code, vdd, temp: 8.0, (3.3, 27.0), ("3.0", -10.0), log=lambda line: None)


# response check

def test_response_gain_known_answer():
    readings = {code: divider(0.01)(code) for code in (4, 8, 12)}
    assert response_gain(readings) == pytest.approx(1.01, rel=1e-9)
    steep = {code: 8.0 + 0.08 * code for code in (4, 8, 12)}
    assert response_gain(steep) == pytest.approx(2.0, rel=1e-9)
    backwards = {code: reversed_divider(0.0)(code) for code in (8, 12, 14, 15)}
    assert response_gain(backwards) == pytest.approx(-1.0, rel=1e-9)


def test_reversed_response_is_rejected_with_its_reason():
    # Taps in reverse order: the search climbs to 1111 while every reading falls
    for step in range(-75, 76, 5):
        error = step * 0.0005
        code, readings = search(reversed_divider(error), log=quiet)
        reason = rejection(readings)
        assert reason is not None and "falls as the code rises" in reason, (error, readings)
        slope_mv = float(reason.split(", ")[1].split(" mV")[0])
        assert slope_mv == pytest.approx(-40.0 * (1 + error), abs=0.05), reason


def test_reversed_part_keeps_the_best_code_and_is_reported():
    # The best-of-all rule keeps 1000, one step low, and the part is still held and read at the corner
    lines = []

    def measure(code, vdd, temp):
        return reversed_divider(0.0)(code)

    code, readings, held, rejected = trim_and_hold(measure, (3.3, 27.0), (3.0, -10.0), log=lines.append)
    assert code == 0b1000
    assert held == pytest.approx(8.0 * (1 - 0.0025))
    assert "falls as the code rises" in rejected
    assert any("part rejected" in line for line in lines)


def test_reversed_part_stops_the_search_after_two_readings():
    # 1000 and then 1100 already show the fall, so neither the rest of the search nor the neighbours are read
    visited, lines = [], []

    def measure(code, vdd, temp):
        visited.append((code, vdd, temp))
        return reversed_divider(0.0)(code)

    code, readings, held, rejected = trim_and_hold(measure, (3.3, 27.0), (3.0, -10.0), log=lines.append)
    assert visited == [(0b1000, 3.3, 27.0), (0b1100, 3.3, 27.0), (0b1000, 3.0, -10.0)]
    assert code == 0b1000 and sorted(readings) == [0b1000, 0b1100]
    assert "falls as the code rises" in rejected
    assert any("stopped after 2 readings" in line for line in lines)


def test_normal_response_never_stops_the_search():
    # A good part is searched in full at every untrimmed error, whatever the order of its readings
    for step in range(-75, 76, 5):
        lines = []
        code, readings = search(divider(step * 0.0005), log=lines.append)
        assert not any("stopped" in line for line in lines), step
        assert len(readings) >= 4


def test_normal_response_is_accepted():
    # Every untrimmed error in the trim range, with each tap off by up to 3 % of a step
    offsets = [0.03, -0.02, 0.01, -0.03, 0.02, 0.0, -0.01, 0.03, -0.03, 0.02, -0.02, 0.01, 0.0, -0.01, 0.03, -0.02]
    for step in range(-75, 76, 5):
        error = step * 0.0005

        def measure(code, error=error):
            return divider(error)(code) + 0.04 * offsets[code]

        code, readings = search(measure, log=quiet)
        assert rejection(readings) is None, (error, readings)


def test_flat_response_is_rejected():
    readings = {0b1000: 8.00, 0b0100: 7.99, 0b0110: 7.995, 0b0111: 8.002, 0b1001: 8.004}
    reason = rejection(readings)
    assert reason is not None and "needed" in reason


def test_response_in_both_orders():
    good = {0b1000: 8.02, 0b0100: 7.86, 0b0111: 7.98}
    bad = {0b1000: 7.98, 0b1100: 7.82, 0b1110: 7.74, 0b1111: 7.70}
    for readings in (good, bad):
        backwards = dict(reversed(list(readings.items())))
        assert response_gain(backwards) == pytest.approx(response_gain(readings), rel=1e-12)
        assert rejection(backwards) == rejection(readings)
    assert rejection(good) is None
    assert rejection(bad) is not None


def test_response_with_a_missing_reading_fails():
    with pytest.raises(TrimError):
        rejection({0b1000: 8.0, 0b0100: None, 0b0110: 7.9})
    with pytest.raises(TrimError):
        rejection({0b1000: 8.0})


def test_missing_neighbour_reading_fails():
    # At +0.55 % the bits end on 0110, and 0101 is read only as its neighbour
    full = divider(0.0055)
    code, readings = search(full, log=quiet)
    assert code == 0b0110 and 0b0101 in readings
    visited = []

    def measure(code):
        visited.append(code)
        return None if code == 0b0101 else full(code)

    with pytest.raises(TrimError):
        search(measure, log=quiet)
    assert visited[-1] == 0b0101


def test_missing_neighbour_reading_fails_in_production_trim():
    def measure(code, vdd, temp):
        return None if code == 0b0101 else divider(0.0055)(code)

    with pytest.raises(TrimError):
        trim_and_hold(measure, (3.3, 27.0), (3.0, -10.0), log=quiet)


def scaled_divider(error, gain):
    """A divider whose output rises by gain times the nominal step per code."""
    return lambda code: 8.0 * (1 + error) * (1 + gain * (nominal_gain(code) - 1))


@pytest.mark.parametrize("gain, rejected", [(0.3, True), (0.7, False)])
def test_least_gain_either_side(gain, rejected):
    # Half a step per code divides the two; a bound moved by a factor of 2 either way flips one of them
    for step in range(-30, 31, 5):
        error = step * 0.0005
        code, readings = search(scaled_divider(error, gain), log=quiet)
        assert response_gain(readings) == pytest.approx(gain * (1 + error), rel=1e-9)
        reason = rejection(readings)
        assert (reason is not None) == rejected, (gain, error, readings)
        if rejected:
            assert "at least 50 % needed" in reason


def test_trim_and_hold_with_a_missing_corner_reading_fails():
    def measure(code, vdd, temp):
        return None if (vdd, temp) == (3.0, -10.0) else divider(0.0)(code)

    with pytest.raises(TrimError):
        trim_and_hold(measure, (3.3, 27.0), (3.0, -10.0), log=quiet)


# trip bench's window for a reversed part

def trip_bench():
    import importlib.util
    import pathlib

    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "trip_mc.py"
    spec = importlib.util.spec_from_file_location("trip_mc_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def windowed_part(reversed_taps):
    """A part whose trip lies where its taps put it, readable only inside the triangle that a read asks for."""
    bench = trip_bench()
    output = reversed_divider(0.0) if reversed_taps else divider(0.0)
    calls = []

    def read_for(code):
        def read(low, high, step, tag):
            calls.append((code, low, high, tag))
            level = output(code)
            if not low < level < high:
                raise bench.OutsideWindow(f"trip_{tag}{code:04b}: Error: measure up find(AT) : out of interval",
                                          above=level > high)
            return level + 0.035, level - 0.035
        return read
    return bench, read_for, calls


def test_trip_inside_its_window_is_read_once():
    bench, read_for, calls = windowed_part(reversed_taps=False)
    up, down = bench.trip_anywhere(read_for(0b1110), 0b1110, log=quiet)
    assert (up + down) / 2 == pytest.approx(divider(0.0)(0b1110))
    middle = 8.0 * nominal_gain(0b1110)
    assert calls == [(0b1110, pytest.approx(middle * (1 - bench.WINDOW)), pytest.approx(middle * (1 + bench.WINDOW)),
                      "")]


def test_trip_below_its_window_is_read_again_below():
    # Reversed taps put code 1110 at 7.74 V, below 8.26 V -2.5 %
    bench, read_for, calls = windowed_part(reversed_taps=True)
    lines = []
    up, down = bench.trip_anywhere(read_for(0b1110), 0b1110, log=lines.append)
    assert (up + down) / 2 == pytest.approx(8.0 * nominal_gain(0b0001))
    assert [call[3] for call in calls] == ["", "wide_"]
    high = 8.0 * nominal_gain(0b1110) * (1 + bench.WINDOW)
    assert calls[1][1:3] == (pytest.approx(8.0 * (1 - bench.WIDE_WINDOW)), pytest.approx(high))
    assert any("reading it again" in line for line in lines)


def test_trip_above_its_window_is_read_again_above():
    # Reversed taps put code 0001 at 8.26 V, above 7.74 V +2.5 %
    bench, read_for, calls = windowed_part(reversed_taps=True)
    up, down = bench.trip_anywhere(read_for(0b0001), 0b0001, log=quiet)
    assert (up + down) / 2 == pytest.approx(8.0 * nominal_gain(0b1110))
    assert calls[1][1:3] == (pytest.approx(8.0 * nominal_gain(0b0001)), pytest.approx(8.0 * (1 + bench.WIDE_WINDOW)))


def test_trip_on_an_unknown_side_is_read_again_over_the_whole_wide_window():
    bench = trip_bench()
    calls = []

    def read(low, high, step, tag):
        calls.append((low, high))
        if tag == "":
            raise bench.OutsideWindow("out of interval")
        return 7.735, 7.665

    assert bench.trip_anywhere(read, 0b1000, log=quiet) == (7.735, 7.665)
    assert calls[1] == (pytest.approx(8.0 * 0.91), pytest.approx(8.0 * 1.09))


def test_side_of_a_missed_trip_comes_from_en_at_the_foot():
    bench = trip_bench()
    assert bench.side_of("en_start = 3.29\n", 3.3) is True
    assert bench.side_of("en_start = 0.01\n", 3.3) is False
    assert bench.side_of("en_start = nan\n", 3.3) is None
    assert bench.side_of("no such line\n", 3.3) is None


def test_a_rising_trip_found_puts_the_missed_falling_trip_below():
    bench = trip_bench()
    assert bench.side_of("up = 7.8124\nen_start = 3.29\n", 3.3) is False


def test_trip_outside_the_wide_window_fails():
    bench = trip_bench()

    def read(low, high, step, tag):
        raise bench.OutsideWindow("out of interval", above=True)

    with pytest.raises(MeasureError):
        bench.trip_anywhere(read, 0b1000, log=quiet)


def test_other_trip_failures_are_not_retried():
    bench = trip_bench()
    calls = []

    def read(low, high, step, tag):
        calls.append(tag)
        raise MeasureError("trip_warm_1000: ngspice exited with 1")

    with pytest.raises(MeasureError):
        bench.trip_anywhere(read, 0b1000, log=quiet)
    assert calls == [""]


def test_run_off_the_solution_is_judged_broken():
    bench = trip_bench()
    assert bench.judged({"up": 7.706, "down": 7.616, "tap_low": 1.13, "tap_high": 1.36}, "trip") == (7.706, 7.616)
    with pytest.raises(bench.FalseBranch):
        bench.judged({"up": 7.706, "down": 8.233, "tap_low": -0.64, "tap_high": 1.36}, "trip")
    with pytest.raises(bench.FalseBranch):
        bench.judged({"up": 7.706, "down": 7.616, "tap_low": 1.13, "tap_high": 3.0}, "trip")
    with pytest.raises(KeyError):
        bench.judged({"up": 7.706, "down": 7.616, "tap_low": 1.13}, "trip")


def test_run_off_the_solution_is_read_again_at_fine_steps():
    bench = trip_bench()
    steps = []

    def read(low, high, step, tag):
        steps.append((step, tag))
        if step == bench.STEP_S:
            raise bench.FalseBranch("TAP falls to -0.640 V")
        return 8.035, 7.965

    assert bench.trip_anywhere(read, 0b1000, log=quiet) == (8.035, 7.965)
    assert steps == [(bench.STEP_S, ""), (bench.FINE_STEP_S, "fine_")]


def test_run_off_the_solution_at_fine_steps_too_fails():
    bench = trip_bench()

    def read(low, high, step, tag):
        raise bench.FalseBranch("TAP falls to -0.640 V")

    with pytest.raises(MeasureError):
        bench.trip_anywhere(read, 0b1000, log=quiet)


def test_wide_window_run_off_the_solution_is_read_again_wide_and_fine():
    bench = trip_bench()
    calls = []

    def read(low, high, step, tag):
        calls.append((step, tag))
        if tag == "":
            raise bench.OutsideWindow("out of interval", above=False)
        if step == bench.STEP_S:
            raise bench.FalseBranch("TAP falls to -0.640 V")
        return 7.706, 7.616

    assert bench.trip_anywhere(read, 0b1110, log=quiet) == (7.706, 7.616)
    assert calls == [(bench.STEP_S, ""), (bench.STEP_S, "wide_"), (bench.FINE_STEP_S, "wide_fine_")]


def test_string_guesses_follow_the_output():
    bench = trip_bench()
    lines = bench.string_guesses(8.0, 1.2)
    assert ".nodeset v(tap)=1.2" in lines
    assert ".nodeset v(xdiv.t00)=1.2" in lines and ".nodeset v(xdiv.t15)=1.2" in lines
    assert ".nodeset v(xdiv.s1)=6.32" in lines
    assert ".nodeset v(xdiv.s3)=2.96" in lines
    assert len(lines) == 20
