# NEVA-BIAS pump core layout

import argparse
import math
from pathlib import Path

import gdstk

GATE_LENGTH = 0.5

# Driver chains as (diffusion columns, gates, width)
# The rail devices are folded into two fingers, which LVS merges back into one device of the schematic's width.
DRIVER_NMOS = [
    (["d1", "VSS"], ["P1"], 0.42),
    (["PH1", "VSS", "PH1"], ["d1", "d1"], 5.0),
    (["d2", "VSS"], ["P2"], 0.42),
    (["PH2", "VSS", "PH2"], ["d2", "d2"], 5.0),
]
DRIVER_PMOS = [
    (["d1", "VDD"], ["P1"], 1.0),
    (["PH1", "VDD", "PH1"], ["d1", "d1"], 3.0),
    (["d2", "VDD"], ["P2"], 1.0),
    (["PH2", "VDD", "PH2"], ["d2", "d2"], 3.0),
]
DIODE_WIDTH = 4.0
PAIR_FINGER = 4.0  # each bulk device is two 4 um fingers, 8 um in the schematic

# Flyer units
# LVS compares MIM area after parallel merging, so a 37.2 um square flyer is drawn as two 26.3 um units.
# A series pair is stacked, cap_mim_m3_2 over cap_mim_m3_1, so its midpoint is the met4 plate between them.
UNIT = 26.3
RIM = 0.14
PLATE = UNIT + 2 * RIM
GAP = 1.3  # keeps a neighbour's plate 1.44 um from the capm, over Magic's 1.34 um
PITCH = PLATE + GAP
STRIP = 2.5
TAB = 3.0
FLYERS = [  # (top node, midpoint, bottom plate, row, column, strap centre from the plate's left edge)
    ("n1", "", "PH1", "lower", 0, 23.0),
    ("n2", "", "PH2", "upper", 0, 10.0),
    ("n3", "mid3", "PH1", "lower", 1, PLATE / 2),
    ("n3", "mid3", "PH1", "lower", 2, PLATE / 2),
    ("n4", "mid4", "PH2", "upper", 1, PLATE / 2),
    ("n4", "mid4", "PH2", "upper", 2, 5.0),  # clear of the n4 drop of stage 4
    ("n5", "mid5", "PH1", "lower", 3, PLATE / 2),
    ("n5", "mid5", "PH1", "lower", 4, PLATE / 2),
]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "hvi": (75, 20), "capm": (89, 44), "cap2m": (97, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvntm": (125, 20),
}
LABEL_LAYERS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
NODE_BAR = 1.2

# Cut size, spacing and metal enclosures
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.09),
    "via3": (0.20, 0.20, 0.09, 0.09),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
VIAS = ("via1", "via2", "via3", "via4")

TRACK_WIDTH = 0.6
TRACK_PITCH = 0.75
DROP_WIDTH = 0.8
CHAIN_GAP = 0.4
BAR = 0.6
RAIL = 2.0


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Drawing:
    def __init__(self):
        self.shapes = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.append((layer, x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

    def cuts(self, cut, x0, y0, x1, y1, pitch=None, margins=None):
        """Fill a rectangle of overlap with cuts, keeping the outer enclosure of both metals."""
        size, space, lower, upper = CUTS[cut]
        margin_x, margin_y = margins or (max(lower, upper),) * 2
        pitch = pitch or size + space
        for low, high, axis, margin in ((x0, x1, "x", margin_x), (y0, y1, "y", margin_y)):
            if high - low < size + 2 * margin - 1e-9:
                raise ValueError(f"{cut} does not fit in {axis} from {low} to {high}")
        columns = int((x1 - x0 - 2 * margin_x - size) / pitch + 1e-9) + 1
        rows = int((y1 - y0 - 2 * margin_y - size) / pitch + 1e-9) + 1
        if cut in VIAS and columns * rows < 2:
            raise ValueError(f"a single {cut} at ({x0}, {y0})")
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                self.rect(cut, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)

    def write(self, path, name):
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        cell = library.new_cell(name)
        for layer, x0, y0, x1, y1 in self.shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        for layer, text, x, y in self.labels:
            number, texttype = LABEL_LAYERS[layer]
            cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))
        library.write_gds(path)
        return cell.bounding_box()


