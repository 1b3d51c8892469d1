"""Production trim of the whole macro at the corner's process, 3.3 V and 27 C, then held at the corner"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.post import COLUMNS, regulation  # noqa: E402
from measure.spice import Corner, run  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402
from trim.search import TARGET_V, nominal_gain, search  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRIM_VDD = 3.3
TRIM_TEMP = 27.0
CYCLES = 10
STOP_S = 40e-6

# The output starts charged near its trimmed level, so each reading needs only the ladder's fill and the
# limit cycles, not a start-up from 0 V.
DECK = """NEVA-BIAS production trim reading, code {code:04b}, {vdd:g} V, {temp:g} C
{header}
.include {netlist}
.include {root}/cells/neva_core.spice
.include {root}/cells/neva_bias.spice
.param t_release=2u t_enter=1 t_leave=2 t_clock=1.2u code={code} t_code=1 code_after={code} ibias_open=0 vref_open=0 vout_start=0 t_letgo=10n
.include {root}/benches/lib/macro_sources.spice
.ic v(vout)={vstart}

.options method=gear
.tran 1n {stop}
.save v(vout) v(vdd) i(vsupply) i(vbias_supply) v(xdut.en)
.control
run
set wr_singlescale
set wr_vecnames
wrdata {record} v(vout) v(vdd) i(vsupply) i(vbias_supply) v(xdut.en)
.endc
.end
"""


def mean_output(corner, code, vdd, temp, tag):
    name = f"trim_{tag}_{code:04b}"
    record = os.path.join(corner.folder, f"{name}.txt")
    deck = DECK.format(code=code, vdd=vdd, temp=temp, header=corner.header_at(vdd, temp),
                       netlist=corner.netlist, root=ROOT, vstart=TARGET_V * nominal_gain(code) + 0.05,
                       stop=STOP_S, record=record)
    run(deck, name, corner.folder, log=lambda line: None)
    return regulation(read_table(record, COLUMNS + ["v(xdut.en)"]), CYCLES)["vout_mean_v"]


def main():
    corner = Corner()
    print(f"trim: {corner.name}, searching at {TRIM_VDD} V and {TRIM_TEMP:g} C")
    code, readings = search(lambda code: mean_output(corner, code, TRIM_VDD, TRIM_TEMP, "search"))

    # Hold the code at the corner's own supply and temperature
    if (corner.vdd, corner.temp) == (TRIM_VDD, TRIM_TEMP):
        held = readings[code]
    else:
        held = mean_output(corner, code, corner.vdd, corner.temp, "corner")
    print(f"trim: code {code:04b} gives {held:.4f} V at {corner.vdd:g} V and {corner.temp:g} C")
    print(f"vout_mean_v = {held:.6g}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
