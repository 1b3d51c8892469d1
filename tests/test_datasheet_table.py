import importlib.util
import pathlib

import pytest


def table_script():
    path = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "datasheet_table.py"
    spec = importlib.util.spec_from_file_location("datasheet_table", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_run(folder, rows):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},%,schematic" for row, where, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return spec / "values.csv"


# margin to the nearer limit

def test_margin_known_answers():
    table = table_script()
    assert table.margin({"name": "a", "max": 15}, 7.18) == pytest.approx(7.82)
    assert table.margin({"name": "b", "min": 10}, 12.55) == pytest.approx(2.55)
    assert table.margin({"name": "c", "min": 7.84, "max": 8.16}, 8.10) == pytest.approx(0.06)
    assert table.margin({"name": "c", "min": 7.84, "max": 8.16}, 7.90) == pytest.approx(0.06)


def test_margin_is_negative_when_missed():
    table = table_script()
    assert table.margin({"name": "a", "max": 1.0}, 1.5) == pytest.approx(-0.5)
    assert table.margin({"name": "b", "min": 10}, 8.74) == pytest.approx(-1.26)


def test_margin_without_a_limit_fails():
    table = table_script()
    with pytest.raises(table.TableError):
        table.margin({"name": "a"}, 1.0)


# worst of the mismatch samples

@pytest.mark.parametrize("order", [(-1.42, 0.62, 0.10), (0.62, 0.10, -1.42)])
def test_worst_sample_in_either_order(tmp_path, order):
    table = table_script()
    rows = [("trip", f"ss_3v0_m10 sample {k + 1}", value) for k, value in enumerate(order)]
    run = table.Run("extracted", str(write_run(tmp_path, rows)), "abc1234", "signoff run")
    text, worst = run.figure({"name": "trip", "figure": "trip_mc.err", "min": -1, "max": 1}, "ss_3v0_m10")
    assert worst == -1.42
    assert text == "-1.420 to 0.620 (3 samples)"


def test_one_corner_is_not_read_at_another(tmp_path):
    table = table_script()
    run = table.Run("extracted", str(write_run(tmp_path, [("startup_time", "tt_3v3_27", 7.18),
                                                           ("startup_time", "ss_3v0_m10", 9.86)])),
                    "abc1234", "signoff run")
    assert run.figure({"name": "startup_time", "figure": "startup.t_7v2_us", "max": 15}, "ss_3v0_m10")[1] == 9.86


# missing and garbled input

def test_missing_values_file_fails(tmp_path):
    table = table_script()
    with pytest.raises(table.TableError):
        table.read_values(str(tmp_path / "values.csv"))


@pytest.mark.parametrize("value", ["eight", "nan", ""])
def test_garbled_value_fails(tmp_path, value):
    table = table_script()
    with pytest.raises(table.TableError):
        table.read_values(str(write_run(tmp_path, [("startup_time", "tt_3v3_27", value)])))


def test_garbled_bench_log_fails(tmp_path):
    table = table_script()
    folder = tmp_path / "spec" / "stress" / "tt_3v3_27"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("vmim_max_v = nan\n")
    with pytest.raises(table.TableError):
        table.bench_figures(str(tmp_path), "stress", "tt_3v3_27")


# views

MODEL_ROW = {"name": "model_efficiency", "figure": "model.eff_pct", "min": 10}
STARTUP_ROW = {"name": "startup_time", "figure": "startup.t_7v2_us", "max": 15}


def model_run(folder):
    # A run of the whole configuration holds the model bench's own record beside values.csv
    path = write_run(folder, [("model_efficiency", "tt_3v3_27", 12.08), ("startup_time", "tt_3v3_27", 7.18)])
    bench = folder / "spec" / "model" / "tt_3v3_27"
    bench.mkdir(parents=True)
    (bench / "command.log").write_text("t_7v2_us = 7.26\neff_pct = 12.08\n")
    return str(path)


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_transistor_views_take_no_model_figure(tmp_path, view):
    table = table_script()
    run = table.Run(view, model_run(tmp_path), "abc1234", "signoff run")
    assert run.figure(MODEL_ROW, "tt_3v3_27") is None
    assert run.figure({**MODEL_ROW, "name": "model_agreement", "figure": "model.startup_err_pct"},
                      "tt_3v3_27") is None
    assert run.figure(STARTUP_ROW, "tt_3v3_27") == ("7.180", 7.18)


def test_model_view_takes_the_model_figures(tmp_path):
    table = table_script()
    run = table.Run("model", model_run(tmp_path), "abc1234", "signoff run")
    assert run.figure(MODEL_ROW, "tt_3v3_27") == ("12.08", 12.08)
    assert run.figure(STARTUP_ROW, "tt_3v3_27") == ("7.260", 7.26)


def test_model_row_is_empty_under_extracted_in_the_table(tmp_path):
    table = table_script()
    values = model_run(tmp_path)
    runs = [table.Run(view, values, "abc1234", "signoff run") for view in ("extracted", "model")]
    lines, _ = table.table([MODEL_ROW], [{"name": "tt_3v3_27", "process": "tt"}], runs)
    assert lines[-1] == "| model_efficiency | at least 10 | tt_3v3_27 | none |  | 12.08 | 2.080 |"


# conditions of a row's run

UNTRIMMED_ROW = {"name": "untrimmed_trip_error", "figure": "trip_mc.err_untrimmed_pct", "min": -3.75, "max": 3.75,
                 "samples": 40, "corners": ["ss_3v0_m10"]}
SS = {"name": "ss_3v0_m10", "process": "ss", "vdd": 3.0, "temp": -10}


def test_untrimmed_error_is_labelled_with_its_conditions(tmp_path):
    table = table_script()
    run = table.Run("extracted", str(write_run(tmp_path, [("untrimmed_trip_error", "ss_3v0_m10 sample 1", -1.11),
                                                          ("untrimmed_trip_error", "ss_3v0_m10 sample 2", 0.95)])),
                    "abc1234", "signoff run")
    lines, _ = table.table([UNTRIMMED_ROW], [SS], [run])
    assert lines[-1].startswith(
        "| untrimmed_trip_error | -3.75 to 3.75 | ss, 3.3 V, 27 C | -1.110 to 0.950 (2 samples) |")
    assert table.corner_label({"name": "trimmed", "figure": "trip_mc.err_trimmed_cold_pct"}, SS) == "ss_3v0_m10"


def test_corner_without_a_process_fails():
    table = table_script()
    with pytest.raises(table.TableError):
        table.corner_label(UNTRIMMED_ROW, {"name": "ss_3v0_m10"})


def test_row_at_an_unknown_corner_fails(tmp_path):
    table = table_script()
    values = write_run(tmp_path, [("startup_time", "tt_3v3_27", 7.18)])
    run = table.Run("extracted", str(values), "abc1234", "signoff run")
    with pytest.raises(table.TableError):
        table.table([{**STARTUP_ROW, "corners": ["nokit_corner"]}], [SS], [run])
