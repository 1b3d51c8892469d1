"""Whole-macro bench figures on synthetic records"""

import numpy as np
import pytest

from measure import post


def record(t, vout, i_vdd, i_bias, vdd=3.3, enable=None):
    table = {
        "time": t,
        "v(vout)": vout,
        "v(vdd)": np.full_like(t, vdd),
        "i(vsupply)": -np.full_like(t, i_vdd),
        "i(vbias_supply)": -np.full_like(t, i_bias),
    }
    if enable is not None:
        table["v(xdut.en)"] = enable
    return table


def test_startup_known_answer():
    t = np.linspace(0, 20e-6, 20001)
    release = 2e-6
    vout = np.clip((t - release) * 0.8e6, 0, 8.0)
    figures = post.startup(record(t, vout, 1e-3, 2e-6), release)
    assert figures["t_7v2_us"] == pytest.approx(9.0, abs=0.01)
    assert figures["e_load_nj"] == pytest.approx(0.5184, rel=1e-3)
    assert figures["e_vdd_nj"] == pytest.approx(3.3 * 1e-3 * 9e-6 * 1e9, rel=1e-3)
    assert figures["e_ibias_nj"] == pytest.approx(3.3 * 2e-6 * 9e-6 * 1e9, rel=1e-3)
    assert figures["eff_pct"] == pytest.approx(100 * 0.5184 / (29.7 + 0.0594), rel=1e-3)


def test_startup_never_reached_reports_stop_time():
    t = np.linspace(0, 20e-6, 2001)
    vout = np.clip(t * 0.3e6, 0, 6.0)
    figures = post.startup(record(t, vout, 1e-3, 0.0), 2e-6)
    assert figures["t_7v2_us"] == pytest.approx(18.0)


def test_regulation_known_answer():
    period = 2e-6
    t = np.linspace(0, 12 * period, 12 * 4000 + 1)
    phase = (t / period) % 1.0
    rising = phase < 0.25
    vout = np.where(rising, 7.9 + 0.2 * phase / 0.25, 8.1 - 0.2 * (phase - 0.25) / 0.75)
    enable = np.where(rising, 3.3, 0.0)
    figures = post.regulation(record(t, vout, 30e-6, 2e-6, enable=enable), 10)
    assert figures["vout_mean_v"] == pytest.approx(8.0, abs=1e-3)
    assert figures["ripple_pp_pct"] == pytest.approx(2.5, rel=0.02)
    assert figures["idd_ua"] == pytest.approx(32.0, rel=1e-3)
    assert figures["cycle_us"] == pytest.approx(2.0, rel=1e-3)


def test_power_down_sign_and_window():
    t = np.linspace(0, 30e-6, 3001)
    table = record(t, np.full_like(t, 1.9), 0.25e-6, 1e-9)
    # A large current before the window must not count
    table["i(vsupply)"] = np.where(t < 15e-6, -5e-6, -0.25e-6)
    figures = post.power_down(table, 10e-6)
    assert figures["idd_ua"] == pytest.approx(0.251, rel=1e-3)
    assert figures["i_ibias_ua"] == pytest.approx(0.001, rel=1e-3)


def test_missing_record_fails(tmp_path, capsys):
    assert post.main(["reg", "--dir", str(tmp_path)]) == 1
    (tmp_path / "pd.txt").write_text("time v(vout)\n0 1\n1 2\n2 3\n")
    assert post.main(["pd", "--dir", str(tmp_path)]) == 1
