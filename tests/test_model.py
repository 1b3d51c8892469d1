"""Pump model parameters and comparison"""

import math
import os
import stat

import numpy as np
import pytest

from measure import model
from measure.waveform import MeasureError


# model output

def test_figures_read():
    text = "check open_loop_output: pass (model 13.0 V)\nt_7v2_us = 7.25\neff_pct = 12.5\nnoise line\n"
    figures = model.parse_figures(text, ["t_7v2_us", "eff_pct"])
    assert figures == {"t_7v2_us": 7.25, "eff_pct": 12.5}


def test_garbled_figure_fails():
    with pytest.raises(MeasureError):
        model.parse_figures("t_7v2_us = 7.2.5\n")
    with pytest.raises(MeasureError):
        model.parse_figures("eff_pct = nan\n")


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        model.parse_figures("t_7v2_us = 7.25\n", ["t_7v2_us", "eff_pct"])


def test_parameter_not_a_number_fails():
    assert model.plusargs({"vdd": 3.3}) == ["+vdd=3.3"]
    with pytest.raises(MeasureError):
        model.plusargs({"vdd": float("nan")})
    with pytest.raises(MeasureError):
        model.plusargs({"vdd": "3.3"})


def fake_model(folder, body):
    path = os.path.join(folder, "fake_model")
    with open(path, "w") as handle:
        handle.write("#!/bin/sh\n" + body)
    os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
    return path


def test_failed_model_run_fails(tmp_path):
    failing = fake_model(str(tmp_path), "echo 't_7v2_us = 7'\nexit 1\n")
    with pytest.raises(MeasureError):
        model.run(failing, {"vdd": 3.3}, log=lambda line: None)


def test_model_run_without_figures_fails(tmp_path):
    silent = fake_model(str(tmp_path), "echo 'model: every check passed'\n")
    with pytest.raises(MeasureError):
        model.run(silent, {"vdd": 3.3}, log=lambda line: None)


# stage transfer

def transfer_record():
    # P1 falls through 1.65 V at 4.9 us with a drop of 1.0 V; the drop is 1.2 V from 4.92 us, where P1 rises again
    t = np.linspace(4.8e-6, 5.0e-6, 2001)
    clock = np.where(t < 4.9e-6, 3.3, 0.0)
    clock = np.where(t >= 4.95e-6, 3.3, clock)
    upper = 5.0 + (t - 4.8e-6) * 2e6
    lower = upper - 1.0 - np.where(t > 4.92e-6, 0.2, 0.0)
    return {"time": t, "p1": clock, "a": upper, "b": lower}


def test_drop_read_at_falling_edge():
    assert model.drop_at_edge(transfer_record(), "a", "b", "p1", 1.65, 4.85e-6) == pytest.approx(1.0, abs=0.01)


def test_drop_sign():
    assert model.drop_at_edge(transfer_record(), "b", "a", "p1", 1.65, 4.85e-6) == pytest.approx(-1.0, abs=0.01)


def test_drop_without_edge_fails():
    with pytest.raises(MeasureError):
        model.drop_at_edge(transfer_record(), "a", "b", "p1", 1.65, 4.96e-6)


def test_stage_current_over_the_period_before_the_fall():
    # 30 uA flows for the half period before P1 falls at 4.9 us and 90 uA in the half before that
    t = np.linspace(4.7e-6, 5.0e-6, 3001)
    clock = np.where((t >= 4.85e-6) & (t < 4.9e-6), 3.3, 0.0)
    current = np.where((t >= 4.85e-6) & (t < 4.9e-6), 60e-6, 0.0)
    current = np.where((t >= 4.75e-6) & (t < 4.8e-6), 180e-6, current)
    table = {"time": t, "p1": clock, "i": current}
    assert model.stage_current(table, "i", "p1", 1.65, 4.8e-6, 100e-9) == pytest.approx(30e-6, rel=0.01)
    with pytest.raises(MeasureError):
        model.stage_current(table, "i", "p1", 1.65, 4.95e-6, 100e-9)


