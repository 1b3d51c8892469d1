"""Oxide and flyer stress through start-up, regulation, an idle burst and power-down"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.netlist import flatten, series_midpoints, stress_pairs  # noqa: E402
from measure.spice import Corner, run  # noqa: E402
from measure.waveform import MeasureError, worst  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ("neva_core", "neva_bias")

# Code 1111 runs the ladder at its highest output; the drop to 0000 makes an idle gap of several microseconds
# before the next burst, whose first edge meets the widest stage gap.
SEQUENCE = """
.param t_release=2u code=15 t_code=16u code_after=0 t_enter=26u t_leave=1 t_clock=1.2u ibias_open=0 vref_open=0 vout_start=0 t_letgo=10n
.include {root}/benches/lib/macro_sources.spice
.options method=gear
.tran 50p 28u 0 50p
"""


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def control(pairs, midpoints, release):
    lines = [".control", "run"]
    for name, a, b in pairs:
        lines.append(f"let m = vecmax(abs({voltage(a)}-{voltage(b)}))")
        lines.append(f'echo "stress {name} $&m"')

    # Sample each series midpoint and its ends at release
    for index, (node, ends) in enumerate(sorted(midpoints.items())):
        for label, net in zip("mab", (node,) + ends):
            if net == "0":
                lines.append(f"let {label}{index} = 0")
            else:
                lines.append(f"meas tran {label}{index} find v({net}) at={release}")
        lines.append(f"let e = abs(m{index}-(a{index}+b{index})/2)")
        lines.append(f'echo "midpoint {node} $&e"')
    lines.append(".endc")
    return "\n".join(lines)


def parse(output, pairs, tag="stress"):
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == tag:
            try:
                values[words[1]] = float(words[2])
            except ValueError as error:
                raise MeasureError(f"garbled stress line: {line}") from error
    missing = [name for name, _, _ in pairs if name not in values]
    if missing:
        raise MeasureError(f"{len(missing)} {tag} values missing, first {missing[0]}")
    return values


def main():
    corner = Corner()
    body = SEQUENCE.format(root=ROOT)
    with open(corner.netlist) as handle:
        netlist = handle.read()
    macro = ""
    for level in LEVELS:
        with open(os.path.join(ROOT, "cells", f"{level}.spice")) as handle:
            macro += handle.read()
    with open(os.path.join(ROOT, "benches", "lib", "macro_sources.spice")) as handle:
        sources = handle.read()

    # List each device's gate pairs and each MIM
    devices = flatten(netlist + macro + sources, "xdut")
    pairs = stress_pairs(devices)
    midpoints = series_midpoints(devices)
    print(f"stress: {sum(kind == 'mos' for _, kind, _ in devices)} MOS, "
          f"{sum(kind == 'mim' for _, kind, _ in devices)} MIM, {len(midpoints)} series midpoints")

    nodes = sorted({node for _, a, b in pairs for node in (a, b) if node != "0"})
    deck = "\n".join([
        "NEVA-BIAS oxide and flyer stress",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *[f".include {ROOT}/cells/{level}.spice" for level in LEVELS],
        body,
        ".save " + " ".join(f"v({node})" for node in nodes),
        control(pairs, midpoints, "2u"),
        ".end",
    ])
    output = run(deck, "stress", corner.folder)
    values = parse(output, pairs)

    # Pick the worst gate and the worst MIM
    gate_name, gate = worst({name: value for name, value in values.items() if not name.endswith(":c")})
    mim_name, mim = worst({name: value for name, value in values.items() if name.endswith(":c")})
    print(f"stress: worst gate {gate_name} at {gate:.3f} V, worst MIM {mim_name} at {mim:.3f} V")
    print(f"vgate_max_v = {gate:.6g}")
    print(f"vmim_max_v = {mim:.6g}")
    if midpoints:
        errors = parse(output, [(node, None, None) for node in midpoints], "midpoint")
        print(f"midpoint_err_max_v = {worst(errors)[1]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
