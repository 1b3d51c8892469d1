"""Regulation limit cycle at each corner"""

import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.waveform import MeasureError, limit_cycles, read_table  # noqa: E402

CORNERS = ("tt_3v3_27", "ss_3v0_m10", "ff_3v6_70")
SHOWN_CYCLES = 3
COLUMNS = ["time", "v(vout)", "v(vdd)", "v(xdut.en)", "v(xdut.tap)"]


def record(folder, corner):
    return os.path.join(folder, "spec", "reg", corner, "reg.txt")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError("not in a git checkout, so the run cannot be named")
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches"], capture_output=True, text=True)
    return result.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--view", default="schematic", help="schematic or extracted, as the reg runs were made")
    parser.add_argument("--runs", default=os.path.join("build", "signoff", "neva_bias.sim.reg"),
                        help="signoff output folder that holds the reg runs")
    parser.add_argument("--run-name", help="the run as the caption names it; default the checkout's commit")
    parser.add_argument("--out", default="doc/limit_cycle.png")
    args = parser.parse_args()

    try:
        tables = {corner: read_table(record(args.runs, corner), COLUMNS) for corner in CORNERS}
        run = args.run_name or f"signoff sim at commit {commit()}"
    except MeasureError as error:
        print(f"plot: {error}; run the reg bench at each corner first", file=sys.stderr)
        return 1

    # Draw the last whole limit cycles of each corner, TAP scaled by the mean VOUT over mean TAP
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        table = tables[corner]
        t = table["time"]
        half = float(np.median(table["v(vdd)"])) / 2
        try:
            cycle = limit_cycles(t, table["v(vout)"], table["v(xdut.en)"], half, SHOWN_CYCLES)
        except MeasureError as error:
            print(f"plot: {corner}: {error}", file=sys.stderr)
            return 1
        shown = (t >= cycle["start"]) & (t <= cycle["stop"])
        scale = float(np.mean(table["v(vout)"][shown]) / np.mean(table["v(xdut.tap)"][shown]))
        time_us = (t[shown] - cycle["start"]) * 1e6
        axis.plot(time_us, table["v(vout)"][shown], label="VOUT")
        axis.plot(time_us, table["v(xdut.tap)"][shown] * scale, linewidth=0.7, label=f"TAP x {scale:.3f}")
        axis.axhspan(7.84, 8.16, color="grey", alpha=0.12)
        axis.set(xlabel="time (us)", title=f"{corner}, {1e6 * cycle['period']:.2f} us a cycle")
        enable = axis.twinx()
        enable.plot(time_us, table["v(xdut.en)"][shown], color="tab:green", linewidth=0.5)
        enable.set_ylim(-0.5, 12)
        enable.set_yticks([])
        print(f"plot: {corner}, mean {cycle['mean']:.4f} V, ripple {1e3 * cycle['ripple_pp']:.1f} mV")
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(loc="lower left", fontsize=7)
    figure.suptitle(f"Limit cycle at code 1000, reg bench ({args.view}), {run}; "
                    "EN in green, the +-2 % window shaded", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    print(f"plot: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
