"""Pump model parameters and comparison"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from measure.waveform import MeasureError, first_crossing, integral

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/neva_pump_pkg.sv", "model/neva_pump.sv", "model/neva_model_tb.sv", "model/main.cpp"]
TOP = "neva_model_tb"
BINARY = "neva_model"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


# Verilator build and run

def build(folder, stages=5, log=print):
    """Build the model from source into folder and return the executable's path."""
    objects = os.path.join(folder, f"obj_n{stages}")
    os.makedirs(objects, exist_ok=True)
    command = ["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wall", "--top-module", TOP,
               f"-GSTAGES={stages}", "-Mdir", objects, "-o", BINARY] + [os.path.join(ROOT, name) for name in SOURCES]

    # Keep the build away from any compiler cache and the home folder
    environ = dict(os.environ, OBJCACHE="", CCACHE_DISABLE="1")
    log(f"model: building N = {stages} in {objects}")
    result = subprocess.run(command, capture_output=True, text=True, env=environ)
    if result.returncode != 0:
        raise MeasureError(f"verilator exited with {result.returncode}: {result.stderr.strip()[-2000:]}")
    path = os.path.join(objects, BINARY)
    if not os.access(path, os.X_OK):
        raise MeasureError(f"verilator left no executable at {path}")
    return path


def plusargs(parameters):
    """Plusargs of the model testbench; every value must be a finite number."""
    arguments = []
    for name, value in parameters.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is {value!r}, not a finite number")
        arguments.append(f"+{name}={value:.9g}")
    return arguments


def run(binary, parameters, log=print, required=("t_7v2_us", "eff_pct", "vout_mean_v", "ripple_pp_pct")):
    """Run the model with its parameters; a failed check or a missing figure fails."""
    result = subprocess.run([binary] + plusargs(parameters), capture_output=True, text=True)
    output = result.stdout + result.stderr
    for line in output.splitlines():
        if line.startswith("check ") or line.startswith("model:"):
            log(line)
    if result.returncode != 0:
        raise MeasureError(f"the model exited with {result.returncode}: {output.strip()[-500:]}")
    return parse_figures(output, ["reached"] + list(required))


def parse_figures(text, required=()):
    """The `name = number` lines of an output; a garbled number or a missing required name fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError as error:
            raise MeasureError(f"{name}: {field!r} is not a number") from error
        if not math.isfinite(value):
            raise MeasureError(f"{name}: {field!r} is not finite")
        found[name] = value
    missing = [name for name in required if name not in found]
    if missing:
        raise MeasureError(f"no figure {', '.join(missing)} in the output")
    return found


# Stage transfer

def drop_at_edge(table, upper, lower, clock, level, after):
    """Drop upper - lower where the clock first falls through level after a time."""
    t = table["time"]
    edge = first_crossing(t, table[clock], level, "fall", after=after)
    if edge is None:
        raise MeasureError(f"{clock} never falls through {level:g} V after {after:g} s")
    return float(np.interp(edge, t, table[upper]) - np.interp(edge, t, table[lower]))


def stage_current(table, meter, clock, level, after, period):
    """Mean current through the stage over the clock period that ends where the clock falls through level."""
    t = table["time"]
    edge = first_crossing(t, table[clock], level, "fall", after=after)
    if edge is None or edge - period < t[0]:
        raise MeasureError(f"{clock} has no whole period before a fall through {level:g} V after {after:g} s")
    return integral(t, table[meter], edge - period, edge) / period


def transfer_curve(points):
    """V_T against stage current from the transfer points (current, drop), given in any order.

    The model moves a charge q a transfer, so its stage current is q / T, as the bench's DC stage current is.
    """
    if len(points) < 2:
        raise MeasureError(f"{len(points)} transfer points, at least two needed")
    ordered = sorted(points)
    for (i_low, v_low), (i_high, v_high) in zip(ordered[:-1], ordered[1:]):
        if not i_low > 0 or i_high <= i_low:
            raise MeasureError(f"transfer currents {i_low:g} and {i_high:g} A do not span a range")
        if v_high <= v_low:
            raise MeasureError(f"V_T falls from {v_low:.4f} V at {i_low:g} A to {v_high:.4f} V at {i_high:g} A")
    (i_first, v_first), (i_second, v_second) = ordered[:2]
    if v_first - (v_second - v_first) / (i_second - i_first) * i_first <= 0:
        raise MeasureError("V_T extrapolates to zero or below at zero current")
    return [current for current, _ in ordered], [drop for _, drop in ordered]


# Open core

def alpha_from_steps(rail_step, node_step, common_step):
    """alpha_T of one node from its own rail's step, less the step that the supply alone gives it."""
    own = node_step - common_step
    if rail_step <= 0 or own <= 0 or own >= rail_step:
        raise MeasureError(f"node step {own:.4f} V against a rail step {rail_step:.4f} V")
    return rail_step / own - 1