def test_transfer_curve_sorted_from_any_order():
    points = [(2e-6, 1.00), (8e-6, 1.03), (30e-6, 1.14), (60e-6, 1.25)]
    for order in (points, points[::-1], [points[2], points[0], points[3], points[1]]):
        currents, drops = model.transfer_curve(order)
        assert currents == [2e-6, 8e-6, 30e-6, 60e-6]
        assert drops == [1.00, 1.03, 1.14, 1.25]


def test_transfer_curve_falling_or_degenerate_fails():
    with pytest.raises(MeasureError):
        model.transfer_curve([(2e-6, 1.14), (30e-6, 1.00)])
    with pytest.raises(MeasureError):
        model.transfer_curve([(2e-6, 1.0), (8e-6, 1.1), (30e-6, 1.05)])
    with pytest.raises(MeasureError):
        model.transfer_curve([(2e-6, 1.0), (2e-6, 1.1)])
    with pytest.raises(MeasureError):
        model.transfer_curve([(2e-6, 1.0)])
    with pytest.raises(MeasureError):
        model.transfer_curve([(2e-6, 0.1), (4e-6, 0.3)])


# open core

def test_alpha_known_answer():
    # A 0.2 V rail step lifts the node by 0.2 / 1.05 V beyond the 0.01 V that the supply alone gives it
    assert model.alpha_from_steps(0.2, 0.2 / 1.05 + 0.01, 0.01) == pytest.approx(0.05, rel=1e-9)


def test_alpha_impossible_steps_fail():
    with pytest.raises(MeasureError):
        model.alpha_from_steps(0.2, 0.01, 0.01)
    with pytest.raises(MeasureError):
        model.alpha_from_steps(0.2, 0.25, 0.01)


def test_output_capacitance_recovers_the_recursion():
    c_out, c_fly, alpha, stages, period, r_load = 22.1e-12, 1.4e-12, 0.04, 5, 100e-9, 4e6
    k = (1 + alpha) * c_fly / stages
    beta = 1 / (1 + k / c_out) - period / (r_load * c_out)
    v_inf = 14.0
    outputs = [v_inf - v_inf * beta**j for j in (10, 30, 50)]
    fitted_beta, fitted_inf = model.recursion_fit(*outputs, 20)
    assert fitted_beta == pytest.approx(beta, rel=1e-9)
    assert fitted_inf == pytest.approx(v_inf, rel=1e-6)
    assert model.output_capacitance(fitted_beta, c_fly, alpha, stages, period, r_load) == pytest.approx(c_out, rel=1e-6)


def test_recursion_that_does_not_settle_fails():
    with pytest.raises(MeasureError):
        model.recursion_fit(1.0, 3.0, 6.0, 20)
    with pytest.raises(MeasureError):
        model.recursion_fit(6.0, 3.0, 1.0, 20)


def test_a_of_n():
    assert model.a_of_n(5) == pytest.approx(92 / 60)
    assert model.a_of_n(4) == pytest.approx(78 / 60)


def test_cycle_energy_known_answer():
    t = np.linspace(0, 2e-6, 2001)
    table = {"time": t, "i(vs)": np.full_like(t, -1e-3)}
    assert model.cycle_energy(table, "i(vs)", 3.3, 0.5e-6, 1.5e-6, 100e-9) == pytest.approx(3.3e-10, rel=1e-6)


def test_cycle_energy_needs_whole_cycles():
    t = np.linspace(0, 2e-6, 2001)
    table = {"time": t, "i(vs)": np.full_like(t, -1e-3)}
    with pytest.raises(MeasureError):
        model.cycle_energy(table, "i(vs)", 3.3, 0.5e-6, 1.55e-6, 100e-9)


