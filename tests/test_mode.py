"""Power-down pulse figures on synthetic records"""

import numpy as np
import pytest

from measure import mode
from measure.waveform import MeasureError

VDD = 3.3
PERIOD = 2e-6


def pulse_record(release=25e-6, settle_at=31e-6, stop=50e-6, low_mean=7.7, entry=20e-6, bump=0.03,
                 kicks=(0.005, -0.009)):
    """Limit cycles of 2 us from 4 us, PD high from the entry to the release, then limit cycles whose mean is
    low_mean before settle_at and 8.0 V after. VOUT falls from 8.0 to 7.5 V in power-down with a bump above its
    entry level, and VREF is kicked once after each edge."""
    t = np.linspace(0, stop, int(stop / 1e-9) + 1)
    pd = np.where((t < 2e-6) | ((t >= entry) & (t < release)), VDD, 0.0)

    # cycles before the entry, a peak of 8.1 V in each
    phase = ((t - 4e-6) / PERIOD) % 1.0
    before = (t >= 4e-6) & (t < entry)
    enable = np.where(before & (phase < 0.25), VDD, 0.0)
    vout = np.where(before, 8.0 + 0.1 * np.sin(2 * np.pi * phase), 7.5)

    # power-down
    held = (t >= entry) & (t < release)
    vout = np.where(held, 8.0 - 0.5 * (t - entry) / (release - entry), vout)
    vout = np.where((t > entry + 1e-6) & (t < entry + 1.5e-6), 8.0 + bump, vout)

    # cycles after the release
    start = release + 0.2e-6
    phase = ((t - start) / PERIOD) % 1.0
    running = t >= start
    enable = np.where(running & (phase < 0.25), VDD, enable)
    mean = np.where(t - phase * PERIOD < settle_at, low_mean, 8.0)
    vout = np.where(running, mean + 0.1 * np.sin(2 * np.pi * phase), vout)

    # Peaks before the entry must not count
    vout = np.where((t > 10e-6) & (t < 11e-6), 8.6, vout)
    vout = np.where((t > 40e-6) & (t < 40.1e-6), 8.25, vout)

    vref = np.full_like(t, 1.2)
    vref[(t > entry + 50e-9) & (t < entry + 60e-9)] += kicks[0]
    vref[(t > release + 100e-9) & (t < release + 120e-9)] += kicks[1]
    return {"time": t, "v(vout)": vout, "v(vdd)": np.full_like(t, VDD), "v(pd)": pd, "v(vref)": vref,
            "v(xdut.en)": enable}


def test_release_is_the_last_fall():
    table = pulse_record()
    assert mode.release_time(table["time"], table["v(pd)"], VDD / 2) == pytest.approx(25e-6, abs=2e-9)


def test_recovery_known_answer():
    # Cycles start at 25.2, 27.2, 29.2, 31.2 us: the first whole cycle inside starts at 31.2 us
    figures = mode.pd_pulse(pulse_record())
    assert figures["recover_us"] == pytest.approx(6.2, abs=0.01)
    assert figures["vout_peak_v"] == pytest.approx(8.25, abs=1e-6)
    assert figures["vout_release_v"] == pytest.approx(7.5, abs=1e-3)
    assert figures["en_runts"] == 0


def test_entry_known_answer():
    print("reading the entry of a power-down pulse")
    figures = mode.pd_pulse(pulse_record())
    assert figures["entry_us"] == pytest.approx(20.0, abs=0.01)
    assert figures["vout_entry_v"] == pytest.approx(8.0, abs=1e-3)
    assert figures["vout_cycle_peak_v"] == pytest.approx(8.1, abs=1e-3)
    assert figures["entry_rise_mv"] == pytest.approx(30.0, abs=0.5)


def test_entry_rise_scales_and_never_goes_negative():
    assert mode.pd_pulse(pulse_record(bump=0.06))["entry_rise_mv"] == pytest.approx(60.0, abs=0.5)
    assert mode.pd_pulse(pulse_record(bump=-0.2))["entry_rise_mv"] == pytest.approx(0.0, abs=0.5)


def test_peak_includes_the_entry():
    figures = mode.pd_pulse(pulse_record(bump=0.4))
    assert figures["vout_peak_v"] == pytest.approx(8.4, abs=1e-6)


def test_reference_steps_at_both_edges():
    print("reading VREF's steps at entry and release")
    figures = mode.pd_pulse(pulse_record(kicks=(0.005, -0.009)))
    assert figures["vref_step_entry_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["vref_step_release_mv"] == pytest.approx(9.0, abs=0.01)
    assert figures["vref_step_mv"] == pytest.approx(9.0, abs=0.01)
    swapped = mode.pd_pulse(pulse_record(kicks=(-0.009, 0.005)))
    assert swapped["vref_step_entry_mv"] == pytest.approx(9.0, abs=0.01)
    assert swapped["vref_step_mv"] == pytest.approx(9.0, abs=0.01)


def test_reference_step_from_the_level_before_the_edge():
    # A level that moves before the edge is taken where it stands 10 ns before
    t = np.linspace(0, 2e-6, 2001)
    vref = np.where(t < 0.9e-6, 1.19, 1.2)
    vref[(t > 1.1e-6) & (t < 1.12e-6)] = 1.212
    assert mode.reference_step(t, vref, 1e-6) == pytest.approx(0.012, abs=1e-6)
    with pytest.raises(MeasureError):
        mode.reference_step(t, vref, 1.8e-6)


def test_too_few_cycles_before_the_entry_fails():
    table = pulse_record()
    table["v(xdut.en)"] = np.where(table["time"] < 20e-6, 0.0, table["v(xdut.en)"])
    with pytest.raises(MeasureError):
        mode.pd_pulse(table)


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
        handle.write("5.1e-05 8.0 3.3 0 nan-ish 0\n")
    assert mode.main(["pd_pulse", "--dir", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    for column in ("v(pd)", "v(vref)"):
        table = pulse_record()
        del table[column]
        write(tmp_path / "pd_pulse.txt", table)
        assert mode.main(["pd_pulse", "--dir", str(tmp_path)]) == 1
