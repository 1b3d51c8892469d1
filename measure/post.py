"""Figures of the whole-macro benches"""

import argparse
import os
import sys

import numpy as np

from measure.waveform import MeasureError, first_crossing, integral, limit_cycles, read_table

LOAD_F = 20e-12
TARGET_V = 8.0
STARTUP_LEVEL_V = 7.2


def supply_currents(table):
    # Sources report the current into their plus node, so the pins take the negative
    return -table["i(vsupply)"], -table["i(vbias_supply)"]


def startup(table, release):
    t, vout, vdd = table["time"], table["v(vout)"], table["v(vdd)"]
    reached = first_crossing(t, vout, STARTUP_LEVEL_V, "rise", after=release)
    # A level never reached reports the run's stop time
    end = reached if reached is not None else float(t[-1])
    if reached is None:
        print(f"startup: VOUT stays below {STARTUP_LEVEL_V} V, reporting the stop time", file=sys.stderr)
    i_vdd, i_bias = supply_currents(table)
    v_start = float(np.interp(release, t, vout))
    v_end = float(np.interp(end, t, vout))
    e_load = LOAD_F * (v_end**2 - v_start**2) / 2
    e_vdd = integral(t, vdd * i_vdd, release, end)
    # The bias branch is charged at the supply that feeds it
    e_bias = integral(t, vdd * i_bias, release, end)
    return {
        "t_7v2_us": (end - release) * 1e6,
        "eff_pct": 100 * e_load / (e_vdd + e_bias),
        "e_load_nj": e_load * 1e9,
        "e_vdd_nj": e_vdd * 1e9,
        "e_ibias_nj": e_bias * 1e9,
    }


def regulation(table, cycles):
    t = table["time"]
    cycle = limit_cycles(t, table["v(vout)"], table["v(xdut.en)"], float(np.median(table["v(vdd)"])) / 2, cycles)
    i_vdd, i_bias = supply_currents(table)
    span = cycle["stop"] - cycle["start"]
    return {
        "vout_mean_v": cycle["mean"],
        "ripple_pp_pct": 100 * cycle["ripple_pp"] / TARGET_V,
        "idd_ua": 1e6 * (integral(t, i_vdd, cycle["start"], cycle["stop"])
                         + integral(t, i_bias, cycle["start"], cycle["stop"])) / span,
        "cycle_us": cycle["period"] * 1e6,
    }


def power_down(table, window):
    t = table["time"]
    start, stop = float(t[-1]) - window, float(t[-1])
    i_vdd, i_bias = supply_currents(table)
    vdd_ua = 1e6 * integral(t, i_vdd, start, stop) / window
    bias_ua = 1e6 * integral(t, i_bias, start, stop) / window
    return {
        "idd_ua": vdd_ua + bias_ua,
        "i_vdd_ua": vdd_ua,
        "i_ibias_ua": bias_ua,
        "vout_v": float(np.interp(stop, t, table["v(vout)"])),
    }


COLUMNS = ["time", "v(vout)", "v(vdd)", "i(vsupply)", "i(vbias_supply)"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["startup", "reg", "pd"])
    parser.add_argument("--release", type=float, default=0.0, help="power-down release time in s")
    parser.add_argument("--cycles", type=int, default=10, help="whole limit cycles to average")
    parser.add_argument("--window", type=float, default=10e-6, help="settled window in s")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    path = os.path.join(args.dir, f"{args.bench}.txt")
    try:
        if args.bench == "startup":
            result = startup(read_table(path, COLUMNS), args.release)
        elif args.bench == "reg":
            result = regulation(read_table(path, COLUMNS + ["v(xdut.en)"]), args.cycles)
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
