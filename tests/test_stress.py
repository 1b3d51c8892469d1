"""Stress bench arithmetic and parsing"""

import numpy as np
import pytest

from measure import stress
from measure.waveform import MeasureError

OUTPUT = """
stress x.xd1:gs 4.25
stress x.xd1:gd 1.5
stress x.xc3t:c 3.6
stress x.xc3b:c 3.9
midpoint x.mid3 3.6 3.9 0.2
midpoint x.mid5 4.4 3.1 0.7
junction x.xa1:s 0.45 0.31
junction x.xb1:d 0.12 0.38
"""


def test_parse_reads_each_line():
    print("parsing stress lines")
    values = stress.parse(OUTPUT, "stress", ["x.xd1:gs", "x.xc3t:c"], 1)
    assert values["x.xd1:gs"] == (4.25,)
    assert stress.parse(OUTPUT, "midpoint", ["x.mid3"], 3)["x.mid3"] == (3.6, 3.9, 0.2)


def test_parse_fails_on_missing_garbled_or_short_lines():
    with pytest.raises(MeasureError):
        stress.parse(OUTPUT, "stress", ["x.xd2:gs"], 1)
    with pytest.raises(MeasureError):
        stress.parse(OUTPUT.replace("4.25", "4.2.5"), "stress", ["x.xd1:gs"], 1)
    with pytest.raises(MeasureError):
        stress.parse(OUTPUT.replace("0.2\n", "\n"), "midpoint", ["x.mid3"], 3)
    with pytest.raises(MeasureError):
        stress.parse(OUTPUT.replace("0.45", "nan"), "junction", ["x.xa1:s"], 2)


def test_device_peaks_split_gates_from_mims():
    print("picking the worst gate and MIM")
    values = stress.parse(OUTPUT, "stress", [], 1)
    assert stress.device_peaks(values) == (("x.xd1:gs", 4.25), ("x.xc3b:c", 3.9))


def test_worst_gate_in_both_orders():
    first = {"a:gs": (4.0,), "b:gs": (5.0,), "c:c": (1.0,)}
    second = {"a:gs": (5.0,), "b:gs": (4.0,), "c:c": (1.0,)}
    assert stress.device_peaks(first)[0] == ("b:gs", 5.0)
    assert stress.device_peaks(second)[0] == ("a:gs", 5.0)


def test_midpoint_margin_known_answer_and_sign():
    print("checking midpoint margins")
    values = stress.parse(OUTPUT, "midpoint", [], 3)
    margins = stress.midpoint_margins(values)
    assert margins["x.mid3"] == pytest.approx(1.1)
    assert margins["x.mid5"] == pytest.approx(0.6)

    # A larger lower peak must shrink the margin whichever MIM carries it
    swapped = {"m": (3.1, 4.4, 0.0)}
    assert stress.midpoint_margins(swapped)["m"] == pytest.approx(0.6)
    assert stress.midpoint_offset(values) == ("x.mid5", 0.7)


def test_forward_bias_ramp_and_edges_apart():
    values = stress.parse(OUTPUT, "junction", [], 2)
    ramp, edges = stress.forward_bias(values)
    assert ramp == ("x.xa1:s", 0.45)
    assert edges == ("x.xb1:d", 0.38)
    reordered = {"x.xb1:d": (0.45, 0.31), "x.xa1:s": (0.12, 0.38)}
    assert stress.forward_bias(reordered) == (("x.xb1:d", 0.45), ("x.xa1:s", 0.38))


def test_edge_charge_known_answer():
    print("integrating forward junction charge")
    time = np.linspace(0, 1e-6, 10001)
    current = np.zeros_like(time)

    # One 2 uA pulse of 5 ns: 10 fC in the worst half period
    current[(time >= 0.6e-6) & (time < 0.605e-6)] = 2e-6
    charge, start = stress.edge_charge(time, current, 0.2e-6, 50e-9)
    assert charge == pytest.approx(10e-15, rel=0.02)
    assert 0.55e-6 <= start <= 0.6e-6
    assert stress.total_charge(time, current, 0.2e-6) == pytest.approx(10e-15, rel=0.02)

    # A pulse before the start is not counted
    assert stress.total_charge(time, current, 0.7e-6) == pytest.approx(0.0, abs=1e-18)


def test_edge_charge_picks_the_larger_pulse_in_both_orders():
    time = np.linspace(0, 1e-6, 10001)
    for first, second in ((1e-6, 3e-6), (3e-6, 1e-6)):
        current = np.zeros_like(time)
        current[(time >= 0.3e-6) & (time < 0.31e-6)] = first
        current[(time >= 0.7e-6) & (time < 0.71e-6)] = second
        charge, _ = stress.edge_charge(time, current, 0.0, 50e-9)
        assert charge == pytest.approx(30e-15, rel=0.02)


def test_edge_charge_fails_on_bad_records():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        stress.edge_charge(time, -np.ones_like(time), 0.0, 50e-9)
    with pytest.raises(MeasureError):
        stress.edge_charge(time, np.ones(50), 0.0, 50e-9)
    with pytest.raises(MeasureError):
        stress.edge_charge(time, np.zeros_like(time), 0.98e-6, 50e-9)
    broken = np.zeros_like(time)
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        stress.edge_charge(time, broken, 0.0, 50e-9)


def test_control_names_every_line_it_prints():
    text = stress.control([("x.m1:gs", "a", "0")], {"x.mid": ("t", "b")}, [("x.m1:s", "a", "w")],
                          ["x.m1:s"], "2e-06", "record.txt")
    assert 'echo "stress x.m1:gs $&m"' in text
    assert "vecmax(v(t)-v(x.mid))" in text and "vecmax(v(x.mid)-v(b))" in text
    assert "@m.x.m1.msky130_fd_pr__pfet_g5v0d10v5[ibs]" in text
    assert text.startswith(".control") and text.endswith(".endc")


def test_control_prints_the_rail_lines():
    text = stress.control([], {}, [], [], "2e-06", "record.txt", rails=["x.n1"])
    assert "vecmax(v(x.n1)-v(vdd))" in text and "vecmax(-v(x.n1))" in text
    assert 'echo "rail x.n1 $&above $&below"' in text


def test_past_rails_picks_either_rail():
    print("reading the stack's nodes against the rails")
    values = stress.parse("rail x.a -1.2 0.05\nrail x.b 0.12 -0.4\n", "rail", ["x.a", "x.b"], 2)
    assert stress.past_rails(values) == ("x.b", 0.12)
    values = stress.parse("rail x.a -1.2 0.25\nrail x.b 0.12 -0.4\n", "rail", ["x.a", "x.b"], 2)
    assert stress.past_rails(values) == ("x.a", 0.25)


def test_past_rails_inside_is_negative():
    values = stress.parse("rail x.a -1.2 -0.05\n", "rail", ["x.a"], 2)
    assert stress.past_rails(values) == ("x.a", -0.05)


def test_rail_lines_missing_or_garbled_fail():
    with pytest.raises(MeasureError):
        stress.parse("rail x.a -1.2 0.05\n", "rail", ["x.a", "x.b"], 2)
    with pytest.raises(MeasureError):
        stress.parse("rail x.a -1.2\n", "rail", ["x.a"], 2)