def recursion_fit(v0, v1, v2, cycles):
    """beta and V_inf of V(j) = V_inf - (V_inf - V(0)) beta^j from three outputs `cycles` apart."""
    rise_first, rise_second = v1 - v0, v2 - v1
    if rise_first <= 0 or rise_second <= 0 or rise_second >= rise_first:
        raise MeasureError(f"outputs {v0:.4f}, {v1:.4f}, {v2:.4f} V do not settle geometrically")
    beta = (rise_second / rise_first) ** (1.0 / cycles)
    return beta, v0 + rise_first / (1 - beta ** cycles)


def output_capacitance(beta, c_fly, alpha_t, stages, period, r_load):
    """C_OUT from beta = 1 / (1 + k / C) - T / (R C), with k = (1 + alpha_T) C_fly / N."""
    k = (1 + alpha_t) * c_fly / stages
    leak = period / r_load
    b = beta * k + leak
    return (b + math.sqrt(b * b + 4 * (1 - beta) * leak * k)) / (2 * (1 - beta))


def a_of_n(stages):
    """Self-load factor A(N) of eq. 2.7."""
    if stages % 2 == 0:
        return (4 * stages**2 + 3 * stages + 2) / (12 * (stages + 1))
    return (4 * stages**2 - stages - 3) / (12 * stages)


def cycle_energy(table, supply, vdd, start, stop, period):
    """Supply energy a clock cycle over a window of whole cycles."""
    cycles = (stop - start) / period
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"the window holds {cycles:g} clock cycles, a whole number needed")
    current = -table[supply]
    return integral(table["time"], vdd * current, start, stop) / round(cycles)


def top_plate_energy(stages, c_fly, alpha_t, vdd):
    """Driver energy a cycle that the model itself gives with no transfer: each flyer's parasitic C_T at V_phi."""
    return stages * c_fly * vdd * vdd * alpha_t / (1 + alpha_t)


# Divider and comparator

# A small negative delay is a lead: the tap of a slightly overcompensated divider runs ahead of VOUT on a fast
# ramp, which a fast comparator (ten times its bias) no longer hides. The model takes it as a delay like any other.
# A lead past this bound means a broken record.
LEAD_LIMIT_S = 50e-9

def trip_and_delay(slow, fast):
    """Trip level and delay from the output at the EN edge on two ramps, each (slope V/s, level V).

    The level at the edge is trip + slope * delay, so two slopes give both; either order works.
    """
    (s1, v1), (s2, v2) = slow, fast
    if s1 * s2 <= 0 or abs(s1 - s2) < 1e-3 * max(abs(s1), abs(s2)):
        raise MeasureError(f"ramp slopes {s1:g} and {s2:g} V/s cannot separate trip and delay")
    delay = (v2 - v1) / (s2 - s1)
    trip = v1 - s1 * delay
    if delay < -LEAD_LIMIT_S:
        raise MeasureError(f"EN leads the output by {-1e9 * delay:.1f} ns, more than {1e9 * LEAD_LIMIT_S:g} ns")
    return trip, delay


def edge_level(table, enable, level, edge, start, stop):
    """Output level and slope at the one EN edge inside a window."""
    t, vout = table["time"], table["v(vout)"]
    when = first_crossing(t, table[enable], level, edge, after=start)
    if when is None or when > stop:
        raise MeasureError(f"EN has no {edge} edge between {1e6 * start:.2f} and {1e6 * stop:.2f} us")
    span = 20e-9
    slope = (np.interp(when + span, t, vout) - np.interp(when - span, t, vout)) / (2 * span)
    return float(slope), float(np.interp(when, t, vout))


def mean_current(table, names, start, stop):
    """Mean current into the circuit over a window, summed over bench sources (each reports plus to minus)."""
    return sum(-integral(table["time"], table[name], start, stop) for name in names) / (stop - start)


# Comparison

def startup_error_pct(model_us, transistor_us):
    """Start-up error of the model in %, positive when the model is slower."""
    if not transistor_us > 0 or not model_us > 0:
        raise MeasureError(f"start-up times {model_us!r} and {transistor_us!r} us must both be positive")
    return 100 * (model_us - transistor_us) / transistor_us


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the pump model")
    parser.add_argument("action", choices=["build"])
    parser.add_argument("folder")
    parser.add_argument("--stages", type=int, default=5)
    args = parser.parse_args(argv)
    try:
        path = build(args.folder, args.stages)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model: built {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
