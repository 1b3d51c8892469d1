"""Figures of the whole-macro benches"""

import argparse
import os
import sys

import numpy as np

from measure.waveform import MeasureError, crossings, first_crossing, integral, limit_cycles, read_table, runts

LOAD_F = 20e-12
TARGET_V = 8.0
STARTUP_LEVEL_V = 7.2
STARTUP_LIMIT_S = 15e-6
RUNT_S = 20e-9

# A pump that never reaches 7.2 V must read above the 15 us limit, so the record runs at least this long after
# release.
STARTUP_RECORD_S = 16e-6

# A pump that never forms a limit cycle is read over this last part of the record instead.
STEADY_WINDOW_S = 10e-6

# Power-down is read as settled when the load's displacement current over the window stays below this.
SETTLED_A = 20e-9


def supply_currents(table):
    """Currents into the VDD, IBIAS and VREF pins."""
    # Sources report the current into their plus node, so the pins take the negative
    return -table["i(vsupply)"], -table["i(vbias_supply)"], -table["i(vref)"]


def release_time(table):
    """First fall of the PD pin through half supply."""
    t = table["time"]
    half = float(np.median(table["v(vdd)"])) / 2
    released = first_crossing(t, table["v(pd)"], half, "fall")
    if released is None:
        raise MeasureError("PD never falls, so the record has no release")
    return released


def startup(table):
    t, vout, vdd = table["time"], table["v(vout)"], table["v(vdd)"]
    release = release_time(table)
    if t[-1] < release + STARTUP_RECORD_S:
        raise MeasureError(f"the record ends {1e6 * (t[-1] - release):.2f} us after release, "
                           f"{1e6 * STARTUP_RECORD_S:g} us needed")
    reached = first_crossing(t, vout, STARTUP_LEVEL_V, "rise", after=release)

    # Report the stop time for a level never reached, and no efficiency
    end = reached if reached is not None else float(t[-1])
    if reached is None:
        print(f"startup: VOUT stays below {STARTUP_LEVEL_V} V, reporting the stop time and no efficiency",
              file=sys.stderr)
    i_vdd, i_bias, i_ref = supply_currents(table)
    v_start = float(np.interp(release, t, vout))
    v_end = float(np.interp(end, t, vout))
    e_load = LOAD_F * (v_end**2 - v_start**2) / 2
    e_vdd = integral(t, vdd * i_vdd, release, end)

    # Charge the bias and reference pins at the supply that feeds their sources
    e_bias = integral(t, vdd * i_bias, release, end)
    e_ref = integral(t, vdd * i_ref, release, end)
    result = {
        "t_7v2_us": (end - release) * 1e6,
        "release_us": release * 1e6,
        "vout_release_v": v_start,
    }
    if reached is not None:
        result["eff_pct"] = 100 * e_load / (e_vdd + e_bias + e_ref)
    result.update({"e_load_nj": e_load * 1e9, "e_vdd_nj": e_vdd * 1e9, "e_ibias_nj": e_bias * 1e9,
                   "e_vref_nj": e_ref * 1e9})
    return result


def steady_output(table, window):
    """Mean and peak-to-peak of VOUT over the last window of the record."""
    t, vout = table["time"], table["v(vout)"]
    start, stop = float(t[-1]) - window, float(t[-1])
    if start <= t[0]:
        raise MeasureError(f"the record is shorter than the {1e6 * window:g} us window")
    inside = t >= start
    return {
        "vout_mean_v": integral(t, vout, start, stop) / window,
        "ripple_pp_pct": 100 * float(vout[inside].max() - vout[inside].min()) / TARGET_V,
    }


def regulation(table, cycles, window=STEADY_WINDOW_S, steady=False):
    """Figures over whole limit cycles. With steady, a pump that never cycles is read over the record's end."""
    t = table["time"]
    half = float(np.median(table["v(vdd)"])) / 2

    # Read a pump that never cycles over the end of the record, for the reg bench only; trim must not take such
    # a reading. A record with a few cycles, too few to average, is a short record and still fails.
    if steady and len(crossings(t, table["v(xdut.en)"], half, "rise")) < 2:
        print(f"reg: no limit cycle found, VOUT read over the last {1e6 * window:g} us of the record",
              file=sys.stderr)
        return steady_output(table, window)
    cycle = limit_cycles(t, table["v(vout)"], table["v(xdut.en)"], half, cycles)
    span = cycle["stop"] - cycle["start"]
    pins = sum(supply_currents(table))

    # Count EN runts from the first limit cycle on, start-up included
    started = first_crossing(t, table["v(xdut.en)"], half, "rise")
    short = [pulse for pulse in runts(t, table["v(xdut.en)"], half, RUNT_S) if pulse[0] >= started]
    for start, width, polarity in short:
        print(f"reg: EN runt, {polarity}, {1e9 * width:.1f} ns at {1e6 * start:.3f} us", file=sys.stderr)
    return {
        "vout_mean_v": cycle["mean"],
        "ripple_pp_pct": 100 * cycle["ripple_pp"] / TARGET_V,
        "idd_ua": 1e6 * integral(t, pins, cycle["start"], cycle["stop"]) / span,
        "cycle_us": cycle["period"] * 1e6,
        "en_runts": len(short),
    }


def power_down(table, window):
    t, vout = table["time"], table["v(vout)"]
    start, stop = float(t[-1]) - window, float(t[-1])
    if start <= t[0]:
        raise MeasureError(f"the record is shorter than the {1e6 * window:g} us window")
    vdd_ua, bias_ua, ref_ua = (1e6 * integral(t, current, start, stop) / window for current in supply_currents(table))

    # Refuse a window in which the load still charges or discharges
    v_first, v_last = float(np.interp(start, t, vout)), float(np.interp(stop, t, vout))
    displacement = LOAD_F * (v_last - v_first) / window
    if abs(displacement) > SETTLED_A:
        raise MeasureError(f"VOUT moves from {v_first:.4f} V to {v_last:.4f} V in the window, "
                           f"{1e9 * displacement:.1f} nA into the load: not settled")
    return {
        "idd_ua": vdd_ua + bias_ua + ref_ua,
        "i_vdd_ua": vdd_ua,
        "i_ibias_ua": bias_ua,
        "i_vref_ua": ref_ua,
        "vout_window_start_v": v_first,
        "vout_v": v_last,
        "i_load_displacement_na": 1e9 * displacement,
    }


def held_start(table, letgo, intended, tolerance):
    """Output where the bench's hold lets go; a level far from the intended one fails."""
    level = float(np.interp(letgo, table["time"], table["v(vout)"]))
    if abs(level - intended) > tolerance:
        raise MeasureError(f"VOUT starts at {level:.4f} V, not within {tolerance:g} V of {intended:.4f} V")
    return level


COLUMNS = ["time", "v(vout)", "v(vdd)", "i(vsupply)", "i(vbias_supply)", "i(vref)"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["startup", "reg", "pd"])
    parser.add_argument("--cycles", type=int, default=10, help="whole limit cycles to average")
    parser.add_argument("--window", type=float, default=10e-6, help="settled window in s")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    path = os.path.join(args.dir, f"{args.bench}.txt")
    try:
        if args.bench == "startup":
            result = startup(read_table(path, COLUMNS + ["v(pd)"]))
        elif args.bench == "reg":
            result = regulation(read_table(path, COLUMNS + ["v(xdut.en)"]), args.cycles, steady=True)
        else:
            result = power_down(read_table(path, COLUMNS), args.window)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
