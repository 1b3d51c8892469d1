"""Figures of the power-down pulse bench"""

import argparse
import os
import sys

import numpy as np

from measure.waveform import MeasureError, crossings, integral, read_table

WINDOW_V = (7.84, 8.16)
SETTLED_CYCLES = 3
RUNT_S = 20e-9


def release_time(t, pd, threshold):
    """The last fall of PD, which must follow a rise after the first release."""
    falls = crossings(t, pd, threshold, "fall")
    rises = crossings(t, pd, threshold, "rise")
    if len(falls) < 2 or len(rises) == 0 or rises[-1] > falls[-1]:
        raise MeasureError("no power-down pulse with its release in the record")
    return float(falls[-1])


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
    t, vout, enable = table["time"], table["v(vout)"], table["v(xdut.en)"]
    half = float(np.median(table["v(vdd)"])) / 2
    release = release_time(t, table["v(pd)"], half)
    after = t >= release
    return {
        "vout_release_v": float(np.interp(release, t, vout)),
        "vout_peak_v": float(vout[after].max()),
        "recover_us": 1e6 * recovery(t, vout, enable, half, release),
        "en_runts": runts(t[after], enable[after], half),
    }


COLUMNS = ["time", "v(vout)", "v(vdd)", "v(pd)", "v(xdut.en)"]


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
