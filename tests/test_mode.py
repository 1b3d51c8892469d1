"""Power-down pulse figures on synthetic records"""

import numpy as np
import pytest

from measure import mode
from measure.waveform import MeasureError

VDD = 3.3
PERIOD = 2e-6


def pulse_record(release=25e-6, settle_at=31e-6, stop=50e-6, low_mean=7.7):
    """PD high to 2 us, low, high from 20 us to the release; limit cycles of 2 us whose mean is
    low_mean before settle_at and 8.0 V after."""
    t = np.linspace(0, stop, int(stop / 1e-9) + 1)
    pd = np.where((t < 2e-6) | ((t >= 20e-6) & (t < release)), VDD, 0.0)
    start = release + 0.2e-6
    phase = ((t - start) / PERIOD) % 1.0
    running = t >= start
    enable = np.where(running & (phase < 0.25), VDD, 0.0)
    mean = np.where(t - phase * PERIOD < settle_at, low_mean, 8.0)
    vout = np.where(running, mean + 0.1 * np.sin(2 * np.pi * phase), 7.5)
    # A large peak before the release must not count
    vout = np.where((t > 10e-6) & (t < 11e-6), 8.6, vout)
    vout = np.where((t > 40e-6) & (t < 40.1e-6), 8.25, vout)
    return {"time": t, "v(vout)": vout, "v(vdd)": np.full_like(t, VDD), "v(pd)": pd, "v(xdut.en)": enable}


def test_release_is_the_last_fall():
    table = pulse_record()
    assert mode.release_time(table["time"], table["v(pd)"], VDD / 2) == pytest.approx(25e-6, abs=2e-9)


def test_recovery_known_answer():
    # Cycles start at 25.2, 27.2, 29.2, 31.2 us: the first whole cycle inside starts at 31.2 us
    figures = mode.pd_pulse(pulse_record())
    assert figures["recover_us"] == pytest.approx(6.2, abs=0.01)
    assert figures["vout_peak_v"] == pytest.approx(8.25, abs=1e-6)
    assert figures["vout_release_v"] == pytest.approx(7.5, abs=1e-6)
    assert figures["en_runts"] == 0


def test_recovery_at_the_first_cycle():
    figures = mode.pd_pulse(pulse_record(low_mean=8.0))
    assert figures["recover_us"] == pytest.approx(0.2, abs=0.01)


def test_recovery_never_settled_reports_the_stop_time():
    figures = mode.pd_pulse(pulse_record(settle_at=60e-6))
    assert figures["recover_us"] == pytest.approx(25.0, abs=0.01)


def test_runts_of_both_polarities():
    t = np.linspace(0, 1e-6, 100001)
    enable = np.zeros_like(t)
    enable[(t > 100e-9) & (t < 105e-9)] = VDD
    enable[(t > 300e-9) & (t < 600e-9)] = VDD
    enable[(t > 400e-9) & (t < 410e-9)] = 0.0
    enable[(t > 700e-9) & (t < 730e-9)] = VDD
    assert mode.runts(t, enable, VDD / 2) == 2


def test_record_without_a_pulse_fails():
    table = pulse_record()
    table["v(pd)"] = np.where(table["time"] < 2e-6, VDD, 0.0)
    with pytest.raises(MeasureError):
        mode.pd_pulse(table)


def write(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name][::50] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path / "pd_pulse.txt", pulse_record())
    assert mode.main(["pd_pulse", "--dir", str(tmp_path)]) == 0
    assert "recover_us = 6.2" in capsys.readouterr().out


def test_missing_record_fails(tmp_path):
    assert mode.main(["pd_pulse", "--dir", str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path):
    write(tmp_path / "pd_pulse.txt", pulse_record())
    with open(tmp_path / "pd_pulse.txt", "a") as handle:
        handle.write("5.1e-05 8.0 3.3 nan-ish 0\n")
    assert mode.main(["pd_pulse", "--dir", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    table = pulse_record()
    del table["v(pd)"]
    write(tmp_path / "pd_pulse.txt", table)
    assert mode.main(["pd_pulse", "--dir", str(tmp_path)]) == 1
