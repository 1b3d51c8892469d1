"""Regulated output at every trim code"""

import importlib.util
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from measure.spice import Corner  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from trim.search import CODES, TARGET_V, TrimError, nominal_gain  # noqa: E402

# Load the trim bench under its own name, because the bench file is called like the trim package
spec = importlib.util.spec_from_file_location("trim_bench", os.path.join(ROOT, "benches", "trim.py"))
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)


def main():
    corner = Corner()
    print(f"trim_regulated: {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, every code")
    means = []

    # Read the regulated mean at each code, released from a held output as the trim bench does
    for code in range(CODES):
        mean = trim_bench.mean_output(corner, code, corner.vdd, corner.temp, "code")
        means.append(mean)
        nominal = TARGET_V * nominal_gain(code)
        print(f"trim_regulated: code {code:04b} gives {mean:.4f} V against {nominal:.4f} V nominal", flush=True)
        print(f"vout_{code:04b}_v = {mean:.6g}", flush=True)

    # Summarise the steps between neighbouring codes
    steps = [100 * (high / low - 1) for low, high in zip(means, means[1:])]
    print(f"step_min_pct = {min(steps):.6g}")
    print(f"step_max_pct = {max(steps):.6g}")
    if min(steps) <= 0:
        raise MeasureError(f"the output falls between neighbouring codes (smallest step {min(steps):.4f} %)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, TrimError) as error:
        print(f"trim_regulated: {error}", file=sys.stderr)
        sys.exit(1)
