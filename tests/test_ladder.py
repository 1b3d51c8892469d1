"""Ladder sizing arithmetic"""

import math

import pytest

from sizing import ladder


def row(vdd_tag="3v3", alpha=0.0, cpmp=0.0, v_inf=10.0):
    values = {name: 1.0 for name in ladder.COLUMNS}
    values.update(alpha_t=alpha, cfly_pf=1.4, cpmp_pf=cpmp, v_inf_v=v_inf)
    values["vdd"] = int(vdd_tag[0]) + int(vdd_tag[2]) / 10
    return values


def write_table(path, views, drop=None):
    lines = ["# test table", ",".join(["view", "corner"] + ladder.COLUMNS)]
    for view in views:
        for corner in ladder.REQUIRED:
            cells = ["1.0"] * len(ladder.COLUMNS)
            if drop:
                cells[ladder.COLUMNS.index(drop)] = ""
            lines.append(",".join([view, corner] + cells))
    path.write_text("\n".join(lines) + "\n")


def test_ideal_ladder_reaches_n_plus_one_supplies():
    # With alpha_T = 0, V_T = 0 and no load, V_inf = (N + 1) VDD
    corner = ladder.Corner("tt_3v3_27", row(), 1.4e-12, 1.4)
    assert corner.v_inf(5, 0.0) == pytest.approx(6 * 3.3)


def test_top_plate_and_load_lower_v_inf():
    # alpha_T = 0.1 gives Vphi = 3.0 V, and 1.4 uA at 10 MHz on 1.4 pF costs 0.1 V a stage
    corner = ladder.Corner("tt_3v3_27", row(alpha=0.1), 1.4e-12, 1.4)
    assert corner.v_phi == pytest.approx(3.0)
    assert corner.v_inf(4, 0.5, 1.4e-6) == pytest.approx(4 * 2.5 + 3.3 - 0.5 - 0.4)


def test_start_time_of_unloaded_recursion():
    # Without the resistive load b = beta, so j = ln(1 - 7.2 / V_inf) / ln(beta) cycles
    corner = ladder.Corner("tt_3v3_27", row(cpmp=0.0), 1.4e-12, 1.4)
    a, b = corner.recursion(5, 0.0)
    beta = 1 / (1 + 1.4e-12 / (5 * 20e-12))
    assert b == pytest.approx(beta - ladder.PERIOD / (ladder.R_LOAD * 20e-12))
    v_end = a / (1 - b)
    expected = math.log(1 - 7.2 / v_end) / math.log(b) * ladder.PERIOD
    assert corner.t_start(5, 0.0) == pytest.approx(expected)


def test_ladder_vt_returns_the_equation_answer():
    # A bench V_inf made by the equation at V_T = 1.0 V gives back 1.0 V
    corner = ladder.Corner("ss_3v0_m10", row("3v0", alpha=0.05), 1.4e-12, 1.4)
    v_out = 9.0
    for _ in range(50):
        v_out = corner.v_inf(ladder.N_BENCH, 1.0, v_out / ladder.R_LOAD)
    measured = row("3v0", alpha=0.05, v_inf=v_out)
    assert ladder.ladder_vt(corner, measured) == pytest.approx(1.0)


def test_load_reads_both_views(tmp_path):
    path = tmp_path / "measured.csv"
    write_table(path, ["schematic", "extracted"])
    views = ladder.load(path)
    assert sorted(views) == ["extracted", "schematic"]
    assert views["extracted"]["ss_3v0_m10"]["vdd"] == pytest.approx(3.0)


def test_load_refuses_a_missing_view(tmp_path):
    path = tmp_path / "measured.csv"
    write_table(path, ["schematic"])
    with pytest.raises(SystemExit):
        ladder.load(path)


def test_load_refuses_a_missing_figure(tmp_path):
    path = tmp_path / "measured.csv"
    write_table(path, ["schematic", "extracted"], drop="alpha_t")
    with pytest.raises(SystemExit):
        ladder.load(path)


def test_stage_count_from_loaded_headroom():
    # At 3.0 V with alpha_T = 0 and V_T = 1.0 V, V_inf = 2 N + 2 less 0.148 V a stage for 2.08 uA
    # on 1.4 pF, so N = 3 gives 7.56 V and N = 4 gives 9.41 V against the 8.6 V needed
    table = {"ss_3v0_m10": row("3v0", v_inf=12.0)}
    assert ladder.choose_stages(table, 1.4e-12, 1.4) == 4


# metered stage currents

def test_stage_run_at_its_own_currents_is_kept():
    figures = {"vt_v": "0.968", "vt_current_ua": "1.993", "vt_start_current_ua": "29.99"}
    assert ladder.check_currents("ss_3v0_m10", figures) is figures


@pytest.mark.parametrize("low, high", [("0.286", "29.99"), ("1.993", "15.0"), ("4.0", "29.99"), ("-1.993", "29.99")])
def test_stage_run_off_its_currents_fails(low, high):
    with pytest.raises(SystemExit):
        ladder.check_currents("ss_3v0_m10", {"vt_current_ua": low, "vt_start_current_ua": high})


@pytest.mark.parametrize("figures", [{"vt_current_ua": "2.0"}, {"vt_current_ua": "nan", "vt_start_current_ua": "30"},
                                     {"vt_current_ua": "garbled", "vt_start_current_ua": "30"}])
def test_stage_run_without_a_current_fails(figures):
    with pytest.raises(SystemExit):
        ladder.check_currents("tt_3v3_27", figures)
