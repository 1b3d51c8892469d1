"""Netlist flattening for the stress bench"""

import pytest

from measure.netlist import flatten, series_midpoints, stress_pairs, well_junctions
from measure.waveform import MeasureError

NETLIST = """
* two-level test cell
.subckt pair A B VSS
XC1 A MID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 MID B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XM1 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1
+ l=0.5
XP1 B A A WELL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP2 WELL A B WELL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends
.subckt top IN OUT VSS
Xp IN N1 VSS pair
Xq N1 OUT VSS pair ; second
XF1 IN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XF2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
Xdut in out 0 top
"""


def test_flatten_names_kinds_and_ports():
    print("flattening a two-level cell")
    devices = {path: (kind, nodes) for path, kind, nodes in flatten(NETLIST, "Xdut")}
    assert devices["xdut.xp.xc1"] == ("mim", ("in", "xdut.xp.mid"))
    assert devices["xdut.xq.xc2"] == ("mim", ("xdut.xq.mid", "out"))
    assert devices["xdut.xq.xm1"] == ("nmos", ("out", "xdut.n1", "0", "0"))
    assert devices["xdut.xq.xp1"] == ("pmos", ("out", "xdut.n1", "xdut.n1", "xdut.xq.well"))


def test_stress_pairs_of_a_mos():
    pairs = dict((name, (a, b)) for name, a, b in stress_pairs(flatten(NETLIST, "xdut")))
    assert pairs["xdut.xp.xm1:gs"] == ("in", "0")
    assert pairs["xdut.xp.xm1:gd"] == ("in", "xdut.n1")
    assert pairs["xdut.xp.xp1:gb"] == ("in", "xdut.xp.well")
    assert pairs["xdut.xp.xc1:c"] == ("in", "xdut.xp.mid")


def test_well_junctions_skip_nfets_and_tied_terminals():
    print("listing p+ junctions")
    junctions = {name: (node, well) for name, node, well in well_junctions(flatten(NETLIST, "xdut"))}
    assert junctions["xdut.xp.xp1:d"] == ("xdut.n1", "xdut.xp.well")
    assert junctions["xdut.xp.xp1:s"] == ("in", "xdut.xp.well")
    assert "xdut.xp.xp2:d" not in junctions
    assert junctions["xdut.xp.xp2:s"] == ("xdut.n1", "xdut.xp.well")
    assert not any(name.startswith("xdut.xp.xm1") for name in junctions)


def test_series_midpoints_are_oriented_pairs_only():
    print("finding series midpoints")
    midpoints = series_midpoints(flatten(NETLIST, "xdut"))
    assert midpoints == {"xdut.xp.mid": ("in", "xdut.n1"), "xdut.xq.mid": ("xdut.n1", "out")}


def test_two_bottom_plates_make_no_midpoint():
    text = NETLIST.replace("XF2 OUT VSS", "XF2 OUT IN").replace("XF1 IN VSS", "XF1 VSS IN")
    midpoints = series_midpoints(flatten(text, "xdut"))
    assert "in" not in midpoints and "0" not in midpoints


def test_missing_subcircuit_and_port_count_fail():
    with pytest.raises(MeasureError):
        flatten(NETLIST.replace(".subckt pair A B VSS", ".subckt pear A B VSS"), "xdut")
    with pytest.raises(MeasureError):
        flatten(NETLIST.replace("Xdut in out 0 top", "Xdut in out top"), "xdut")
    with pytest.raises(MeasureError):
        flatten(NETLIST, "xnone")


def test_parallel_units_make_one_midpoint():
    # A drawn pair of two units a side, flat as the extraction writes it
    text = """.subckt core N3 PH1
X1 N3 MID sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
X2 N3 MID sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
X3 MID PH1 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
X4 MID PH1 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
X5 SPLIT PH1 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
X6 N3 SPLIT sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
X7 VDD SPLIT sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
.ends core
Xdut n3 ph1 core
"""
    print("finding midpoints of parallel units")
    midpoints = series_midpoints(flatten(text, "xdut"))
    assert midpoints == {"xdut.mid": ("n3", "ph1")}
