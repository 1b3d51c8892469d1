"""Specification table of the datasheet"""

import argparse
import csv
import math
import os
import re
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "neva_bias.toml")
BEGIN = "<!-- specification table: begin -->"
END = "<!-- specification table: end -->"
VIEWS = ("schematic", "extracted", "model")
# The model runs start-up and the limit cycle at code 1000 only, so it stands beside those benches' rows and no
# other (not beside trim, which reads the trimmed code)
MODELLED_BENCHES = ("startup", "reg")
# The trip bench reads the error before trim at the trim point, at the corner's process only, so that row is labelled
# with the conditions it was run at instead of the corner's name
RUN_AT = {"trip_mc.err_untrimmed_pct": "3.3 V, 27 C"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class TableError(Exception):
    pass


def spec_rows(path):
    """Every [[spec]] row and [[corner]] table of a configuration and the files it includes, in order."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows, corners = [], []
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        included_rows, included_corners = spec_rows(os.path.join(ROOT, name))
        rows += included_rows
        corners += included_corners
    rows += config.get("spec", [])
    corners += config.get("corner", [])
    return rows, corners


def corner_label(row, corner):
    """The corner column's text: the corner's name, or the conditions that the row's bench ran at."""
    conditions = RUN_AT.get(row["figure"])
    if conditions is None:
        return corner["name"]
    if not corner.get("process"):
        raise TableError(f"corner {corner['name']} has no process for row {row['name']}")
    return f"{corner['process']}, {conditions}"


def read_values(path):
    """Values of one signoff run by row, each a list of (where, value)."""
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise TableError(f"{path}, line {line}: unparsed value {record['value']!r}") from error
            if not math.isfinite(value):
                raise TableError(f"{path}, line {line}: value {value} is not finite")
            values.setdefault(record["row"], []).append((record["where"], value))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def bench_figures(folder, bench, corner):
    """Figures that one bench printed at one corner, from its post or command log."""
    corner_folder = os.path.join(folder, "spec", bench, corner)
    for name in ("post.log", "command.log"):
        path = os.path.join(corner_folder, name)
        if os.path.isfile(path):
            break
    else:
        return None
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                value = float(match.group(2))
                if not math.isfinite(value):
                    raise TableError(f"{path}: {match.group(1)} = {match.group(2)} is not finite")
                found[match.group(1)] = value
    return found


class Run:
    def __init__(self, view, values_path, commit, command):
        if view not in VIEWS:
            raise TableError(f"view {view!r} is not one of {', '.join(VIEWS)}")
        self.view = view
        self.values_path = values_path
        self.commit = commit
        self.command = command
        self.folder = os.path.dirname(os.path.dirname(os.path.abspath(values_path)))
        self.values = read_values(values_path)
        self.model = {}
        if view == "model" and not os.path.isdir(os.path.join(self.folder, "spec", "model")):
            raise TableError(f"{self.folder} holds no model bench, so it has no model figures")

    def figure(self, row, corner):
        """The run's figure for a row at a corner as (text, worst value), or None."""
        if self.view == "model":
            return self.model_figure(row, corner)

        # A model.* figure belongs to the model's view, even when a transistor run printed it
        if row["figure"].startswith("model."):
            return None
        found = [(where, value) for where, value in self.values.get(row["name"], [])
                 if where == corner or where.startswith(corner + " ") or where.startswith(corner + ",")]
        if not found:
            return self.logged_figure(row, corner)
        if len(found) == 1:
            where, value = found[0]
            detail = where[len(corner):].strip(" ,")
            return format_value(value) + (f" ({detail})" if detail else ""), value

        # Report the spread of mismatch samples and judge the worst of them
        values = [value for _, value in found]
        worst = min(values, key=lambda value: margin(row, value))
        return f"{format_value(min(values))} to {format_value(max(values))} ({len(values)} samples)", worst

    def logged_figure(self, row, corner):
        # A row is left out of values.csv when its bench stopped at any corner, so read the corners that finished
        # from the bench's own log, and say so
        if row.get("samples") or row["figure"].startswith("model."):
            return None
        bench, name = row["figure"].split(".", 1)
        figures = bench_figures(self.folder, bench, corner)
        if figures is None:
            if os.path.isdir(os.path.join(self.folder, "spec", bench, corner)):
                return "stopped", None
            return None
        if name not in figures:
            return "stopped", None
        return f"{format_value(figures[name])} (bench log)", figures[name]

    def model_figure(self, row, corner):
        # The model bench prints its figures under the names that the transistor benches use
        if corner not in self.model:
            self.model[corner] = bench_figures(self.folder, "model", corner)
        figures = self.model[corner]
        if figures is None:
            return None
        bench, name = row["figure"].split(".", 1)
        if bench == "model":
            value = dict(self.values.get(row["name"], [])).get(corner)
        elif bench in MODELLED_BENCHES:
            value = figures.get(name)
        else:
            value = None
        if value is None:
            return None
        return format_value(value), value


def format_value(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}"
    if magnitude >= 0.01:
        return f"{value:.3f}"
    return f"{value:.2g}"


def margin(row, value):
    """Distance to the nearer limit in the row's unit; negative when the limit is missed."""
    spare = []
    if "min" in row:
        spare.append(value - row["min"])
    if "max" in row:
        spare.append(row["max"] - value)
    if not spare:
        raise TableError(f"row {row['name']} has no limit")
    return min(spare)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = f"at least {row['min']:g}{unit}"
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def cell_pair(row, found):
    if found is None:
        return ["none", ""]
    text, worst = found
    if worst is None:
        return [text, ""]
    spare = margin(row, worst)
    if spare < 0:
        if row.get("stretch"):
            return [text, f"missed by {format_value(-spare)}"]
        return [text, f"**fails by {format_value(-spare)}**"]
    return [text, format_value(spare)]


def table(rows, all_corners, runs):
    heading = ["row", "limit", "corner"]
    for run in runs:
        heading += [f"{run.view} ({run.commit})", "margin"]
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    empty = []
    by_name = {corner["name"]: corner for corner in all_corners}
    for row in rows:
        corners = row.get("corners", list(by_name))
        for corner in corners:
            if corner not in by_name:
                raise TableError(f"row {row['name']} names corner {corner}, which the configuration lacks")
            cells = [f"{row['name']}", limit_text(row), corner_label(row, by_name[corner])]
            figures = [run.figure(row, corner) for run in runs]
            if all(found is None for found in figures):
                empty.append(f"{row['name']} at {corner}")
            for found in figures:
                cells += cell_pair(row, found)
            lines.append("| " + " | ".join(cells) + " |")
    return lines, empty


def wrap(paragraph):
    return textwrap.fill(paragraph, width=116, break_long_words=False, break_on_hyphens=False)


def block(rows, all_corners, runs):
    lines, empty = table(rows, all_corners, runs)
    given = {run.view for run in runs}
    text = [BEGIN,
            wrap("This table is generated by `scripts/datasheet_table.py` from the values.csv files of the runs "
                 "listed below it. Regenerate it with `make datasheet` and do not edit it by hand."),
            ""] + lines + ["", "| view | commit | command | values |", "|---|---|---|---|"]
    for run in runs:
        path = os.path.abspath(run.values_path)
        shown = os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else run.values_path
        text.append(f"| {run.view} | {run.commit} | `{run.command}` | `{shown}` |")
    text.append("")
    notes = []
    for view in VIEWS:
        if view not in given:
            notes.append(f"No run of the {view} view was given, so the table has no {view} column.")
    notes.append("A margin is the distance to the nearer limit, in the row's unit. For mismatch samples it is that "
                 "of the worst sample. \"none\" means that the run has no record of the row's bench at that corner, "
                 "and \"stopped\" that the bench ran there and printed no figure. A figure marked (bench log) is "
                 "missing from values.csv because the row's bench stopped at another corner, and is read from the "
                 "bench's own log at this corner.")
    if empty:
        notes.append("No run gives a figure for " + ", ".join(empty) + ".")
    text += [wrap(" ".join(notes)), END]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=4, action="append", required=True,
                        metavar=("VIEW", "VALUES_CSV", "COMMIT", "COMMAND"),
                        help="one run: its view (schematic, extracted or model), its values.csv, its commit and "
                             "the command that made it; repeat for each column")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"),
                        help="document whose marked table is replaced")
    args = parser.parse_args()

    try:
        print(f"datasheet_table: reading the rows of {os.path.relpath(args.config, ROOT)}")
        rows, corners = spec_rows(args.config)
        runs = []
        for view, values_path, commit, command in args.run:
            print(f"datasheet_table: reading the {view} run at {commit} from {values_path}")
            runs.append(Run(view, values_path, commit, command))
        text = block(rows, corners, runs)

        # Replace the marked block of the document
        with open(args.out) as handle:
            document = handle.read()
        if document.count(BEGIN) != 1 or document.count(END) != 1:
            raise TableError(f"{args.out} must hold exactly one pair of table markers")
        head, rest = document.split(BEGIN)
        _, tail = rest.split(END)
        with open(args.out, "w") as handle:
            handle.write(head + text.rstrip("\n") + tail)
    except (OSError, TableError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_table: wrote {len(rows)} rows to {os.path.relpath(args.out, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
