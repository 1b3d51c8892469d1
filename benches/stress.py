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
RECORD = "stress_forward.txt"

# Inner nodes of the comparator's VREF power-down stack
STACK = ("xdut.xcmp.vrefpda", "xdut.xcmp.vrefpdb", "xdut.xcmp.vrefpdc")

# Code 1111 runs the ladder at its highest output; the drop to 0000 makes an idle gap of several microseconds
# before the next burst, whose first edge meets the widest stage gap.
SEQUENCE = """
.param t_release={release} code=15 t_code=16u code_after=0 t_enter=26u t_leave=1 t_clock=1.2u ibias_open=0 vref_open=0 vout_start=0 t_letgo=10n
{sources}
.options method=gear
{tran}
"""
CLOCK_PERIOD = 100e-9
CLOCK_LINE = "Vclk clk_source 0 pulse(0 {vdd} {t_clock} 2n 2n 48n 100n)"

# Force 50 ps steps only at ff, where gate_oxide is judged. Elsewhere the sources' breakpoints pin every edge.
FINE = ".tran 50p 28u 0 50p"
ADAPTIVE = ".tran 1n 28u"


def steps_for(corner, choice):
    if choice == "fine":
        return FINE
    if choice == "adaptive":
        return ADAPTIVE
    return FINE if corner.name.startswith("ff") else ADAPTIVE


def sources_for(period):
    """The whole-macro sources, inlined with another clock period where one is asked for."""
    if period == CLOCK_PERIOD:
        return f".include {ROOT}/benches/lib/macro_sources.spice"
    with open(os.path.join(ROOT, "benches", "lib", "sources.spice")) as handle:
        text = handle.read()
    if text.count(CLOCK_LINE) != 1:
        raise MeasureError("the clock source line of sources.spice is not the expected one")
    width = f"{(period / 2 - 2e-9):g}"
    text = text.replace(CLOCK_LINE, f"Vclk clk_source 0 pulse(0 {{vdd}} {{t_clock}} 2n 2n {width} {period:g})")
    with open(os.path.join(ROOT, "benches", "lib", "macro_sources.spice")) as handle:
        macro = handle.read()
    include = ".include $ROOT/benches/lib/sources.spice"
    if macro.count(include) != 1:
        raise MeasureError("macro_sources.spice does not include sources.spice exactly once")
    return macro.replace(include, text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", choices=("corner", "fine", "adaptive"),
                        default=os.environ.get("NEVA_STRESS_STEPS", "corner"))
    # The crossing run of the design review's R1 takes CLK at 1 MHz
    parser.add_argument("--clock-period", type=float,
                        default=float(os.environ.get("NEVA_STRESS_CLOCK_PERIOD", CLOCK_PERIOD)))
    args = parser.parse_args()
    corner = Corner()
    tran = steps_for(corner, args.steps)
    half_period = args.clock_period / 2
    print(f"stress: {corner.name}, {tran}, clock period {args.clock_period * 1e9:g} ns")

    with open(corner.netlist) as handle:
        netlist = handle.read()
    levels = corner.levels_above(LEVELS)
    macro = ""
    for line in levels.splitlines():
        with open(line.split(maxsplit=1)[1]) as handle:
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
    missing = [node for node in STACK if node not in nodes]
    if missing:
        raise MeasureError(f"the VREF stack node {missing[0]} is not in the netlist")
    deck = "\n".join([
        "NEVA-BIAS oxide, flyer and well stress",
        f".include {corner.header}",
        f".include {corner.netlist}",
        levels,
        SEQUENCE.format(sources=sources_for(args.clock_period), release=f"{RELEASE:g}", tran=tran),
        ".save " + " ".join(f"v({node})" for node in nodes),
        ".save " + " ".join(stress.current_vector(name) for name in charged),
        stress.control(pairs, midpoints, junctions, charged, f"{RELEASE:g}", RECORD, rails=STACK),
        ".end",
    ])
    output = run(deck, "stress", corner.folder)

    # Gate and MIM peaks
    peaks = stress.parse(output, "stress", [name for name, _, _ in pairs], 1)
    (gate_name, gate), (mim_name, mim) = stress.device_peaks(peaks)
    print(f"stress: worst gate {gate_name} at {gate:.3f} V, worst MIM {mim_name} at {mim:.3f} V")

    # VREF stack's inner nodes against the rails
    rails = stress.parse(output, "rail", list(STACK), 2)
    for node in STACK:
        above, below = rails[node]
        print(f"stress: {node} peaks {above:.3f} V above VDD and {below:.3f} V below VSS")
    rail_name, rail = stress.past_rails(rails)
    print(f"stress: {rail_name} goes furthest, {rail:.3f} V past a rail, negative when inside")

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
    charge, at = stress.edge_charge(record["time"], record["forward"], RELEASE, half_period)
    total = stress.total_charge(record["time"], record["forward"], RELEASE)
    edges = int(np.floor((record["time"][-1] - RELEASE) / half_period))
    print(f"stress: worst half period carries {charge * 1e15:.4g} fC of forward junction charge "
          f"(from {at * 1e6:.4f} us), {total * 1e12:.4g} pC over {edges} half periods")

    print(f"vgate_max_v = {gate:.6g}")
    print(f"vmim_max_v = {mim:.6g}")
    print(f"midpoint_offset_max_v = {offset:.6g}")
    print(f"midpoint_margin_v = {margins[margin_name]:.6g}")
    print(f"vref_stack_past_rail_v = {rail:.6g}")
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