def test_top_plate_energy():
    assert model.top_plate_energy(5, 1.4e-12, 0.05, 3.3) == pytest.approx(5 * 1.4e-12 * 3.3**2 * 0.05 / 1.05)


# divider and comparator

def test_trip_and_delay_known_answer_in_both_orders():
    trip, delay = 8.02, 60e-9
    slow, fast = (0.12e6, trip + 0.12e6 * delay), (1e6, trip + 1e6 * delay)
    for first, second in ((slow, fast), (fast, slow)):
        found_trip, found_delay = model.trip_and_delay(first, second)
        assert found_trip == pytest.approx(trip, abs=1e-9)
        assert found_delay == pytest.approx(delay, rel=1e-6)


def test_trip_and_delay_falling_ramps():
    trip, delay = 7.98, 45e-9
    found_trip, found_delay = model.trip_and_delay((-0.12e6, trip - 0.12e6 * delay), (-1e6, trip - 1e6 * delay))
    assert found_trip == pytest.approx(trip, abs=1e-9)
    assert found_delay == pytest.approx(delay, rel=1e-6)


def test_trip_and_delay_small_lead_is_kept_signed():
    trip, delay = 8.02, -7.5e-9
    found_trip, found_delay = model.trip_and_delay((0.12e6, trip + 0.12e6 * delay), (1e6, trip + 1e6 * delay))
    assert found_trip == pytest.approx(trip, abs=1e-9)
    assert found_delay == pytest.approx(delay, rel=1e-6)


def test_trip_and_delay_bad_ramps_fail():
    with pytest.raises(MeasureError):
        model.trip_and_delay((1e6, 8.0), (1e6, 8.1))
    with pytest.raises(MeasureError):
        model.trip_and_delay((1e6, 8.0), (-1e6, 8.1))
    with pytest.raises(MeasureError):
        model.trip_and_delay((0.1e6, 8.1), (1e6, 8.0))


def comparator_record():
    # VOUT ramps up at 1 V/us from 7.7 V at 1 us; EN falls at 1.3 us and rises at 2.5 us
    t = np.linspace(0, 3e-6, 30001)
    vout = np.clip(7.7 + (t - 1e-6) * 1e6, 7.7, 8.3)
    enable = np.where((t > 1.3e-6) & (t < 2.5e-6), 0.0, 3.3)
    return {"time": t, "v(vout)": vout, "en": enable}


def test_edge_level_reads_the_right_edge():
    slope, level = model.edge_level(comparator_record(), "en", 1.65, "fall", 1e-6, 2e-6)
    assert level == pytest.approx(8.0, abs=1e-3)
    assert slope == pytest.approx(1e6, rel=1e-3)
    slope, level = model.edge_level(comparator_record(), "en", 1.65, "rise", 2e-6, 3e-6)
    assert level == pytest.approx(8.3, abs=1e-3)
    assert slope == pytest.approx(0.0, abs=1e3)


def test_edge_outside_window_fails():
    with pytest.raises(MeasureError):
        model.edge_level(comparator_record(), "en", 1.65, "fall", 1.4e-6, 2e-6)


def test_mean_current_sums_sources_into_the_circuit():
    t = np.linspace(0, 1e-6, 101)
    table = {"time": t, "i(va)": np.full_like(t, -8e-6), "i(vb)": np.full_like(t, -2e-6)}
    assert model.mean_current(table, ["i(va)", "i(vb)"], 0.2e-6, 0.8e-6) == pytest.approx(10e-6, rel=1e-9)


# comparison

def test_startup_error_sign():
    assert model.startup_error_pct(7.9, 7.18) == pytest.approx(100 * 0.72 / 7.18)
    assert model.startup_error_pct(6.5, 7.18) < 0


def test_startup_error_needs_both_times():
    with pytest.raises(MeasureError):
        model.startup_error_pct(7.0, 0.0)
    with pytest.raises(MeasureError):
        model.startup_error_pct(math.nan, 7.0)
