"""Oxide, flyer and well stress through start-up, regulation, an idle burst and power-down"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import stress  # noqa: E402
from measure.netlist import flatten, series_midpoints, stress_pairs, well_junctions  # noqa: E402
from measure.spice import Corner, run  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ("neva_core", "neva_bias")
RELEASE = 2e-6
HALF_PERIOD = 50e-9
RECORD = "stress_forward.txt"

# Code 1111 runs the ladder at its highest output; the drop to 0000 makes an idle gap of several microseconds
# before the next burst, whose first edge meets the widest stage gap.
SEQUENCE = """
.param t_release={release} code=15 t_code=16u code_after=0 t_enter=26u t_leave=1 t_clock=1.2u ibias_open=0 vref_open=0 vout_start=0 t_letgo=10n
.include {root}/benches/lib/macro_sources.spice
.options method=gear
{tran}
"""

# Force 50 ps steps only where gate_oxide is judged; the sources' breakpoints pin every edge elsewhere.
FINE = ".tran 50p 28u 0 50p"
ADAPTIVE = ".tran 1n 28u"


def steps_for(corner, choice):
    if choice == "fine":
        return FINE
    if choice == "adaptive":
        return ADAPTIVE
    return FINE if corner.name.startswith("ff") else ADAPTIVE


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", choices=("corner", "fine", "adaptive"),
                        default=os.environ.get("NEVA_STRESS_STEPS", "corner"))
    args = parser.parse_args()
    corner = Corner()
    tran = steps_for(corner, args.steps)
    print(f"stress: {corner.name}, {tran}")

    with open(corner.netlist) as handle:
        netlist = handle.read()
    macro = ""
    for level in LEVELS:
        with open(os.path.join(ROOT, "cells", f"{level}.spice")) as handle:
            macro += handle.read()
    with open(os.path.join(ROOT, "benches", "lib", "macro_sources.spice")) as handle:
        sources = handle.read()

    # List each device's pairs, the midpoints and the p+ junctions
    devices = flatten(netlist + macro + sources, "xdut")
    pairs = stress_pairs(devices)
    midpoints = series_midpoints(devices)
    junctions = well_junctions(devices)
    charged = [name for name, _, well in junctions if well not in ("vdd", "0")]
    print(f"stress: {sum(kind != 'mim' for _, kind, _ in devices)} MOS, "
          f"{sum(kind == 'mim' for _, kind, _ in devices)} MIM, {len(midpoints)} series midpoints, "
          f"{len(junctions)} p+ junctions, {len(charged)} in floating wells")
    if not midpoints or not charged:
        raise MeasureError("no series midpoint or no floating well found")

    # Build and run the deck
    nodes = sorted({node for _, a, b in pairs for node in (a, b) if node != "0"})
    deck = "\n".join([
        "NEVA-BIAS oxide, flyer and well stress",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *[f".include {ROOT}/cells/{level}.spice" for level in LEVELS],
        SEQUENCE.format(root=ROOT, release=f"{RELEASE:g}", tran=tran),
        ".save " + " ".join(f"v({node})" for node in nodes),
        ".save " + " ".join(stress.current_vector(name) for name in charged),
        stress.control(pairs, midpoints, junctions, charged, f"{RELEASE:g}", RECORD),
        ".end",
    ])
    # Point the shared bench sources at this checkout, as the sign-off does for a deck
    os.environ.setdefault("ROOT", ROOT)
    output = run(deck, "stress", corner.folder)

    # Gate and MIM peaks
    peaks = stress.parse(output, "stress", [name for name, _, _ in pairs], 1)
    (gate_name, gate), (mim_name, mim) = stress.device_peaks(peaks)
    print(f"stress: worst gate {gate_name} at {gate:.3f} V, worst MIM {mim_name} at {mim:.3f} V")

    # Midpoints over the whole run
    pair_values = stress.parse(output, "midpoint", list(midpoints), 3)
    margins = stress.midpoint_margins(pair_values)
    for node in sorted(margins):
        upper, lower, offset = pair_values[node]
        print(f"stress: midpoint {node} upper MIM {upper:.3f} V, lower MIM {lower:.3f} V, "
              f"off the mean by {offset:.3f} V, margin {margins[node]:.3f} V")
    offset_name, offset = stress.midpoint_offset(pair_values)
    margin_name = min(sorted(margins), key=lambda node: margins[node])

    # Well forward bias and junction charge
    bias = stress.parse(output, "junction", [name for name, _, _ in junctions], 2)
    (ramp_name, ramp), (edge_name, edge) = stress.forward_bias(bias)
    print(f"stress: worst forward bias {edge:.3f} V at {edge_name} after release, "
          f"{ramp:.3f} V at {ramp_name} in the supply ramp")
    record = read_table(os.path.join(corner.folder, RECORD), ["time", "forward"])
    charge, at = stress.edge_charge(record["time"], record["forward"], RELEASE, HALF_PERIOD)
    total = stress.total_charge(record["time"], record["forward"], RELEASE)
    edges = int(np.floor((record["time"][-1] - RELEASE) / HALF_PERIOD))
    print(f"stress: worst half period carries {charge * 1e15:.4g} fC of forward junction charge "
          f"(from {at * 1e6:.4f} us), {total * 1e12:.4g} pC over {edges} half periods")

    print(f"vgate_max_v = {gate:.6g}")
    print(f"vmim_max_v = {mim:.6g}")
    print(f"midpoint_offset_max_v = {offset:.6g}")
    print(f"midpoint_margin_v = {margins[margin_name]:.6g}")
    print(f"well_fwd_max_v = {edge:.6g}")
    print(f"well_fwd_ramp_v = {ramp:.6g}")
    print(f"well_qfwd_edge_fc = {charge * 1e15:.6g}")
    print(f"well_qfwd_total_pc = {total * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
