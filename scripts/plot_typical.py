"""Start-up and regulation plot of the macro"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.post import release_time  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402


def record(run, bench, corner):
    return os.path.join(run, "spec", bench, corner, f"{bench}.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_3v3_27")
    parser.add_argument("--run", default="build/typical",
                        help="signoff sim --out folder of the startup and reg benches")
    parser.add_argument("--out", default="build/typical.png")
    args = parser.parse_args()

    try:
        startup = read_table(record(args.run, "startup", args.corner), ["time", "v(vout)", "v(vdd)", "v(pd)"])
        reg = read_table(record(args.run, "reg", args.corner), ["time", "v(vout)", "v(xdut.en)"])
        release = release_time(startup)
    except MeasureError as error:
        print(f"plot: {error}; run the startup and reg benches first", file=sys.stderr)
        return 1

    # Draw start-up from release and the last limit cycles
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 3.6))
    shown = startup["time"] >= release - 1e-6
    left.plot((startup["time"][shown] - release) * 1e6, startup["v(vout)"][shown])
    left.axhline(7.2, color="grey", linestyle=":")
    left.set(xlabel="time from PD release (us)", ylabel="VOUT (V)", title=f"start-up into 20 pF, {args.corner}")
    last = reg["time"] >= reg["time"][-1] - 10e-6
    right.plot(reg["time"][last] * 1e6, reg["v(vout)"][last], label="VOUT")
    right.set(xlabel="time (us)", ylabel="VOUT (V)", title="regulation, code 1000")
    enable = right.twinx()
    enable.plot(reg["time"][last] * 1e6, reg["v(xdut.en)"][last], color="tab:orange", linewidth=0.6)
    enable.set_ylabel("EN (V)")
    figure.tight_layout()
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    figure.savefig(args.out, dpi=90)
    print(f"plot: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
