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
