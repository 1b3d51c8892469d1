"""Trip point of divider, mux and comparator, before and after trim, for one mismatch sample"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.spice import Corner, run  # noqa: E402
from measure.trip import center, error_pct, hysteresis_pct, untrimmed_error_pct  # noqa: E402
from measure.waveform import MeasureError, figures  # noqa: E402
from trim.production import trim_and_hold  # noqa: E402
from trim.search import TARGET_V, TrimError, nominal_gain  # noqa: E402

TRIM_VDD = 3.3
TRIM_TEMP = 27.0
# The window around the code's nominal trip holds the untrimmed error and the hysteresis of a good part; 50 mV/us
# keeps the comparator's delay below 0.03 % of the output.
WINDOW = 0.025
SLOPE_V_S = 0.05e6
HOLD_S = 2e-6

# A trip outside its code's window is read again at the same slope out to 8.0 V +-9 % on the side where the first
# run left it, which holds any code with an untrimmed error up to 5 %. A good part never needs it; a part with a
# reversed or broken mux does.
WIDE_WINDOW = 0.09

# Newton can still jump onto the kit resistor's false branch at 5 ns steps (TAP at -0.64 V, VOUT 0.5 V above its
# source, at one reversed part's trip). TAP never falls below 0.5 V or rises above 2 V with the output between 7
# and 9 V, so a TAP outside that span marks the run as broken, and it is read again at 2 ns steps, which give the
# same trips within 0.05 mV.
STEP_S = 5e-9
FINE_STEP_S = 2e-9
TAP_FLOOR_V = 0.5
TAP_CEILING_V = 2.0

# The deck starts powered with PD low from its operating point. Released from power-down after a supply ramp, as
# the macro decks are, 2 of 40 samples at ss stopped on a time step too small within 0.4 us of the release.
# The capacitive divider's series midpoint has no DC path, so the operating point failed in every run and fell back
# to a transient one, which left the taps at 1100 V on the resistor's false branch in 4 of 40 samples and the
# divider's capacitors off their DC charge in the others (trips 0.3 % high). A 1 TOhm shunt on every node lets the
# operating point converge; it takes about 10 pA from a string that carries 1 uA. Newton still found the false
# branch from a cold start (TAP at -0.71 V in 1 of 40), so the string's nodes are given starting guesses.
STRING_GUESS = {"s1": 0.79, "s2": 0.58, "s3": 0.37}
DECK = """NEVA-BIAS trip point, code {code:04b}, {vdd:g} V, {temp:g} C
{header}
.include {netlist}

* supply, power-down and trim
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 1
Vpd pd_source 0 dc 0
Rpd pd_source pd 1k
Vtrim3 trim3_source 0 dc {bit3}
Vtrim2 trim2_source 0 dc {bit2}
Vtrim1 trim1_source 0 dc {bit1}
Vtrim0 trim0_source 0 dc {bit0}
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k

* reference and bias mirror
Vref vref_source 0 dc {vref}
Rref vref_source vref 10k
Vbias_reference bias_reference 0 dc {vdd}
Ibias_reference bias_gate 0 dc 2u
XMbias_reference bias_gate bias_gate bias_reference bias_reference sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vbias_supply bias_supply 0 dc {vdd}
XMbias_out ibias bias_gate bias_supply bias_supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slow triangle on the output
Vout vout_source 0 pwl(0 {low} {hold} {low} {top} {high} {end} {low})
Rout vout_source vout 100

* divider and comparator, the comparator loaded by the clock generator with CLK low
Xdiv vout tap pd park trim3 trim2 trim1 trim0 vdd 0 neva_divider
Xcmp tap vref ibias pd park en vdd 0 neva_comp
Vclk clk 0 dc 0
Xclk clk pd en p1 p2 vdd 0 neva_clkgen

* Integrate with gear and keep steps at 5 ns (2 ns for a run read again), so the comparator's regeneration takes several steps. With 20 ns
* steps Newton jumped at the trip in 2 of 40 samples at ss onto the kit resistor's negative-resistance branch (a tap
* at 1468 V, TAP at -0.69 V); 2 ns steps give the same trips within 0.05 mV.
{nodesets}
.options method=gear rshunt=1e12
.tran {step} {end} 0 {step}
.save v(vout) v(en) v(tap)
.meas tran up find v(vout) when v(en)={half} fall=1
.meas tran down find v(vout) when v(en)={half} rise=1 td={top}
.meas tran tap_low min v(tap)
.meas tran tap_high max v(tap)
.meas tran en_start find v(en) at={hold}
.end
"""


class OutsideWindow(MeasureError):
    """No trip inside the triangle; above tells on which side it lies, None where the run did not say."""

    def __init__(self, message, above=None):
        super().__init__(message)
        self.above = above


class FalseBranch(MeasureError):
    pass


def off_solution(found, name):
    """Raise FalseBranch where the run's TAP left the span that the circuit's solution keeps it in."""
    if found["tap_low"] < TAP_FLOOR_V:
        raise FalseBranch(f"{name}: TAP falls to {found['tap_low']:.3f} V, the run left the circuit's solution")
    if found["tap_high"] > TAP_CEILING_V:
        raise FalseBranch(f"{name}: TAP rises to {found['tap_high']:.3f} V, the run left the circuit's solution")


def judged(found, name):
    """Rising and falling trip of one run; a run whose TAP left its span fails."""
    off_solution(found, name)
    return found["up"], found["down"]


def string_guesses(vout, vref):
    """Starting guesses for the divider's nodes: the taps near VREF, the upper string at its share of VOUT."""
    taps = [f".nodeset v(tap)={vref:g}"] + [f".nodeset v(xdiv.t{n:02d})={vref:g}" for n in range(16)]
    upper = [f".nodeset v(xdiv.{node})={share * vout:.4g}" for node, share in STRING_GUESS.items()]
    return taps + upper


