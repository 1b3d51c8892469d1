"""Waveform measurements on signals with known answers"""

import numpy as np
import pytest

from measure.waveform import (MeasureError, crossings, figures, first_crossing, integral,
                              limit_cycles, read_table, worst)


def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_read_table(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, ["time", "v(vout)", "i(vdd)"], [[0, 1, 2], [1e-9, 3, 4], [2e-9, 5, 6]])
    table = read_table(path, ["time", "v(vout)"])
    assert list(table["v(vout)"]) == [1, 3, 5]


def test_read_table_missing_column(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, ["time", "v(vout)"], [[0, 1], [1, 2], [2, 3]])
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v(tap)"])


def test_read_table_garbled_and_missing(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(vout)\n0 1\n1e-9 nan-ish\n2e-9 3\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v(vout)"])
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", ["time"])


def test_crossing_of_ramp():
    t = np.linspace(0, 10e-6, 101)
    v = t * 1e6
    assert first_crossing(t, v, 7.2) == pytest.approx(7.2e-6)
    assert first_crossing(t, v, 7.2, "fall") is None
    assert first_crossing(t, v, 12.0) is None


def test_rise_and_fall_are_told_apart():
    t = np.linspace(0, 2, 201)
    v = np.where(t < 1, t, 2 - t)
    assert crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([1.5])
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, "up")


def test_integral_known_answers():
    t = np.linspace(0, 2, 2001)
    assert integral(t, t) == pytest.approx(2.0)
    assert integral(t, np.full_like(t, 3.0), 0.5, 1.5) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        integral(t, t, 0.0, 3.0)


def triangle_cycles(mean=8.0, ripple=0.2, period=1e-6, count=6):
    t = np.linspace(0, count * period, count * 2000 + 1)
    phase = (t / period) % 1.0
    # Pump rises for the first fifth of a cycle, then the load discharges the output
    rising = phase < 0.2
    vout = np.where(rising, mean - ripple / 2 + ripple * phase / 0.2,
                    mean + ripple / 2 - ripple * (phase - 0.2) / 0.8)
    enable = np.where(rising, 3.3, 0.0)
    return t, vout, enable


def test_limit_cycle_mean_and_ripple():
    t, vout, enable = triangle_cycles()
    cycle = limit_cycles(t, vout, enable, 1.65, 4)
    assert cycle["mean"] == pytest.approx(8.0, abs=1e-3)
    assert cycle["ripple_pp"] == pytest.approx(0.2, rel=0.02)
    assert cycle["period"] == pytest.approx(1e-6, rel=1e-3)


def test_limit_cycle_mean_sees_an_offset():
    t, vout, enable = triangle_cycles(mean=7.9)
    assert limit_cycles(t, vout, enable, 1.65, 4)["mean"] == pytest.approx(7.9, abs=1e-3)


def test_too_few_limit_cycles_fail():
    t, vout, enable = triangle_cycles(count=3)
    with pytest.raises(MeasureError):
        limit_cycles(t, vout, enable, 1.65, 10)


def test_worst_in_both_orders():
    assert worst({"xa": 4.9, "xb": 5.3}) == ("xb", 5.3)
    assert worst({"xb": 5.3, "xa": 4.9}) == ("xb", 5.3)
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"xa": float("nan")})


def test_figures_parse_missing_and_garbled():
    text = "t_7v2_us = 9.81\nnoise line\neff_pct = 1.2e1\n"
    assert figures(text, ["t_7v2_us", "eff_pct"]) == {"t_7v2_us": 9.81, "eff_pct": 12.0}
    with pytest.raises(MeasureError):
        figures(text, ["t_7v2_us", "idd_ua"])
    with pytest.raises(MeasureError):
        figures("idd_ua = 3.1.2\n", ["idd_ua"])
