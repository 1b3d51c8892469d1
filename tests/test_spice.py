"""Corner header and sign-off environment of the command benches"""

import pytest

from measure.spice import Corner, header_at
from measure.waveform import MeasureError

HEADER = """* run at ss, 3 V, -10 C
.include /kit/corners/ss.spice
.option seed=7
.temp -10
.param vdd=3
.param vref=1.2
"""


def test_header_moves_supply_and_temperature_only():
    text = header_at(HEADER, 3.3, 27)
    assert ".temp 27\n" in text
    assert ".param vdd=3.3\n" in text
    assert ".param vref=1.2" in text
    assert ".option seed=7" in text and "ss.spice" in text
    assert ".temp -10" not in text and ".param vdd=3\n" not in text


def test_header_without_supply_fails():
    # A header that lost its supply line would trim at the wrong supply without a word
    with pytest.raises(MeasureError):
        header_at(HEADER.replace(".param vdd=3\n", ""), 3.3, 27)


def test_header_without_temperature_or_with_two_fails():
    with pytest.raises(MeasureError):
        header_at(HEADER.replace(".temp -10\n", ""), 3.3, 27)
    with pytest.raises(MeasureError):
        header_at(HEADER + ".temp 70\n", 3.3, 27)
    with pytest.raises(MeasureError):
        header_at(HEADER.replace(".param vdd=3\n", ".param vdd=3 vref=1.2\n"), 3.3, 27)


def test_corner_needs_the_whole_environment(tmp_path):
    environ = {"SIGNOFF_CORNER": "ss_3v0_m10", "SIGNOFF_VDD": "3.0", "SIGNOFF_TEMP": "-10",
               "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_DIR": str(tmp_path)}
    corner = Corner(environ)
    assert (corner.vdd, corner.temp, corner.vref) == (3.0, -10.0, 1.2)
    for name in ("SIGNOFF_VDD", "SIGNOFF_HEADER"):
        with pytest.raises(MeasureError):
            Corner({key: value for key, value in environ.items() if key != name})
    with pytest.raises(MeasureError):
        Corner(dict(environ, SIGNOFF_VDD="three"))


def test_levels_above_skip_what_the_netlist_defines(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt neva_core P1 P2 VOUT VDD VSS\n.ends\n"
                                          ".SUBCKT neva_comp a b\n.ends\n")
    corner = Corner({"SIGNOFF_CORNER": "tt_3v3_27", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
                     "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                     "SIGNOFF_DIR": str(tmp_path)})
    lines = corner.levels_above(("neva_core", "neva_bias")).splitlines()
    assert len(lines) == 1 and lines[0].endswith("/cells/neva_bias.spice")
