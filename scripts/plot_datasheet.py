"""Datasheet plots from bench records"""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.post import STARTUP_LEVEL_V, release_time  # noqa: E402
from measure.waveform import MeasureError, first_crossing, limit_cycles, read_table  # noqa: E402
from trim.search import CODES, TARGET_V, nominal_gain  # noqa: E402

CORNERS = ("tt_3v3_27", "ss_3v0_m10", "ff_3v6_70")
COLOURS = {"tt_3v3_27": "tab:blue", "ss_3v0_m10": "tab:red", "ff_3v6_70": "tab:green"}
PLOTS = ("startup", "limit_cycle", "trim_transfer", "energy", "core")
STARTUP_LIMIT_US = 15.0
SHOWN_CYCLES = 3
WINDOW = (7.84, 8.16)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
READING = re.compile(r"trim: code ([01]{4}) gives ([-+0-9.eE]+) V$")
MAX_BYTES = 150_000

# Views of the records as the configurations simulate them
VIEWS = {
    "startup": "extracted core",
    "reg": "extracted core",
    "trim": "extracted core",
    "trim_transfer": "schematic divider, mux and comparator",
    "trim_regulated": "extracted core",
    "model": "model",
}


def checkout_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError("not in a git checkout, so the run cannot be named; give --commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "layout"],
                           capture_output=True, text=True)
    return result.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def corner_folder(folder, bench, corner):
    return os.path.join(folder, "spec", bench, corner)


def logged_figures(folder, bench, corner):
    """The "name = number" lines of a bench's post or command log at one corner; a garbled one fails."""
    for name in ("post.log", "command.log"):
        path = os.path.join(corner_folder(folder, bench, corner), name)
        if os.path.isfile(path):
            break
    else:
        raise MeasureError(f"no post.log or command.log in {corner_folder(folder, bench, corner)}")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"{path}: unparsed figure line {line.strip()!r}") from error
    if not found:
        raise MeasureError(f"{path}: no figures")
    return found, path


