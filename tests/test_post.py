"""Whole-macro bench figures on synthetic records"""

import numpy as np
import pytest

from measure import post
from measure.waveform import MeasureError


def record(t, vout, i_vdd, i_bias, vdd=3.3, enable=None, release=None, i_ref=0.0):
    table = {
        "time": t,
        "v(vout)": vout,
        "v(vdd)": np.full_like(t, vdd),
        "i(vsupply)": -np.broadcast_to(i_vdd, t.shape).astype(float),
        "i(vbias_supply)": -np.broadcast_to(i_bias, t.shape).astype(float),
        "i(vref)": -np.broadcast_to(i_ref, t.shape).astype(float),
    }
    if enable is not None:
        table["v(xdut.en)"] = enable
    if release is not None:
        table["v(pd)"] = np.where(t < release, vdd, 0.0)
    return table


def ramp_startup(release, slope, stop=30e-6, v_start=0.0, points=30001):
    t = np.linspace(0, stop, points)
    vout = np.where(t < release, v_start, np.clip(v_start + (t - release) * slope, 0, 8.0))
    return t, vout


# start-up

def test_startup_known_answer():
    release = 2e-6
    t, vout = ramp_startup(release, 0.8e6)
    figures = post.startup(record(t, vout, 1e-3, 2e-6, release=release))
    assert figures["t_7v2_us"] == pytest.approx(9.0, abs=0.01)
    assert figures["release_us"] == pytest.approx(2.0, abs=0.01)
    assert figures["e_load_nj"] == pytest.approx(0.5184, rel=1e-3)
    assert figures["e_vdd_nj"] == pytest.approx(3.3 * 1e-3 * 9e-6 * 1e9, rel=1e-3)
    assert figures["e_ibias_nj"] == pytest.approx(3.3 * 2e-6 * 9e-6 * 1e9, rel=1e-3)
    assert figures["eff_pct"] == pytest.approx(100 * 0.5184 / (29.7 + 0.0594), rel=1e-3)


def test_startup_counts_the_reference_pin():
    release = 2e-6
    t, vout = ramp_startup(release, 0.8e6)
    figures = post.startup(record(t, vout, 1e-3, 2e-6, release=release, i_ref=50e-9))
    assert figures["e_vref_nj"] == pytest.approx(3.3 * 50e-9 * 9e-6 * 1e9, rel=1e-3)
    assert figures["eff_pct"] == pytest.approx(100 * 0.5184 / (29.7 + 0.0594 + 0.001485), rel=1e-4)


def test_startup_release_read_from_record():
    # The same ramp released later must give the same time
    early = post.startup(record(*ramp_startup(2e-6, 0.8e6), 1e-3, 0.0, release=2e-6))
    late = post.startup(record(*ramp_startup(6e-6, 0.8e6), 1e-3, 0.0, release=6e-6))
    assert early["t_7v2_us"] == pytest.approx(late["t_7v2_us"], abs=0.01)
    assert late["release_us"] == pytest.approx(6.0, abs=0.01)


def test_startup_counts_start_energy():
    # An output released at 2 V gains C (7.2^2 - 2^2) / 2, not C 7.2^2 / 2
    t, vout = ramp_startup(2e-6, 0.8e6, v_start=2.0)
    figures = post.startup(record(t, vout, 1e-3, 0.0, release=2e-6))
    assert figures["e_load_nj"] == pytest.approx(20e-12 * (7.2**2 - 2.0**2) / 2 * 1e9, rel=1e-3)
    assert figures["vout_release_v"] == pytest.approx(2.0, abs=1e-3)
    assert figures["t_7v2_us"] == pytest.approx(6.5, abs=0.01)


def test_startup_never_reached_reports_stop_time_and_no_efficiency():
    t, vout = ramp_startup(2e-6, 0.3e6, stop=20e-6)
    figures = post.startup(record(t, np.clip(vout, 0, 6.0), 1e-3, 0.0, release=2e-6))
    assert figures["t_7v2_us"] == pytest.approx(18.0, abs=0.01)
    assert figures["t_7v2_us"] > 15
    assert "eff_pct" not in figures


def test_startup_short_record_fails():
    # A record that ends 10 us after release cannot show a miss of the 15 us limit
    t, vout = ramp_startup(2e-6, 0.3e6, stop=12e-6)
    with pytest.raises(MeasureError):
        post.startup(record(t, vout, 1e-3, 0.0, release=2e-6))


def test_startup_without_release_fails():
    t, vout = ramp_startup(2e-6, 0.8e6)
    table = record(t, vout, 1e-3, 0.0, release=2e-6)
    table["v(pd)"] = np.full_like(t, 3.3)
    with pytest.raises(MeasureError):
        post.startup(table)


# regulation

