"""Waveform measurements"""

import math
import re

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    table = {}
    for name in columns:
        key = name.lower()
        if key not in header:
            raise MeasureError(f"{path}: no column {name}")
        table[name] = data[:, header.index(key)]
    if np.any(np.diff(table[columns[0]]) < 0):
        raise MeasureError(f"{path}: {columns[0]} is not monotonic")
    return table


def crossings(t, v, level, edge):
    """Times at which v crosses level on rising or falling edges, interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(t, v, level, edge="rise", after=0.0):
    """First crossing after a time, or None when the level is never reached."""
    times = crossings(t, v, level, edge)
    times = times[times >= after]
    return float(times[0]) if len(times) else None


def integral(t, y, start=None, stop=None):
    """Trapezoidal integral of y over [start, stop], with the ends interpolated."""
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def limit_cycles(t, vout, enable, threshold, cycles):
    """Mean and peak-to-peak of vout over the last whole limit cycles.

    A limit cycle runs from one rising edge of the pump enable to the next.
    """
    starts = crossings(t, enable, threshold, "rise")
    if len(starts) < cycles + 1:
        raise MeasureError(f"{len(starts) - 1 if len(starts) else 0} whole limit cycles, {cycles} needed")
    start, stop = starts[-cycles - 1], starts[-1]
    inside = (t >= start) & (t <= stop)
    mean = integral(t, vout, start, stop) / (stop - start)
    return {
        "mean": mean,
        "ripple_pp": float(vout[inside].max() - vout[inside].min()),
        "period": (stop - start) / cycles,
        "start": float(start),
        "stop": float(stop),
    }


def pulses(t, v, level):
    """Whole pulses of v about a level, as (start, width, polarity) with polarity "high" or "low".

    A pulse runs from one crossing to the next crossing of the other direction; the parts before the first
    crossing and after the last are not whole pulses.
    """
    rises = [(float(time), "rise") for time in crossings(t, v, level, "rise")]
    falls = [(float(time), "fall") for time in crossings(t, v, level, "fall")]
    edges = sorted(rises + falls)
    found = []
    for (start, edge), (stop, _) in zip(edges[:-1], edges[1:]):
        found.append((start, stop - start, "high" if edge == "rise" else "low"))
    return found


def runts(t, v, level, width):
    """Pulses of either polarity that cross the level and last less than width."""
    return [pulse for pulse in pulses(t, v, level) if pulse[1] < width]


def worst(values):
    """Name and value of the largest entry; the first name in sorted order wins a tie."""
    if not values:
        raise MeasureError("nothing to compare")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name}: {value!r} is not a finite number")
    name = max(sorted(values), key=lambda key: values[key])
    return name, values[name]


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


def figures(text, names):
    """Values of "name = number" lines; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"garbled figure: {line.strip()}") from error
            if not math.isfinite(value):
                raise MeasureError(f"non-finite figure: {line.strip()}")
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing figures: {', '.join(missing)}")
    return found