def save(figure, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise MeasureError(f"{path} is {size / 1000:.0f} kB, above {MAX_BYTES / 1000:.0f} kB")
    print(f"plot_datasheet: wrote {path} ({size / 1000:.0f} kB)")


def plot_startup(args, names):
    figure, axis = plt.subplots(figsize=(7.5, 4.2))
    for corner in CORNERS:
        path = os.path.join(corner_folder(args.startup, "startup", corner), "startup.txt")
        table = read_table(path, ["time", "v(vout)", "v(vdd)", "v(pd)"])
        release = release_time(table)
        t = table["time"]
        shown = (t >= release - 0.5e-6) & (t <= release + 16e-6)
        reached = first_crossing(t, table["v(vout)"], STARTUP_LEVEL_V, "rise", after=release)
        if reached is None:
            raise MeasureError(f"{path}: VOUT never reaches {STARTUP_LEVEL_V} V")
        reached_us = 1e6 * (reached - release)
        axis.plot(1e6 * (t[shown] - release), table["v(vout)"][shown], color=COLOURS[corner], linewidth=0.9,
                  label=f"{corner}, {reached_us:.2f} us")
        axis.plot([reached_us], [STARTUP_LEVEL_V], "o", color=COLOURS[corner], markersize=4)
        print(f"plot_datasheet: start-up at {corner} reaches {STARTUP_LEVEL_V} V {reached_us:.3f} us after release")

    # Mark the level and the limit
    axis.axhline(STARTUP_LEVEL_V, color="grey", linestyle=":", linewidth=0.8)
    axis.axvline(STARTUP_LIMIT_US, color="black", linestyle="--", linewidth=0.8)
    axis.text(STARTUP_LIMIT_US - 0.2, 0.5, "15 us limit", ha="right", fontsize=8)
    axis.text(0.2, STARTUP_LEVEL_V + 0.15, "7.2 V", fontsize=8)
    axis.set(xlabel="time from PD release (us)", ylabel="VOUT (V)", xlim=(-0.5, 16), ylim=(-0.3, 9.5))
    axis.legend(title="corner, time to 7.2 V", loc="lower right", fontsize=8, title_fontsize=8)
    axis.set_title(f"Start-up into 20 pF and 8 MOhm from 0 V, code 1000\n{names['startup']}", fontsize=9)
    figure.tight_layout()
    save(figure, os.path.join(args.out_dir, "startup.png"))


def plot_limit_cycle(args, names):
    columns = ["time", "v(vout)", "v(vdd)", "v(xdut.en)", "v(xdut.tap)"]
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        table = read_table(os.path.join(corner_folder(args.reg, "reg", corner), "reg.txt"), columns)
        t = table["time"]
        half = float(np.median(table["v(vdd)"])) / 2
        cycle = limit_cycles(t, table["v(vout)"], table["v(xdut.en)"], half, SHOWN_CYCLES)

        # Scale TAP by the mean VOUT over the mean TAP of the cycles shown
        shown = (t >= cycle["start"]) & (t <= cycle["stop"])
        scale = float(np.mean(table["v(vout)"][shown]) / np.mean(table["v(xdut.tap)"][shown]))
        time_us = (t[shown] - cycle["start"]) * 1e6
        axis.plot(time_us, table["v(vout)"][shown], label="VOUT")
        axis.plot(time_us, table["v(xdut.tap)"][shown] * scale, linewidth=0.7, label=f"TAP x {scale:.3f}")
        axis.axhspan(*WINDOW, color="grey", alpha=0.12)
        axis.set(xlabel="time (us)", title=f"{corner}, {1e6 * cycle['period']:.2f} us a cycle, "
                                            f"{1e3 * cycle['ripple_pp']:.0f} mV p-p")
        enable = axis.twinx()
        enable.plot(time_us, table["v(xdut.en)"][shown], color="tab:green", linewidth=0.5)
        enable.set_ylim(-0.5, 12)
        enable.set_yticks([])
        print(f"plot_datasheet: limit cycle at {corner}, mean {cycle['mean']:.4f} V, "
              f"ripple {1e3 * cycle['ripple_pp']:.1f} mV, {1e6 * cycle['period']:.2f} us a cycle")
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(loc="lower left", fontsize=7)
    figure.suptitle(f"Limit cycle at code 1000, last {SHOWN_CYCLES} cycles, {names['reg']}; "
                    "EN in green, 7.84 to 8.16 V shaded", fontsize=9)
    figure.tight_layout()
    save(figure, os.path.join(args.out_dir, "limit_cycle.png"))


def trim_readings(folder):
    """Regulated means that the trim bench read at 3.3 V and 27 C, by process corner."""
    readings = {}
    for corner in CORNERS:
        path = os.path.join(corner_folder(folder, "trim", corner), "command.log")
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from error
        found = {}
        for line in lines:
            match = READING.search(line.strip())
            if match:
                found[int(match.group(1), 2)] = float(match.group(2))
        if not found:
            raise MeasureError(f"{path}: no trim readings")
        readings[corner] = found
    return readings


def plot_trim_transfer(args, names):
    figures, path = logged_figures(args.transfer, "trim_transfer", "tt_3v3_27")
    codes = np.arange(CODES)
    try:
        centres = np.array([figures[f"trip_{code:04b}_v"] for code in codes])
        ups = np.array([figures[f"trip_up_{code:04b}_v"] for code in codes])
        downs = np.array([figures[f"trip_down_{code:04b}_v"] for code in codes])
    except KeyError as error:
        raise MeasureError(f"{path}: no figure {error}") from error
    readings = trim_readings(args.trim)
    nominal = np.array([TARGET_V * nominal_gain(code) for code in codes])
    regulated = None
    if args.regulated:
        found, path = logged_figures(args.regulated, "trim_regulated", "tt_3v3_27")
        try:
            regulated = np.array([found[f"vout_{code:04b}_v"] for code in codes])
        except KeyError as error:
            raise MeasureError(f"{path}: no figure {error}") from error

    figure, (axis, error_axis) = plt.subplots(2, 1, figsize=(7.5, 6), sharex=True,
                                              gridspec_kw={"height_ratios": [2, 1]})
    axis.plot(codes, nominal, color="grey", linewidth=0.8, label="nominal, 8.0 V x (1 + (code - 7.5) x 0.5 %)")
    axis.fill_between(codes, downs, ups, color="tab:blue", alpha=0.2, label="trip down to trip up")
    axis.plot(codes, centres, "o-", color="tab:blue", markersize=4,
              label=f"trip centre, trim_transfer bench, tt, 3.3 V, 27 C, {names['trim_transfer']}")
    if regulated is not None:
        axis.plot(codes, regulated, "s-", color="black", markersize=3, linewidth=0.8,
                  label=f"regulated mean, trim_regulated bench, tt, 3.3 V, 27 C, {names['trim_regulated']}")
        error_axis.plot(codes, 100 * (regulated / nominal - 1), "s-", color="black", markersize=3, linewidth=0.8)
        steps = 100 * (regulated[1:] / regulated[:-1] - 1)
        print(f"plot_datasheet: regulated means {regulated[0]:.4f} to {regulated[-1]:.4f} V, "
              f"steps {steps.min():.3f} to {steps.max():.3f} %")
    markers = {"tt_3v3_27": "s", "ss_3v0_m10": "v", "ff_3v6_70": "^"}
    for corner in CORNERS:
        found = readings[corner]
        process = corner.split("_")[0]
        axis.plot(list(found), list(found.values()), markers[corner], color=COLOURS[corner], markersize=6,
                  fillstyle="none", label=f"regulated mean read by the trim bench, {process} process, 3.3 V, 27 C")
        error_axis.plot(list(found), [100 * (value / nominal[code] - 1) for code, value in found.items()],
                        markers[corner], color=COLOURS[corner], markersize=6, fillstyle="none")
    axis.axhspan(*WINDOW, color="grey", alpha=0.1)
    axis.set(ylabel="VOUT (V)")
    axis.legend(fontsize=6.5, loc="upper left")
    heading = "Trim transfer: divider, mux and comparator trip (no mismatch) and whole-macro readings"
    if regulated is None:
        heading += "\nno regulated output at every code was given"
    axis.set_title(f"{heading}\nopen markers: {names['trim']}", fontsize=9)

    # Show each code's error against its nominal level
    error_axis.plot(codes, 100 * (centres / nominal - 1), "o-", color="tab:blue", markersize=4)
    error_axis.axhline(0, color="grey", linewidth=0.8)
    error_axis.set(xlabel="trim code", ylabel="against nominal (%)")
    error_axis.set_xticks(codes)
    error_axis.set_xticklabels([f"{code:04b}" for code in codes], rotation=90, fontsize=7)
    figure.tight_layout()
    steps = 100 * (centres[1:] / centres[:-1] - 1)
    print(f"plot_datasheet: trip centres {centres[0]:.4f} to {centres[-1]:.4f} V, "
          f"steps {steps.min():.3f} to {steps.max():.3f} %")
    save(figure, os.path.join(args.out_dir, "trim_transfer.png"))


def energy_branches(figures):
    # Skip the transistor figures that the model bench prints beside its own for comparison
    return {name[2:-3]: value for name, value in figures.items()
            if re.fullmatch(r"e_\w+_nj", name) and not name.endswith("_transistor_nj")}


def plot_energy(args, names):
    transistors, model = {}, {}
    for corner in CORNERS:
        found, _ = logged_figures(args.startup, "startup", corner)
        transistors[corner] = energy_branches(found)
        for branch in ("vdd", "ibias"):
            if branch not in transistors[corner]:
                raise MeasureError(f"the startup bench at {corner} printed no e_{branch}_nj")
        if os.path.isdir(corner_folder(args.model, "model", corner)):
            found, path = logged_figures(args.model, "model", corner)
            model[corner] = energy_branches(found)
            if not model[corner]:
                raise MeasureError(f"{path}: no e_<branch>_nj figures")
    if model and set(model) != set(CORNERS):
        raise MeasureError(f"the model bench ran at {', '.join(sorted(model))} only")

    figure, axis = plt.subplots(figsize=(7.5, 4.2))
    views = [("transistors", transistors)] + ([("model", model)] if model else [])
    width = 0.8 / len(views)
    branches = sorted({branch for _, records in views for record in records.values() for branch in record
                       if branch != "load"})
    colours = dict(zip(branches, plt.cm.tab10.colors))
    tallest = 0.0
    for position, (view, records) in enumerate(views):
        for index, corner in enumerate(CORNERS):
            x = index + (position - (len(views) - 1) / 2) * width
            bottom = 0.0
            for branch in branches:
                value = records[corner].get(branch)
                if value is None:
                    continue
                axis.bar(x, value, width * 0.9, bottom=bottom, color=colours[branch],
                         hatch="//" if view == "model" else None, edgecolor="white",
                         label=f"{branch} ({view})")
                bottom += value
            if "load" in records[corner]:
                axis.plot([x - width * 0.45, x + width * 0.45], [records[corner]["load"]] * 2, color="black",
                          linewidth=1.5, label=f"gained by 20 pF ({view})")
            axis.text(x, bottom, f"{bottom:.2f}", ha="center", va="bottom", fontsize=7)
            tallest = max(tallest, bottom)
            print(f"plot_datasheet: start-up energy at {corner} ({view}): "
                  + ", ".join(f"{branch} {value:.3f} nJ" for branch, value in sorted(records[corner].items())))
    handles, labels = axis.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axis.legend(unique.values(), unique.keys(), fontsize=7, loc="upper center", ncol=3)
    axis.set_ylim(0, 1.4 * tallest)
    axis.set_xticks(range(len(CORNERS)))
    axis.set_xticklabels(CORNERS)
    axis.set(ylabel="energy from release to 7.2 V (nJ)")
    title = f"Start-up energy by supply branch, {names['startup']}"
    if model:
        title += f"\nmodel (hatched): {names['model']}"
    else:
        title += "\ntransistors only: no model bench record was found, so no model figure is drawn"
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    save(figure, os.path.join(args.out_dir, "startup_energy.png"))


def plot_core(args, names):
    import gdstk

    if not os.path.isfile(args.gds):
        raise MeasureError(f"{args.gds} is missing: run make layout first")
    library = gdstk.read_gds(args.gds)
    cell = next((cell for cell in library.top_level() if cell.name == "neva_core"), None)
    if cell is None:
        raise MeasureError(f"{args.gds} has no top cell neva_core")
    (x0, y0), (x1, y1) = cell.bounding_box()

    # Draw the wells, the metals and both MIM layers, the vias left out
    layers = [((64, 20), "n-well", "#c8b400"), ((65, 20), "diffusion", "#2ca02c"), ((68, 20), "met1", "#8c6bb1"),
              ((69, 20), "met2", "#e377c2"), ((70, 20), "met3", "#17becf"), ((89, 44), "MIM (capm)", "#1f77b4"),
              ((97, 44), "MIM (cap2m)", "#d62728")]
    width = 7.5
    height = min(6.0, width * (y1 - y0 + 43) / (x1 - x0 + 45) + 0.8)
    figure, axis = plt.subplots(figsize=(width, height))
    for (layer, datatype), name, colour in layers:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        for polygon in polygons:
            axis.fill(polygon.points[:, 0], polygon.points[:, 1], color=colour, alpha=0.35, linewidth=0)
        axis.fill([], [], color=colour, alpha=0.35, label=name)
    axis.plot([x0, x1, x1, x0, x0], [y0, y0, y1, y1, y0], color="black", linewidth=0.8)

    # Name the pins where they are labelled
    offsets = {"VDD": (-30, -14), "VSS": (-30, 12), "P1": (-14, 22), "P2": (14, -22), "VOUT": (14, 14)}
    pins = sorted({(label.text, label.origin) for label in cell.get_labels(depth=0)})
    for text, (x, y) in pins:
        dx, dy = offsets.get(text, (10, 10))
        axis.annotate(text, (x, y), xytext=(x + dx, y + dy), fontsize=8, weight="bold",
                      arrowprops={"arrowstyle": "->", "linewidth": 0.7})
        print(f"plot_datasheet: pin {text} at ({x:.2f}, {y:.2f}) um")
    axis.set_aspect("equal")
    axis.set(xlabel="x (um)", ylabel="y (um)", xlim=(x0 - 40, x1 + 5), ylim=(y0 - 25, y1 + 30))
    axis.legend(fontsize=7, loc="upper right", ncol=4)
    axis.set_title(f"neva_core as drawn, {x1 - x0:.1f} x {y1 - y0:.1f} um, pins on met2 and met3\n"
                   f"({names['core']})", fontsize=9)
    figure.tight_layout()
    save(figure, os.path.join(args.out_dir, "core_pins.png"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--startup", default="build/signoff/neva_bias",
                        help="signoff output folder with the startup records")
    parser.add_argument("--reg", default="build/signoff/neva_bias", help="signoff output folder with the reg records")
    parser.add_argument("--trim", default="build/signoff/neva_bias",
                        help="signoff output folder with the trim records")
    parser.add_argument("--model", help="signoff output folder with the model records; default the startup folder")
    parser.add_argument("--transfer", default="build/trim_transfer",
                        help="signoff output folder with the trim_transfer records")
    parser.add_argument("--regulated", help="signoff output folder with the trim_regulated records, when run")
    parser.add_argument("--gds", default="build/gds/neva_core.gds")
    parser.add_argument("--commit", help="commit of every record; default the checkout")
    parser.add_argument("--commit-of", action="append", default=[], metavar="BENCH=COMMIT",
                        help=f"commit of one bench's records ({', '.join(VIEWS)}), where it differs")
    parser.add_argument("--out-dir", default="doc")
    args = parser.parse_args()
    args.model = args.model or args.startup

    try:
        commits = {bench: args.commit or checkout_commit() for bench in VIEWS}
        for entry in args.commit_of:
            bench, _, commit = entry.partition("=")
            if bench not in VIEWS or not commit:
                raise MeasureError(f"--commit-of {entry!r} is not BENCH=COMMIT with BENCH one of {', '.join(VIEWS)}")
            commits[bench] = commit
        names = {bench: f"{bench} bench, {view}, commit {commits[bench]}" for bench, view in VIEWS.items()}
        names["trim_transfer"] = f"{VIEWS['trim_transfer']}, commit {commits['trim_transfer']}"
        names["core"] = f"build/gds/neva_core.gds from layout/neva_core.py at commit {checkout_commit()}"
        drawers = {"startup": plot_startup, "limit_cycle": plot_limit_cycle, "trim_transfer": plot_trim_transfer,
                   "energy": plot_energy, "core": plot_core}
        for plot in args.only:
            print(f"plot_datasheet: drawing {plot}")
            drawers[plot](args, names)
    except MeasureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
