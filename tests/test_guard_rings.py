# Guard ring ties of neva_core

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "neva_core.py"
UNTIED_STAGE = ROOT / "tests" / "cases" / "stage4_ring_untied.patch"

LAYERS = {
    "tap": (65, 44), "psdm": (94, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20),
}
LABELS = {(68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4"}

# Conductors joined by cuts, with no substrate or well between them
STACK = [
    ("tap", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via1", "met2"),
    ("met2", "via2", "met3"), ("met3", "via3", "met4"),
]


def untied_rings(gds, label="VSS"):
    """Return the p-tap rings whose metal does not reach the shape under the label, and the ring count."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    # Collect each layer flat
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()

    # Find the shape under the label
    points = []
    for (layer, texttype), metal in LABELS.items():
        index = layout.find_layer(layer, texttype)
        if index is None:
            continue
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text() and shape.text_string == label:
                position = iterator.trans() * shape.text_pos
                points.append((metal, kdb.Box(position, position).enlarged(1, 1)))
            iterator.next()
    if not points:
        raise ValueError(f"no {label} label in {gds}")
    net = {name: kdb.Region() for name in regions}
    for metal, box in points:
        net[metal] += regions[metal].interacting(kdb.Region(box))
    if all(region.is_empty() for region in net.values()):
        raise ValueError(f"the {label} label of {gds} lies on no metal")

    # Grow the net through the cuts until it stops changing
    while True:
        before = sum(region.count() for region in net.values())
        for lower, cut, upper in STACK:
            joined = regions[cut].interacting(net[lower]).interacting(regions[upper])
            net[upper] = regions[upper].interacting(joined + net[upper])
            joined = regions[cut].interacting(net[upper]).interacting(regions[lower])
            net[lower] = regions[lower].interacting(joined + net[lower])
        if sum(region.count() for region in net.values()) == before:
            break

    # Check each p-tap ring against the grown net
    rings = (regions["tap"] & regions["psdm"]).merged()
    untied = rings.not_interacting(net["tap"])
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in untied.each()], rings.count()


def build(tmp_path, patch=None):
    """Draw the core from a copy of the script, patched if asked."""
    work = tmp_path / "work"
    (work / "layout").mkdir(parents=True)
    shutil.copy(SCRIPT, work / "layout" / "neva_core.py")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=work, check=True, capture_output=True)
    gds = tmp_path / "neva_core.gds"
    subprocess.run([sys.executable, "layout/neva_core.py", "--out", str(gds)], cwd=work, check=True)
    return gds


def test_every_ring_reaches_vss(tmp_path):
    untied, count = untied_rings(build(tmp_path))
    print(f"{count} p-tap rings, {len(untied)} not tied to VSS")
    assert count == 8
    assert untied == []


def test_an_untied_stage_ring_is_found(tmp_path):
    untied, count = untied_rings(build(tmp_path, UNTIED_STAGE))
    print(f"with stage 4 untied: {len(untied)} of {count} rings not tied, at {untied}")
    assert count == 8
    assert len(untied) == 1
    assert 63 < untied[0].center().x < 76


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        untied_rings(tmp_path / "none.gds")


def test_a_layout_without_the_label_fails(tmp_path):
    untied_rings(build(tmp_path), label="VSS")
    with pytest.raises(ValueError, match="no GND label"):
        untied_rings(tmp_path / "neva_core.gds", label="GND")


def test_a_label_off_the_metal_fails(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell("neva_core")
    top.shapes(layout.layer(69, 20)).insert(kdb.Box(0, 0, 1000, 1000))
    top.shapes(layout.layer(69, 5)).insert(kdb.Text("VSS", kdb.Trans(5000, 5000)))
    gds = tmp_path / "stray.gds"
    layout.write(str(gds))
    with pytest.raises(ValueError, match="lies on no metal"):
        untied_rings(gds)


def test_an_unreadable_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        untied_rings(gds)
