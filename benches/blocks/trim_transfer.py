"""Trim transfer from trip points"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

# Append the bench folder, because its trim.py would hide the trim package
sys.path.append(os.path.join(ROOT, "benches"))

from measure.spice import Corner  # noqa: E402
from measure.trip import center, error_pct, hysteresis_pct  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from trim.search import CODES, TARGET_V, nominal_gain  # noqa: E402
from trip_mc import trip  # noqa: E402


def main():
    corner = Corner()
    print(f"trim_transfer: {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, sample seed {corner.seed or 'none'}")
    centres = []

    # Trip the divider, mux and comparator at every code
    for code in range(CODES):
        up, down = trip(corner, code, corner.vdd, corner.temp, "transfer")
        centres.append(center(up, down))
        nominal = TARGET_V * nominal_gain(code)
        print(f"trim_transfer: code {code:04b} trips at {up:.4f} V up, {down:.4f} V down, "
              f"centre {centres[-1]:.4f} V against {nominal:.4f} V nominal")
        print(f"trip_up_{code:04b}_v = {up:.6g}")
        print(f"trip_down_{code:04b}_v = {down:.6g}")
        print(f"trip_{code:04b}_v = {centres[-1]:.6g}")
        print(f"hyst_{code:04b}_pct = {hysteresis_pct(up, down):.6g}")

    # Summarise the steps between neighbouring codes
    steps = [100 * (high / low - 1) for low, high in zip(centres, centres[1:])]
    print(f"step_min_pct = {min(steps):.6g}")
    print(f"step_max_pct = {max(steps):.6g}")
    print(f"span_pct = {100 * (centres[-1] / centres[0] - 1):.6g}")
    print(f"err_middle_pct = {error_pct((centres[7] + centres[8]) / 2):.6g}")
    if min(steps) <= 0:
        raise MeasureError(f"the trip falls between neighbouring codes (smallest step {min(steps):.4f} %)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"trim_transfer: {error}", file=sys.stderr)
        sys.exit(1)