def limit_cycle_record(period=2e-6, cycles=12, tail=0.6):
    """Sawtooth limit cycles, then a part of a cycle whose values must not count."""
    t = np.linspace(0, (cycles + tail) * period, int((cycles + tail) * 4000) + 1)
    phase = (t / period) % 1.0
    rising = phase < 0.25
    vout = np.where(rising, 7.9 + 0.2 * phase / 0.25, 8.1 - 0.2 * (phase - 0.25) / 0.75)
    enable = np.where(rising, 3.3, 0.0)
    last_start = cycles * period
    vout = np.where(t > last_start + 1e-9, 9.0, vout)
    i_vdd = np.where(t > last_start + 1e-9, 1e-3, 30e-6)
    return t, vout, enable, i_vdd


def test_regulation_known_answer():
    t, vout, enable, i_vdd = limit_cycle_record()
    figures = post.regulation(record(t, vout, i_vdd, 2e-6, enable=enable), 10)
    assert figures["vout_mean_v"] == pytest.approx(8.0, abs=1e-3)
    assert figures["ripple_pp_pct"] == pytest.approx(2.5, rel=0.02)
    assert figures["idd_ua"] == pytest.approx(32.0, rel=1e-3)
    assert figures["cycle_us"] == pytest.approx(2.0, rel=1e-3)
    assert figures["en_runts"] == 0


def test_regulation_current_takes_the_reference_pin():
    t, vout, enable, i_vdd = limit_cycle_record()
    figures = post.regulation(record(t, vout, i_vdd, 2e-6, enable=enable, i_ref=0.5e-6), 10)
    assert figures["idd_ua"] == pytest.approx(32.5, rel=1e-4)


def test_regulation_window_excludes_early_cycles():
    # Cycles before the window carry a larger ripple and current, which must not count
    t, vout, enable, i_vdd = limit_cycle_record()
    early = t < 1.9e-6
    vout = np.where(early, vout + 0.5, vout)
    i_vdd = np.where(early, 1e-3, i_vdd)
    figures = post.regulation(record(t, vout, i_vdd, 2e-6, enable=enable), 10)
    assert figures["ripple_pp_pct"] == pytest.approx(2.5, rel=0.02)
    assert figures["idd_ua"] == pytest.approx(32.0, rel=1e-3)


def test_regulation_counts_runts_of_both_polarities():
    t, vout, enable, i_vdd = limit_cycle_record()
    # A 5 ns high runt in the middle of an idle phase, and a 10 ns low dip inside a burst
    enable = enable.copy()
    enable[(t > 9.0e-6) & (t < 9.005e-6)] = 3.3
    enable[(t > 10.2e-6) & (t < 10.21e-6)] = 0.0
    figures = post.regulation(record(t, vout, i_vdd, 2e-6, enable=enable), 10)
    assert figures["en_runts"] == 2


def test_regulation_too_few_cycles_fails():
    t, vout, enable, i_vdd = limit_cycle_record(cycles=5)
    with pytest.raises(MeasureError):
        post.regulation(record(t, vout, i_vdd, 2e-6, enable=enable), 10)


def stalled_record(stop=45e-6, points=45001):
    """EN rises once at release and stays high, and VOUT sags from a first burst towards a flat end."""
    t = np.linspace(0, stop, points)
    enable = np.where(t > 2.2e-6, 3.3, 0.0)
    vout = np.where(t < 30e-6, 3.0, 2.0 + 0.1 * np.sin(2 * np.pi * t / 1e-6))
    return t, vout, enable


def test_regulation_without_limit_cycle_reads_the_record_end(capsys):
    t, vout, enable = stalled_record()
    figures = post.regulation(record(t, vout, 5e-6, 2e-6, enable=enable), 10, steady=True)
    assert figures["vout_mean_v"] == pytest.approx(2.0, abs=1e-3)
    assert figures["ripple_pp_pct"] == pytest.approx(100 * 0.2 / 8.0, rel=1e-3)
    assert "idd_ua" not in figures and "en_runts" not in figures
    assert "no limit cycle" in capsys.readouterr().err


def test_regulation_without_limit_cycle_takes_only_the_window():
    # The 3.0 V part of the record lies before the last 10 us and must not count, with EN stuck low as well
    t, vout, enable = stalled_record()
    for stuck in (enable, np.zeros_like(t)):
        figures = post.regulation(record(t, vout, 5e-6, 2e-6, enable=stuck), 10, steady=True)
        assert figures["vout_mean_v"] == pytest.approx(2.0, abs=1e-3)
    wide = post.regulation(record(t, vout, 5e-6, 2e-6, enable=enable), 10, window=20e-6, steady=True)
    assert wide["vout_mean_v"] == pytest.approx((5 * 3.0 + 15 * 2.0) / 20, abs=1e-3)


def test_regulation_without_limit_cycle_in_a_short_record_fails():
    t, vout, enable = stalled_record(stop=8e-6, points=8001)
    with pytest.raises(MeasureError):
        post.regulation(record(t, vout, 5e-6, 2e-6, enable=enable), 10, steady=True)


