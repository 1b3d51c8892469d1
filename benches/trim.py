"""Production trim of the whole macro at the corner's process, 3.3 V and 27 C, then held at the corner"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.post import COLUMNS, held_start, regulation  # noqa: E402
from measure.spice import Corner, run  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402
from trim.production import trim_and_hold  # noqa: E402
from trim.search import TARGET_V, TrimError, nominal_gain  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRIM_VDD = 3.3
TRIM_TEMP = 27.0
CYCLES = 10
STOP_S = 40e-6

# The hold switch starts the output just above its trimmed level and lets go after PD release, so each reading
# needs only the ladder's fill and the limit cycles, not a start-up from 0 V.
LETGO_S = 3e-6
LEVELS = ("neva_core", "neva_bias")
START_TOLERANCE_V = 0.05
DECK = """NEVA-BIAS production trim reading, code {code:04b}, {vdd:g} V, {temp:g} C
{header}
.include {netlist}
{levels}
.param t_release=2u t_enter=1 t_leave=2 t_clock=1.2u code={code} t_code=1 code_after={code} ibias_open=0 vref_open=0
.param vout_start={vstart} t_letgo={letgo}
.include {root}/benches/lib/macro_sources.spice

.options method=gear
.tran 1n {stop}
.save v(vout) v(vdd) i(vsupply) i(vbias_supply) i(vref) v(xdut.en)
.control
run
set wr_singlescale
set wr_vecnames
wrdata {record} v(vout) v(vdd) i(vsupply) i(vbias_supply) i(vref) v(xdut.en)
.endc
.end
"""


def mean_output(corner, code, vdd, temp, tag):
    name = f"trim_{tag}_{code:04b}"
    record = os.path.join(corner.folder, f"{name}.txt")
    start = TARGET_V * nominal_gain(code) + 0.05
    deck = DECK.format(code=code, vdd=vdd, temp=temp, header=corner.header_at(vdd, temp),
                       netlist=corner.netlist, levels=corner.levels_above(LEVELS), root=ROOT, vstart=start, letgo=LETGO_S, stop=STOP_S, record=record)
    run(deck, name, corner.folder, log=lambda line: None)
    table = read_table(record, COLUMNS + ["v(xdut.en)"])
    held_start(table, LETGO_S, start, START_TOLERANCE_V)
    return regulation(table, CYCLES)["vout_mean_v"]


def main():
    corner = Corner()
    print(f"trim: {corner.name}, searching at {TRIM_VDD} V and {TRIM_TEMP:g} C")

    def measure(code, vdd, temp):
        tag = "search" if (vdd, temp) == (TRIM_VDD, TRIM_TEMP) else "corner"
        return mean_output(corner, code, vdd, temp, tag)

    code, _, held, rejected = trim_and_hold(measure, (TRIM_VDD, TRIM_TEMP), (corner.vdd, corner.temp))
    print(f"vout_mean_v = {held:.6g}")
    print(f"code = {code}")
    print(f"trim_rejected = {int(rejected is not None)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