def own_window(code):
    middle = TARGET_V * nominal_gain(code)
    return middle * (1 - WINDOW), middle * (1 + WINDOW)


def readable(log_text, name):
    try:
        return figures(log_text, [name])[name]
    except MeasureError:
        return None


def side_of(log_text, vdd):
    """Whether a trip missed by the triangle lies above it, or None where the run does not say.

    It lies above only when EN never fell and was high at the triangle's foot. A rising trip found with no falling
    one, or EN low from the foot, puts the falling trip below the triangle.
    """
    if readable(log_text, "up") is not None:
        return False
    level = readable(log_text, "en_start")
    if level is None:
        return None
    return level > vdd / 2


def trip(corner, code, vdd, temp, tag, low=None, high=None, step=STEP_S):
    """Rising and falling trip of the output, in volts, at one code, supply and temperature.

    The triangle runs from low to high and back, by default the code's own window.
    """
    if low is None or high is None:
        low, high = own_window(code)
    ramp = (high - low) / SLOPE_V_S
    bits = {f"bit{n}": vdd * ((code >> n) & 1) for n in range(4)}
    nodesets = "\n".join(string_guesses(low, corner.vref))
    deck = DECK.format(
        code=code, vdd=vdd, temp=temp, header=corner.header_at(vdd, temp), netlist=corner.netlist,
        vref=corner.vref, low=low, high=high, hold=HOLD_S, top=HOLD_S + ramp, nodesets=nodesets,
        end=HOLD_S + 2 * ramp, half=vdd / 2, step=f"{1e9 * step:g}n", **bits)
    name = f"trip_{tag}_{code:04b}"
    try:
        output = run(deck, name, corner.folder, log=lambda line: None)
    except MeasureError as error:
        # A find that never meets its level means that EN never switched inside the triangle, unless the run left
        # the circuit's solution
        if "out of interval" in str(error):
            with open(os.path.join(corner.folder, f"{name}.log")) as handle:
                text = handle.read()
            off_solution(figures(text, ["tap_low", "tap_high"]), name)
            raise OutsideWindow(str(error), side_of(text, vdd)) from error
        raise
    return judged(figures(output, ["up", "down", "tap_low", "tap_high"]), name)


def trip_anywhere(read, code, log=print):
    """Trip of one code in its own window, or in the wide window when it lies outside.

    read(low, high, step, tag) returns the rising and falling trip. A run that left the circuit's solution is
    read once more at fine steps. Any other failure, or a trip outside the wide window too, fails.
    """
    def settled(low, high, prefix):
        try:
            return read(low, high, STEP_S, prefix)
        except FalseBranch as error:
            log(f"{error}; reading it again at {1e9 * FINE_STEP_S:g} ns steps")
        return read(low, high, FINE_STEP_S, prefix + "fine_")

    middle = TARGET_V * nominal_gain(code)
    try:
        return settled(*own_window(code), "")
    except OutsideWindow as miss:
        side = miss.above
    low, high = TARGET_V * (1 - WIDE_WINDOW), TARGET_V * (1 + WIDE_WINDOW)
    if side is True:
        low = middle
    elif side is False:
        high = own_window(code)[1]
    log(f"code {code:04b} does not trip within {100 * WINDOW:g} % of {middle:.3f} V, "
        f"reading it again from {low:.3f} to {high:.3f} V")
    return settled(low, high, "wide_")


def main():
    corner = Corner()
    print(f"trip_mc: {corner.name}, sample seed {corner.seed or 'none'}")
    trips = {}

    def measure(code, vdd, temp):
        key = (code, vdd, temp)
        if key not in trips:
            tag = "warm" if (vdd, temp) == (TRIM_VDD, TRIM_TEMP) else "corner"
            trips[key] = trip_anywhere(
                lambda low, high, step, prefix: trip(corner, code, vdd, temp, prefix + tag, low, high, step),
                code, log=lambda line: print(f"trip_mc: {line}"))
            up, down = trips[key]
            print(f"trip_mc: code {code:04b} at {vdd:g} V, {temp:g} C trips at {up:.4f} V up, {down:.4f} V down")
        return center(*trips[key])

    # Interpolate to zero correction between the two middle codes
    untrimmed = untrimmed_error_pct(measure(0b0111, TRIM_VDD, TRIM_TEMP), measure(0b1000, TRIM_VDD, TRIM_TEMP))

    # Trim at 3.3 V and 27 C, then hold the code at the corner
    # A part that trim rejects still reports the trip of the code it kept, so its error is judged like any other.
    code, _, held, rejected = trim_and_hold(measure, (TRIM_VDD, TRIM_TEMP), (corner.vdd, corner.temp),
                                            log=lambda line: print(f"trip_mc: {line}"))
    up, down = trips[(code, corner.vdd, corner.temp)]

    print(f"err_untrimmed_pct = {untrimmed:.6g}")
    print(f"err_trimmed_cold_pct = {error_pct(held):.6g}")
    print(f"code = {code}")
    print(f"trim_rejected = {int(rejected is not None)}")
    print(f"hyst_pct = {hysteresis_pct(up, down):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, TrimError) as error:
        print(f"trip_mc: {error}", file=sys.stderr)
        sys.exit(1)