class Block:
    """Chains of MOS devices, bottom aligned, with an m2 track for every net below them and guard rings."""

    def __init__(self, drawing, kind, chains, nets, x0, y0, ring_nets=None):
        self.d = drawing
        self.kind = kind
        self.nets = nets
        self.strips = []  # (x, net, top)
        self.y0 = y0
        cursor = x0
        for columns, gates, width in chains:
            cursor = self.chain(cursor, columns, gates, width) + CHAIN_GAP
        self.diff_x0 = x0
        self.diff_x1 = cursor - CHAIN_GAP
        self.diff_y1 = y0 + max(chain[2] for chain in chains)
        self.track_y = {net: y0 - 1.0 - index * TRACK_PITCH for index, net in enumerate(nets)}
        self.route()
        self.rings(ring_nets or {})

    def chain(self, x0, columns, gates, width):
        d, y0, length = self.d, self.y0, GATE_LENGTH
        x1 = x0 + 0.29 * len(columns) + length * len(gates)
        d.rect("diff", x0, y0, x1, y0 + width)

        # Contact the diffusion columns
        count = int((width - 0.12 - 0.17) / 0.34 + 1e-9) + 1
        first = y0 + (width - (count - 1) * 0.34 - 0.17) / 2
        mcons = int((width - 0.12 - 0.17) / 0.36 + 1e-9) + 1
        mcon_first = y0 + (width - (mcons - 1) * 0.36 - 0.17) / 2
        mcon_top = mcon_first + (mcons - 1) * 0.36 + 0.17
        li_low = min(first - 0.08, mcon_first, y0 + width / 2 - 0.18)
        li_high = max(first + (count - 1) * 0.34 + 0.25, mcon_top, y0 + width / 2 + 0.18)
        for index, net in enumerate(columns):
            center = x0 + 0.145 + index * (0.29 + length)
            for j in range(count):
                d.rect("licon", center - 0.085, first + j * 0.34, center + 0.085, first + j * 0.34 + 0.17)
            d.rect("li", center - 0.085, li_low, center + 0.085, li_high)
            for j in range(mcons):
                d.rect("mcon", center - 0.085, mcon_first + j * 0.36, center + 0.085, mcon_first + j * 0.36 + 0.17)
            self.strips.append((center, net, mcon_top + 0.06))
            if index < len(gates):
                self.gate(center + 0.145, gates[index], width)
        return x1

    def gate(self, left, net, width):
        d, y0, length = self.d, self.y0, GATE_LENGTH
        center = left + length / 2
        d.rect("poly", left, y0 - 0.53, left + length, y0 + width + 0.2)

        # Contact the gate below the diffusion
        d.rect("licon", center - 0.085, y0 - 0.45, center + 0.085, y0 - 0.28)
        d.rect("npc", center - 0.185, y0 - 0.55, center + 0.185, y0 - 0.18)
        d.rect("li", center - 0.085, y0 - 0.55, center + 0.085, y0 - 0.18)
        d.rect("mcon", center - 0.085, y0 - 0.45, center + 0.085, y0 - 0.28)
        self.strips.append((center, net, y0 - 0.22))

    def route(self):
        d = self.d
        self.strips.sort()

        # Land each strip on its track with two via1 cuts stacked across the track
        for x, net, top in self.strips:
            y = self.track_y[net]
            d.rect("met1", x - 0.115, y - 0.32, x + 0.115, top)
            d.rect("met1", x - 0.13, y - 0.32, x + 0.13, y + 0.32)
            d.cuts("via1", x - 0.13, y - 0.32, x + 0.13, y + 0.32, margins=(0.055, 0.085))

        # Bridge neighbours of one net
        for (x, net, _), (x_next, net_next, _) in zip(self.strips, self.strips[1:]):
            if net == net_next and x_next - x < 0.8:
                y = self.track_y[net]
                d.rect("met1", x, y - 0.32, x_next, y + 0.32)

    def ring(self, x0, y0, x1, y1, tap_type):
        """A 0.29 um tap ring whose inner edge is the given box, contacted on li and met1."""
        d = self.d
        w = 0.29
        d.rect("tap", x0 - w, y0 - w, x1 + w, y0)
        d.rect("tap", x0 - w, y1, x1 + w, y1 + w)
        d.rect("tap", x0 - w, y0, x0, y1)
        d.rect("tap", x1, y0, x1 + w, y1)
        implant = "nsdm" if tap_type == "n" else "psdm"
        d.rect(implant, x0 - w - 0.125, y0 - w - 0.125, x1 + w + 0.125, y0 + 0.125)
        d.rect(implant, x0 - w - 0.125, y1 - 0.125, x1 + w + 0.125, y1 + w + 0.125)
        d.rect(implant, x0 - w - 0.125, y0, x0 + 0.125, y1)
        d.rect(implant, x1 - 0.125, y0, x1 + w + 0.125, y1)
        mid = w / 2
        for a0, b0, a1, b1 in ((x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w)):
            d.rect("li", a0 + 0.06, b0 + 0.06, a1 - 0.06, b1 - 0.06)
            d.rect("met1", a0, b0, a1, b1)
            self.along("x", a0 + 0.4, a1 - 0.4, b0 + mid)
        for a0, b0, a1, b1 in ((x0 - w, y0 - w, x0, y1 + w), (x1, y0 - w, x1 + w, y1 + w)):
            d.rect("li", a0 + 0.06, b0 + 0.06, a1 - 0.06, b1 - 0.06)
            d.rect("met1", a0, b0, a1, b1)
            self.along("y", b0 + 0.4, b1 - 0.4, a0 + mid)
        return (x0 - w, y0 - w, x1 + w, y1 + w)

    def along(self, axis, low, high, middle):
        """licon and mcon in a line along a ring side."""
        d = self.d
        # Keep cuts on a 0.5 um grid of the cell, so rings that share a side share their cuts.
        first = math.ceil(low / 0.5 - 1e-9)
        last = math.floor((high - 0.17) / 0.5 + 1e-9)
        for i in range(first, last + 1):
            a = i * 0.5
            for cut in ("licon", "mcon"):
                if axis == "x":
                    d.rect(cut, a, middle - 0.085, a + 0.17, middle + 0.085)
                else:
                    d.rect(cut, middle - 0.085, a, middle + 0.085, a + 0.17)

    def rings(self, ring_nets):
        d = self.d
        low_track = min(self.track_y.values())
        inner = (self.diff_x0 - 0.38, low_track - TRACK_WIDTH / 2 - 0.4, self.diff_x1 + 0.38, self.diff_y1 + 0.38)
        if self.kind == "p":
            d.rect("psdm", self.diff_x0 - 0.125, self.y0 - 0.125, self.diff_x1 + 0.125, self.diff_y1 + 0.125)
            ntap = self.ring(*inner, "n")
            wellbox = (ntap[0] - 0.33, ntap[1] - 0.33, ntap[2] + 0.33, ntap[3] + 0.33)
            d.rect("nwell", *wellbox)
            outer = (wellbox[0] - 0.86, wellbox[1] - 0.86, wellbox[2] + 0.86, wellbox[3] + 0.86)
            self.ring_boxes = {"n": ntap, "p": self.ring(*outer, "p")}
        else:
            d.rect("nsdm", self.diff_x0 - 0.125, self.y0 - 0.125, self.diff_x1 + 0.125, self.diff_y1 + 0.125)
            d.rect("hvntm", self.diff_x0 - 0.185, self.y0 - 0.185, self.diff_x1 + 0.185, self.diff_y1 + 0.185)
            self.ring_boxes = {"p": self.ring(*inner, "p")}
        self.box = self.ring_boxes["p"]

        # Run tracks out to the rings they tie to
        self.track_x = {}
        for net, y in self.track_y.items():
            ties = [tap_type for tap_type in self.ring_boxes if ring_nets.get(tap_type) == net]
            if ties:
                # Run past the ring's outer edge to keep the via1 enclosure at both ends
                box = self.ring_boxes["p" if "p" in ties else "n"]
                span = (box[0] - 0.1, 0, box[2] + 0.1, 0)
            else:
                span = (inner[0] + 0.2, 0, inner[2] - 0.2, 0)
            self.track_x[net] = (span[0], span[2])
            d.rect("met2", span[0], y - TRACK_WIDTH / 2, span[2], y + TRACK_WIDTH / 2)
            for tap_type, box in self.ring_boxes.items():
                if tap_type in ties:
                    for x in (box[0] + 0.145, box[2] - 0.145):
                        d.rect("met1", x - 0.145, y - 0.32, x + 0.145, y + 0.32)
                        d.cuts("via1", x - 0.145, y - 0.32, x + 0.145, y + 0.32, margins=(0.07, 0.085))

    def drop(self, net, x, y_end):
        """An m3 vertical from a track at x to y_end, with via2 cuts on the track."""
        y = self.track_y[net]
        low, high = self.track_x[net]
        half = DROP_WIDTH / 2
        self.d.rect("met2", min(x - half, low), y - TRACK_WIDTH / 2, max(x + half, high), y + TRACK_WIDTH / 2)
        self.d.rect("met3", x - half, min(y, y_end) - TRACK_WIDTH / 2, x + half, max(y, y_end) + TRACK_WIDTH / 2)
        self.d.cuts("via2", x - half, y - TRACK_WIDTH / 2, x + half, y + TRACK_WIDTH / 2)

    def tie(self, bar):
        """Join the top side of the p-tap ring to the VSS bar above it through a met2 strap."""
        x0, _, x1, top = self.box
        self.d.rect("met2", x0 + 0.4, top - 0.29, x1 - 0.4, bar[1])
        self.d.cuts("via1", x0 + 0.4, top - 0.29, x1 - 0.4, top, margins=(0.085, 0.07))


