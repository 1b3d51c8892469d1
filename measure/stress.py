"""Oxide, flyer and well stress figures"""

import math

import numpy as np

from measure.waveform import MeasureError, worst

MIM_RATING = 5.0


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def current_vector(name):
    """ngspice vector of a pfet junction's DC current, from a junction name such as x.y.xd1:s."""
    path, label = name.rsplit(":", 1)
    return f"@m.{path}.msky130_fd_pr__pfet_g5v0d10v5[ib{label}]"


def control(pairs, midpoints, junctions, charged, release, record, rails=(), supply="vdd"):
    """The .control block that prints every stress line and writes the junction forward current."""
    lines = [".control", "run"]

    # Each listed node's largest excursion above the supply and below VSS
    for node in rails:
        lines.append(f"let above = vecmax(v({node})-v({supply}))")
        lines.append(f"let below = vecmax(-v({node}))")
        lines.append(f'echo "rail {node} $&above $&below"')

    # Peak across every device pair over the whole run
    for name, a, b in pairs:
        lines.append(f"let m = vecmax(abs({voltage(a)}-{voltage(b)}))")
        lines.append(f'echo "stress {name} $&m"')

    # Each midpoint against its two far plates, signed, over the whole run
    for node, (top, bottom) in sorted(midpoints.items()):
        lines.append(f"let upper = vecmax({voltage(top)}-{voltage(node)})")
        lines.append(f"let lower = vecmax({voltage(node)}-{voltage(bottom)})")
        lines.append(f"let offset = vecmax(abs({voltage(node)}-({voltage(top)}+{voltage(bottom)})/2))")
        lines.append(f'echo "midpoint {node} $&upper $&lower $&offset"')

    # Forward bias of every p+ junction, before and after power-down release
    lines.append("let after = time ge " + release)
    lines.append("let before = time lt " + release)
    for name, node, well in junctions:
        bias = f"({voltage(node)}-{voltage(well)})"
        lines.append(f"let ramp = vecmax({bias}*before-10*after)")
        lines.append(f"let edges = vecmax({bias}*after-10*before)")
        lines.append(f'echo "junction {name} $&ramp $&edges"')

    # Sum the forward junction current of the floating wells
    lines.append("let forward = 0*time")
    for name in charged:
        vector = current_vector(name)
        lines.append(f"let forward = forward + ({vector} gt 0)*{vector}")
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {record} forward", ".endc"]
    return "\n".join(lines)


def parse(output, tag, names, fields):
    """Values of "tag name v1 .. vn" lines, one tuple a name; a missing or garbled line fails."""
    values = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 2:
            raise MeasureError(f"garbled {tag} line: {line}")
        try:
            numbers = tuple(float(word) for word in words[2:])
        except ValueError as error:
            raise MeasureError(f"garbled {tag} line: {line}") from error
        if not all(math.isfinite(number) for number in numbers):
            raise MeasureError(f"non-finite {tag} line: {line}")
        values[words[1]] = numbers
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{len(missing)} {tag} values missing, first {missing[0]}")
    return values


def past_rails(values):
    """Node that goes furthest past VDD or VSS, as (name, volts); a node that stays inside gives a negative value."""
    return worst({node: max(above, below) for node, (above, below) in values.items()})


def device_peaks(values):
    """Worst gate and worst MIM, each as (name, volts)."""
    gates = {name: value[0] for name, value in values.items() if not name.endswith(":c")}
    mims = {name: value[0] for name, value in values.items() if name.endswith(":c")}
    return worst(gates), worst(mims)


def midpoint_margins(values, rating=MIM_RATING):
    """Offset of each midpoint that would bring one MIM of its pair to the rating.

    A midpoint offset by d moves the lower MIM up by d and the upper one down by d, so the margin is the
    rating less the larger of the two signed peaks.
    """
    margins = {}
    for node, (upper, lower, _) in values.items():
        margins[node] = rating - max(upper, lower)
    return margins


def midpoint_offset(values):
    """Largest distance of any midpoint from the mean of its far plates, as (name, volts)."""
    return worst({node: offset for node, (_, _, offset) in values.items()})


def forward_bias(values):
    """Worst forward bias during the supply ramp and on the clock edges, each as (name, volts)."""
    return worst({name: ramp for name, (ramp, _) in values.items()}), \
        worst({name: edges for name, (_, edges) in values.items()})


def edge_charge(time, current, start, window):
    """Largest charge that the current carries in any window after start, as (charge, window start).

    The window is one half clock period, so it holds exactly one phase edge wherever it lies.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(time) < 2 or len(time) != len(current):
        raise MeasureError("no junction current record")
    if not np.all(np.isfinite(current)) or np.any(np.diff(time) < 0):
        raise MeasureError("junction current record is not a clean time series")
    if np.any(current < 0):
        raise MeasureError("forward junction current is negative")
    if time[-1] < start + window:
        raise MeasureError(f"record ends at {time[-1]:g} s, before one window after {start:g} s")
    charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(time) / 2)))
    starts = time[(time >= start) & (time <= time[-1] - window)]
    carried = np.interp(starts + window, time, charge) - np.interp(starts, time, charge)
    index = int(np.argmax(carried))
    return float(carried[index]), float(starts[index])


def total_charge(time, current, start):
    """Charge that the current carries from start to the end of the record."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no junction current after {start:g} s")
    t, i = time[inside], current[inside]
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)