def test_trim_reading_without_limit_cycle_fails():
    # Only the reg bench reads a stalled pump; a trim reading of one must fail
    t, vout, enable = stalled_record()
    with pytest.raises(MeasureError):
        post.regulation(record(t, vout, 5e-6, 2e-6, enable=enable), 10)


def test_garbled_reg_record_fails(tmp_path):
    header = "time v(vout) v(vdd) i(vsupply) i(vbias_supply) i(vref) v(xdut.en)\n"
    rows = [f"{n * 1e-6:g} 2.0 3.3 0 0 0 3.3\n" for n in range(30)]
    rows[20] = "2e-05 2.0 3.3 garbled 0 0 3.3\n"
    (tmp_path / "reg.txt").write_text(header + "".join(rows))
    assert post.main(["reg", "--dir", str(tmp_path)]) == 1
    (tmp_path / "reg.txt").write_text(header.replace(" v(xdut.en)", "") + "0 2 3.3 0 0 0\n1e-6 2 3.3 0 0 0\n"
                                      "2e-6 2 3.3 0 0 0\n")
    assert post.main(["reg", "--dir", str(tmp_path)]) == 1


# power-down

def test_power_down_sign_and_window():
    t = np.linspace(0, 30e-6, 3001)
    i_vdd = np.where(t < 15e-6, 5e-6, 0.25e-6)
    figures = post.power_down(record(t, np.full_like(t, 1.9), i_vdd, 1e-9), 10e-6)
    assert figures["idd_ua"] == pytest.approx(0.251, rel=1e-3)
    assert figures["i_ibias_ua"] == pytest.approx(0.001, rel=1e-3)
    assert figures["vout_window_start_v"] == pytest.approx(1.9)


def test_power_down_takes_every_pin():
    print("adding the VDD, IBIAS and VREF pins in power-down")
    t = np.linspace(0, 30e-6, 3001)
    figures = post.power_down(record(t, np.full_like(t, 1.9), 0.25e-6, 0.04e-6, i_ref=0.06e-6), 10e-6)
    assert figures["i_vref_ua"] == pytest.approx(0.06, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(0.35, rel=1e-3)
    swapped = post.power_down(record(t, np.full_like(t, 1.9), 0.25e-6, 0.06e-6, i_ref=0.04e-6), 10e-6)
    assert swapped["i_vref_ua"] == pytest.approx(0.04, rel=1e-3)

    # A pin that sources current takes it off the total
    sourcing = post.power_down(record(t, np.full_like(t, 1.9), 0.25e-6, 0.0, i_ref=-0.05e-6), 10e-6)
    assert sourcing["idd_ua"] == pytest.approx(0.20, rel=1e-3)


def test_power_down_without_the_reference_current_fails(tmp_path):
    header = "time v(vout) v(vdd) i(vsupply) i(vbias_supply)\n"
    rows = [f"{n * 1e-6:g} 1.9 3.6 -2.5e-7 0\n" for n in range(31)]
    (tmp_path / "pd.txt").write_text(header + "".join(rows))
    assert post.main(["pd", "--dir", str(tmp_path)]) == 1
    (tmp_path / "pd.txt").write_text(header.replace("\n", " i(vref)\n")
                                     + "".join(row.replace("\n", " -6e-8\n") for row in rows))
    assert post.main(["pd", "--dir", str(tmp_path)]) == 0


def test_power_down_refuses_a_moving_output():
    # 0.1 V in 10 us into 20 pF is 200 nA, far from settled
    t = np.linspace(0, 30e-6, 3001)
    vout = 1.9 + 0.01 * t * 1e6
    with pytest.raises(MeasureError):
        post.power_down(record(t, vout, 0.25e-6, 0.0), 10e-6)
    with pytest.raises(MeasureError):
        post.power_down(record(t, vout[::-1].copy(), 0.25e-6, 0.0), 10e-6)


def test_held_start():
    t = np.linspace(0, 10e-6, 1001)
    table = {"time": t, "v(vout)": np.where(t < 3e-6, 8.05, 7.9)}
    assert post.held_start(table, 2e-6, 8.05, 0.05) == pytest.approx(8.05)
    with pytest.raises(MeasureError):
        post.held_start(table, 2e-6, 8.20, 0.05)
    with pytest.raises(MeasureError):
        post.held_start({"time": t, "v(vout)": np.zeros_like(t)}, 2e-6, 8.05, 0.05)


def test_missing_record_fails(tmp_path):
    assert post.main(["reg", "--dir", str(tmp_path)]) == 1
    (tmp_path / "pd.txt").write_text("time v(vout)\n0 1\n1 2\n2 3\n")
    assert post.main(["pd", "--dir", str(tmp_path)]) == 1
    (tmp_path / "startup.txt").write_text("time v(vout) v(vdd) i(vsupply) i(vbias_supply)\n0 0 3 0 0\n1 1 3 0 0\n"
                                          "2 2 3 0 0\n")
    assert post.main(["startup", "--dir", str(tmp_path)]) == 1