def stage(d, number, x0, y0):
    """Diode and bulk pair of one ladder stage in an n-well of its own."""
    low = "VDD" if number == 1 else f"n{number - 1}"
    high = "VOUT" if number == 6 else f"n{number}"
    well = f"well{number}"
    diode = ([high, low], [high], DIODE_WIDTH)
    pair = ([low, well, high, well, low], [high, low, low, high], PAIR_FINGER)
    block = Block(d, "p", [diode, pair], [well, low, high], x0, y0, ring_nets={"n": well})
    d.rect("hvi", block.box[0] - 0.3, block.box[1] - 0.3, block.box[2] + 0.3, block.box[3] + 0.3)
    block.low, block.high = low, high
    ntap = block.ring_boxes["n"]
    block.low_x, block.high_x = ntap[0] + 0.8, ntap[2] - 0.8
    return block


def draw(out):
    d = Drawing()

    # Set the heights, bottom to top
    lower_y0 = 0.0
    lower_y1 = lower_y0 + PLATE
    lower_node = (lower_y1 + 1.25, lower_y1 + 1.25 + NODE_BAR)
    rail_y = {"PH1": (lower_node[1] + 0.3, lower_node[1] + 0.3 + RAIL)}
    vdd_bar = (rail_y["PH1"][1] + 0.3, rail_y["PH1"][1] + 0.3 + BAR)
    band_y0 = vdd_bar[1] + 0.3

    # Place the stages and drivers in the band between the rows
    stage_y0 = band_y0 + 4.97
    driver_y0 = band_y0 + 7.97
    s1 = stage(d, 1, 2.5, stage_y0)
    s2 = stage(d, 2, 13.4, stage_y0)
    s3 = stage(d, 3, 24.3, stage_y0)
    pdrv = Block(d, "p", DRIVER_PMOS, ["VDD", "VSS", "d1", "P1", "PH1", "d2", "P2", "PH2"], 36.15, driver_y0 + 0.75,
                 ring_nets={"n": "VDD", "p": "VSS"})
    ndrv = Block(d, "n", DRIVER_NMOS, ["VSS", "d1", "P1", "PH1", "d2", "P2", "PH2"], pdrv.box[2] + 4.07, driver_y0,
                 ring_nets={"p": "VSS"})
    s4 = stage(d, 4, 66.0, stage_y0)
    s5 = stage(d, 5, 80.0, stage_y0)
    s6 = stage(d, 6, 100.0, stage_y0)
    stages = [s1, s2, s3, s4, s5, s6]
    blocks = stages + [pdrv, ndrv]
    band_y1 = max(block.box[3] for block in blocks)
    vss_bar = (band_y1 + 0.3, band_y1 + 0.3 + BAR)
    rail_y["PH2"] = (vss_bar[1] + 0.3, vss_bar[1] + 0.3 + RAIL)
    upper_node = (rail_y["PH2"][1] + 0.3, rail_y["PH2"][1] + 0.3 + NODE_BAR)
    upper_y0 = upper_node[1] + 1.25
    upper_y1 = upper_y0 + PLATE
    rows = {"lower": (lower_y0, lower_y1), "upper": (upper_y0, upper_y1)}
    node_y = {"lower": lower_node, "upper": upper_node}

    # Cover the drivers with one thick-oxide marker
    d.rect("hvi", pdrv.box[0] - 0.3, min(pdrv.box[1], ndrv.box[1]) - 0.3, ndrv.box[2] + 0.3,
           max(pdrv.box[3], ndrv.box[3]) + 0.3)

    # Join the driver tracks across the gap
    # The pmos block sits one track pitch higher, so every shared net meets its partner at the same height.
    for net in ["VSS", "d1", "P1", "PH1", "d2", "P2", "PH2"]:
        y = ndrv.track_y[net]
        assert abs(pdrv.track_y[net] - y) < 1e-6
        d.rect("met2", pdrv.track_x[net][1] - 0.3, y - TRACK_WIDTH / 2, ndrv.track_x[net][0] + 0.3, y + TRACK_WIDTH / 2)
    gap_x = {"PH1": pdrv.box[2] + 1.2, "PH2": pdrv.box[2] + 2.6}
    for net in ("P1", "P2"):
        d.label("met2", net, pdrv.box[2] + 1.9, ndrv.track_y[net])

    # Draw the flyer units with strips on their top plates
    # A full top plate would be read as wiring capacitance through the dielectric, which the plate screens in silicon.
    strips = {}
    for top, mid, bottom, row, column, strap in FLYERS:
        x = column * PITCH + RIM
        y0, y1 = rows[row]
        d.rect("capm", x, y0 + RIM, x + UNIT, y1 - RIM)
        for center in (x + UNIT / 4, x + 3 * UNIT / 4):
            d.cuts("via3", center - STRIP / 2, y0 + RIM, center + STRIP / 2, y1 - RIM, pitch=0.8)
            if not mid:
                d.rect("met4", center - STRIP / 2, y0 + RIM + 0.1, center + STRIP / 2, y1 - RIM - 0.1)
                strips.setdefault(top, []).append((center, row, "met4"))
        if not mid:
            continue

        # Stack the upper MIM, its contacts clear of the lower MIM's
        d.rect("cap2m", x, y0 + RIM, x + UNIT, y1 - RIM)
        for center in (x + UNIT / 4 + 3.5, x + 3 * UNIT / 4 + 3.5):
            d.cuts("via4", center - STRIP / 2, y0 + RIM + 0.1, center + STRIP / 2, y1 - RIM - 0.1, pitch=1.6,
                   margins=(0.85, 0.5))
            d.rect("met5", center - STRIP / 2, y0 + RIM + 0.1, center + STRIP / 2, y1 - RIM - 0.1)
            strips.setdefault(top, []).append((center, row, "met5"))

    # Merge the plates of neighbouring units on one net
    plates = {}
    for top, mid, bottom, row, column, strap in FLYERS:
        plates.setdefault((row, "met3", bottom), []).append(column)
        if mid:
            plates.setdefault((row, "met4", mid), []).append(column)
    for (row, layer, net), columns in plates.items():
        y0, y1 = rows[row]
        runs = [[columns[0]]]
        for column in columns[1:]:
            if column == runs[-1][-1] + 1:
                runs[-1].append(column)
            else:
                runs.append([column])
        for run in runs:
            d.rect(layer, run[0] * PITCH, y0, run[-1] * PITCH + PLATE, y1)

    # Strap the bottom plates to their rails across the inner edge
    taps = {}
    for top, mid, bottom, row, column, strap in FLYERS:
        y0, y1 = rows[row]
        center = column * PITCH + strap
        low, high = rail_y[bottom]
        edge = y1 if row == "lower" else y0
        d.rect("met3", center - TAB / 2, min(edge, low), center + TAB / 2, max(edge, high))
        d.cuts("via2", center - TAB / 2, low, center + TAB / 2, high)
        taps.setdefault(bottom, []).append(center)

    # Extend the top-plate strips to the node bars
    for net, places in strips.items():
        for center, row, layer in places:
            y0, y1 = rows[row]
            low, high = node_y[row]
            if layer == "met4":
                d.rect("met4", center - STRIP / 2, min(low, y1 - RIM - 0.1), center + STRIP / 2,
                       max(high, y0 + RIM + 0.1))
                continue
            pad = (low - 0.2, high + 0.2)
            d.rect("met5", center - STRIP / 2, min(pad[0], y1 - RIM - 0.1), center + STRIP / 2,
                   max(pad[1], y0 + RIM + 0.1))
            d.rect("met5", center - 1.51, pad[0], center + 1.51, pad[1])
            d.cuts("via4", center - 1.51, pad[0], center + 1.51, pad[1], pitch=1.6, margins=(0.31, 0.31))

    # Drop the stage nodes to the node bars
    node_row = {"n1": "lower", "n2": "upper", "n3": "lower", "n4": "upper", "n5": "lower"}
    reach = {net: [center - 1.51 for center, _, _ in strips[net]] + [center + 1.51 for center, _, _ in strips[net]]
             for net in node_row}
    for block in stages:
        for net, x in ((block.low, block.low_x), (block.high, block.high_x)):
            if net not in node_row:
                continue
            low, high = node_y[node_row[net]]
            block.drop(net, x, (low + high) / 2)
            d.rect("met3", x - DROP_WIDTH / 2, low, x + DROP_WIDTH / 2, high)
            d.cuts("via3", x - DROP_WIDTH / 2, low, x + DROP_WIDTH / 2, high)
            reach[net] += [x - DROP_WIDTH / 2, x + DROP_WIDTH / 2]
    for net, xs in reach.items():
        low, high = node_y[node_row[net]]
        d.rect("met4", min(xs), low, max(xs), high)

    # Check that node bars in one row keep apart
    for row in rows:
        spans = sorted((min(xs), max(xs)) for net, xs in reach.items() if node_row[net] == row)
        for (_, end), (start, _) in zip(spans, spans[1:]):
            if start - end < 0.3:
                raise RuntimeError(f"node bars of the {row} row are {start - end:.2f} um apart")

    # Run the phase rails and feed them from the drivers
    for net, x in gap_x.items():
        low, high = rail_y[net]
        track = ndrv.track_y[net]
        d.rect("met3", x - DROP_WIDTH / 2, min(track, low) - 0.3, x + DROP_WIDTH / 2, max(track, high) + 0.3)
        d.cuts("via2", x - DROP_WIDTH / 2, track - TRACK_WIDTH / 2, x + DROP_WIDTH / 2, track + TRACK_WIDTH / 2)
        d.cuts("via2", x - DROP_WIDTH / 2, low, x + DROP_WIDTH / 2, high)
        taps[net].append(x)
    for net, (low, high) in rail_y.items():
        d.rect("met2", min(taps[net]) - TAB / 2, low, max(taps[net]) + TAB / 2, high)

    # Bring VDD to the first stage and VOUT out below the last
    vdd_x = pdrv.box[0] - 1.0
    for block, x in ((s1, s1.low_x), (pdrv, vdd_x)):
        block.drop("VDD", x, vdd_bar[0])
        d.cuts("via2", x - DROP_WIDTH / 2, vdd_bar[0], x + DROP_WIDTH / 2, vdd_bar[1])
    d.rect("met2", s1.low_x - DROP_WIDTH / 2, vdd_bar[0], vdd_x + DROP_WIDTH / 2, vdd_bar[1])
    d.label("met2", "VDD", s1.low_x, (vdd_bar[0] + vdd_bar[1]) / 2)
    s6.drop("VOUT", s6.high_x, s6.box[1] - 0.5)
    d.label("met3", "VOUT", s6.high_x, s6.box[1] - 0.5)

    # Tie every guard ring to the VSS bar
    d.rect("met2", s1.box[0], vss_bar[0], s6.box[2], vss_bar[1])
    d.label("met2", "VSS", s1.box[0] + 1.0, (vss_bar[0] + vss_bar[1]) / 2)
    s1.tie(vss_bar)
    s2.tie(vss_bar)
    s3.tie(vss_bar)
    s4.tie(vss_bar)
    s5.tie(vss_bar)
    s6.tie(vss_bar)
    pdrv.tie(vss_bar)
    ndrv.tie(vss_bar)

    # Write the cell
    out.parent.mkdir(parents=True, exist_ok=True)
    (x0, y0), (x1, y1) = d.write(str(out), "neva_core")
    print(f"neva_core: {x1 - x0:.1f} x {y1 - y0:.1f} um ({(x1 - x0) * (y1 - y0):.0f} um2), "
          f"{len(d.shapes)} shapes, written to {out}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path("build/gds/neva_core.gds"))
    draw(parser.parse_args().out)
