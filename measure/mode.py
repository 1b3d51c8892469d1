"""Figures of the power-down pulse bench"""

import argparse
import os
import sys

import numpy as np

from measure.waveform import MeasureError, crossings, integral, read_table

WINDOW_V = (7.84, 8.16)
SETTLED_CYCLES = 3
RUNT_S = 20e-9

# VREF is read from this long before each PD edge to this long after it
VREF_LEVEL_S = 10e-9
VREF_WINDOW_S = 500e-9


def release_time(t, pd, threshold):
    """The last fall of PD, which must follow a rise after the first release."""
    falls = crossings(t, pd, threshold, "fall")
    rises = crossings(t, pd, threshold, "rise")
    if len(falls) < 2 or len(rises) == 0 or rises[-1] > falls[-1]:
        raise MeasureError("no power-down pulse with its release in the record")
    return float(falls[-1])


def entry_time(t, pd, threshold, release):
    """The last rise of PD before the release, which must follow the first release."""
    rises = crossings(t, pd, threshold, "rise")
    first_fall = crossings(t, pd, threshold, "fall")[0]
    rises = rises[(rises > first_fall) & (rises < release)]
    if len(rises) == 0:
        raise MeasureError("no power-down entry before the release")
    return float(rises[-1])


def entry_rise(t, vout, entry, release):
    """VOUT's highest value from the entry to the release, less its value at the entry."""
    inside = (t >= entry) & (t <= release)
    at_entry = float(np.interp(entry, t, vout))
    return max(float(vout[inside].max()), at_entry) - at_entry


def last_peak(t, vout, enable, threshold, entry):
    """VOUT's highest value from the second-last rise of EN before the entry up to the entry."""
    starts = crossings(t, enable, threshold, "rise")
    starts = starts[starts < entry]
    if len(starts) < 2:
        raise MeasureError("fewer than two limit cycles before the power-down entry")
    inside = (t >= starts[-2]) & (t <= entry)
    return float(vout[inside].max())


def reference_step(t, vref, edge, level=VREF_LEVEL_S, window=VREF_WINDOW_S):
    """Largest move of VREF in the window after an edge, either way, from its level just before the edge."""
    if edge - level < t[0] or edge + window > t[-1]:
        raise MeasureError(f"the record does not cover VREF around the edge at {1e6 * edge:.3f} us")
    before = float(np.interp(edge - level, t, vref))
    inside = (t >= edge) & (t <= edge + window)
    return float(np.max(np.abs(vref[inside] - before)))


def cycle_means(t, vout, enable, threshold, after):
    """Start and mean of each whole limit cycle after a time, from one rise of the enable to the next."""
    starts = crossings(t, enable, threshold, "rise")
    starts = starts[starts >= after]
    return [(float(start), integral(t, vout, start, stop) / (stop - start))
            for start, stop in zip(starts[:-1], starts[1:])]


def recovery(t, vout, enable, threshold, release, window=WINDOW_V, settled=SETTLED_CYCLES):
    """Time from release to the start of the first cycle after which every cycle mean stays in the window.

    A record that never settles for the given number of cycles reports its own end.
    """
    cycles = cycle_means(t, vout, enable, threshold, release)
    low, high = window
    first = None
    for start, mean in cycles:
        if low <= mean <= high:
            first = start if first is None else first
        else:
            first = None
    inside = [start for start, _ in cycles if first is not None and start >= first]
    if first is None or len(inside) < settled:
        print(f"pd_pulse: fewer than {settled} settled cycles after release, reporting the stop time", file=sys.stderr)
        return float(t[-1]) - release
    return first - release


def runts(t, v, threshold, width=RUNT_S):
    """Pulses of either polarity that cross the threshold and last less than the width."""
    edges = np.sort(np.concatenate((crossings(t, v, threshold, "rise"), crossings(t, v, threshold, "fall"))))
    return int(np.sum(np.diff(edges) < width))


def pd_pulse(table):
    t, vout, enable, vref = table["time"], table["v(vout)"], table["v(xdut.en)"], table["v(vref)"]
    half = float(np.median(table["v(vdd)"])) / 2
    release = release_time(t, table["v(pd)"], half)
    entry = entry_time(t, table["v(pd)"], half, release)
    after = t >= release
    steps = [reference_step(t, vref, edge) for edge in (entry, release)]
    return {
        "entry_us": 1e6 * entry,
        "vout_entry_v": float(np.interp(entry, t, vout)),
        "vout_cycle_peak_v": last_peak(t, vout, enable, half, entry),
        "entry_rise_mv": 1e3 * entry_rise(t, vout, entry, release),
        "vout_release_v": float(np.interp(release, t, vout)),
        "vout_peak_v": float(vout[t >= entry].max()),
        "vref_step_entry_mv": 1e3 * steps[0],
        "vref_step_release_mv": 1e3 * steps[1],
        "vref_step_mv": 1e3 * max(steps),
        "recover_us": 1e6 * recovery(t, vout, enable, half, release),
        "en_runts": runts(t[after], enable[after], half),
    }


COLUMNS = ["time", "v(vout)", "v(vdd)", "v(pd)", "v(vref)", "v(xdut.en)"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["pd_pulse"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    path = os.path.join(args.dir, f"{args.bench}.txt")
    try:
        result = pd_pulse(read_table(path, COLUMNS))
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
