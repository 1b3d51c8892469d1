"""Trip point of divider, mux and comparator, before and after trim, for one mismatch sample"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.spice import Corner, run  # noqa: E402
from measure.trip import center, error_pct, hysteresis_pct, untrimmed_error_pct  # noqa: E402
from measure.waveform import MeasureError, figures  # noqa: E402
from trim.production import trim_and_hold  # noqa: E402
from trim.search import TARGET_V, TrimError, nominal_gain  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TRIM_VDD = 3.3
TRIM_TEMP = 27.0
# The window covers the trim span and the comparator's hysteresis; 50 mV/us keeps the comparator's delay below
# 0.03 % of the output.
WINDOW = 0.05
RAMP_S = 16e-6
HOLD_S = 2e-6

DECK = """NEVA-BIAS trip point, code {code:04b}, {vdd:g} V, {temp:g} C
{header}
.include {netlist}
.param t_release=1.1u t_enter=1 t_leave=2 t_clock=1 code={code} t_code=1 code_after={code} ibias_open=0 vref_open=0
.include {root}/benches/lib/sources.spice

* slow triangle on the output
Vout vout_source 0 pwl(0 {low} {hold} {low} {top} {high} {end} {low})
Rout vout_source vout 100

* divider and comparator, the comparator loaded by the clock generator with CLK low
Xdiv vout tap pd trim3 trim2 trim1 trim0 vdd 0 neva_divider
Xcmp tap vref ibias pd en vdd 0 neva_comp
Xclk clk pd en p1 p2 vdd 0 neva_clkgen

.tran 10n {end} 0 20n
.save v(vout) v(en)
.meas tran up find v(vout) when v(en)={half} fall=1 td={hold}
.meas tran down find v(vout) when v(en)={half} rise=1 td={top}
.end
"""


def trip(corner, code, vdd, temp, tag):
    """Rising and falling trip of the output, in volts, at one code, supply and temperature."""
    middle = TARGET_V * nominal_gain(code)
    deck = DECK.format(
        code=code, vdd=vdd, temp=temp, header=corner.header_at(vdd, temp), netlist=corner.netlist, root=ROOT,
        low=middle * (1 - WINDOW), high=middle * (1 + WINDOW), hold=HOLD_S, top=HOLD_S + RAMP_S,
        end=HOLD_S + 2 * RAMP_S, half=vdd / 2)
    output = run(deck, f"trip_{tag}_{code:04b}", corner.folder, log=lambda line: None)
    found = figures(output, ["up", "down"])
    return found["up"], found["down"]


def main():
    corner = Corner()
    print(f"trip_mc: {corner.name}, sample seed {corner.seed or 'none'}")
    trips = {}

    def measure(code, vdd, temp):
        key = (code, vdd, temp)
        if key not in trips:
            tag = "warm" if (vdd, temp) == (TRIM_VDD, TRIM_TEMP) else "corner"
            trips[key] = trip(corner, code, vdd, temp, tag)
            up, down = trips[key]
            print(f"trip_mc: code {code:04b} at {vdd:g} V, {temp:g} C trips at {up:.4f} V up, {down:.4f} V down")
        return center(*trips[key])

    # Interpolate to zero correction between the two middle codes
    untrimmed = untrimmed_error_pct(measure(0b0111, TRIM_VDD, TRIM_TEMP), measure(0b1000, TRIM_VDD, TRIM_TEMP))

    # Trim at 3.3 V and 27 C, then hold the code at the corner
    code, _, held = trim_and_hold(measure, (TRIM_VDD, TRIM_TEMP), (corner.vdd, corner.temp),
                                  log=lambda line: print(f"trip_mc: {line}"))
    up, down = trips[(code, corner.vdd, corner.temp)]

    print(f"err_untrimmed_pct = {untrimmed:.6g}")
    print(f"err_trimmed_cold_pct = {error_pct(held):.6g}")
    print(f"code = {code}")
    print(f"hyst_pct = {hysteresis_pct(up, down):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, TrimError) as error:
        print(f"trip_mc: {error}", file=sys.stderr)
        sys.exit(1)
