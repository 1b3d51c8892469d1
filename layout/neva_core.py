# NEVA-BIAS pump core layout

import argparse
import math
from pathlib import Path

import gdstk

# Devices of the driver and ladder netlists
GATE_LENGTH = 0.5
DRIVER_PMOS = [  # (drain, gate, source, w)
    ("d1", "P1", "VDD", 1.0),  # rail gate, switches in under 1 ns
    ("PH1", "d1", "VDD", 6.0),  # rail edge of about 19 ns
    ("d2", "P2", "VDD", 1.0),
    ("PH2", "d2", "VDD", 6.0),
]
DRIVER_NMOS = [
    ("d1", "P1", "VSS", 0.42),  # rail gate, switches in under 1 ns
    ("PH1", "d1", "VSS", 10.0),  # strong pull-down of the rail
    ("d2", "P2", "VSS", 0.42),
    ("PH2", "d2", "VSS", 10.0),
]
DIODE_WIDTH = 4.0  # V_T near 1.05 V at ss
BULK_WIDTH = 8.0  # couples the well to both nodes in the dead zone
STAGES = 6

# Well bootstraps and midpoint balance devices, none in this ladder
# A bootstrap MIM from a well to PH1 would carry the stage voltage, and a balance pfet forward-biases in start-up.
BOOTSTRAP = 2.5
BOOTSTRAPS = []
BALANCE = []

# Flyers as parallel units of one size
# LVS compares MIM area after parallel merging, so a 37.2 um square flyer is drawn as two 26.3 um units.
UNIT = 26.3  # 1.4 pF, a single-flyer stage
FLYERS = [  # (name, top plate, bottom plate, units)
    ("C1", "n1", "PH1", 1),
    ("C2", "n2", "PH2", 1),
    ("C3T", "n3", "mid3", 2),
    ("C3B", "mid3", "PH1", 2),
    ("C4T", "n4", "mid4", 2),
    ("C4B", "mid4", "PH2", 2),
    ("C5T", "n5", "mid5", 2),
    ("C5B", "mid5", "PH1", 2),
]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "hvi": (75, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvntm": (125, 20),
}
LABEL_LAYERS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Cut size, spacing and metal enclosures
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.09),
    "via3": (0.20, 0.20, 0.09, 0.09),
}
STACK = ["met1", "met2", "met3", "met4"]
CUT_BETWEEN = {"met1": "via1", "met2": "via2", "met3": "via3"}

TRACK_WIDTH = 0.4
TRACK_PITCH = 0.75
VERTICAL_WIDTH = 0.6
CHAIN_GAP = 0.4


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

    def cuts(self, cut, x0, y0, x1, y1, pitch=None):
        """Fill a rectangle of overlap with cuts, keeping the outer enclosure of both metals."""
        size, space, lower, upper = CUTS[cut]
        margin = max(lower, upper)
        pitch = pitch or size + space
        for low, high, axis in ((x0, x1, "x"), (y0, y1, "y")):
            if high - low < size + 2 * margin - 1e-9:
                raise ValueError(f"{cut} does not fit in {axis} from {low} to {high}")
        columns = int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1
        rows = int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                self.rect(cut, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)

    def via(self, lower, upper, x0, y0, x1, y1):
        """Join two metals over a rectangle that both already cover."""
        levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
        for below, above in zip(levels, levels[1:]):
            self.rect(below, x0, y0, x1, y1)
            self.rect(above, x0, y0, x1, y1)
            self.cuts(CUT_BETWEEN[below], x0, y0, x1, y1)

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

    def __init__(self, drawing, kind, chains, nets, x0, y0, well=None, ring_nets=None):
        self.d = drawing
        self.kind = kind
        self.nets = nets
        self.strips = []  # (x, net, top)
        self.y0 = y0
        cursor = x0
        self.diffs = []
        for columns, gates, width, length in chains:
            cursor = self.chain(cursor, columns, gates, width, length) + CHAIN_GAP
        self.diff_x0 = x0
        self.diff_x1 = cursor - CHAIN_GAP
        self.diff_y1 = y0 + max(chain[2] for chain in chains)
        self.track_y = {net: y0 - 1.0 - index * TRACK_PITCH for index, net in enumerate(nets)}
        self.route()
        self.rings(well, ring_nets or {})

    def chain(self, x0, columns, gates, width, length):
        d, y0 = self.d, self.y0
        x1 = x0 + 0.29 * len(columns) + length * len(gates)
        d.rect("diff", x0, y0, x1, y0 + width)
        self.diffs.append((x0, y0, x1, y0 + width))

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
                self.gate(center + 0.145, gates[index], width, length)
        return x1

    def gate(self, left, net, width, length):
        d, y0 = self.d, self.y0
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
        for x, net, top in self.strips:
            y = self.track_y[net]
            d.rect("met1", x - 0.115, y - 0.16, x + 0.115, top)
            d.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            d.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

        # Bridge neighbours of one net
        for (x, net, _), (x_next, net_next, _) in zip(self.strips, self.strips[1:]):
            if net == net_next and x_next - x < 0.8:
                y = self.track_y[net]
                d.rect("met1", x, y - 0.16, x_next, y + 0.16)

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

    def rings(self, well, ring_nets):
        d = self.d
        low_track = min(self.track_y.values())
        inner = (self.diff_x0 - 0.38, low_track - 0.2 - 0.4, self.diff_x1 + 0.38, self.diff_y1 + 0.38)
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
        d.rect("hvi", self.box[0] - 0.3, self.box[1] - 0.3, self.box[2] + 0.3, self.box[3] + 0.3)

        # Run tracks out to the rings they tie to
        self.track_x = {}
        for net, y in self.track_y.items():
            ties = [tap_type for tap_type in self.ring_boxes if ring_nets.get(tap_type) == net]
            span = self.ring_boxes["p" if "p" in ties else "n"] if ties else inner
            if not ties:
                span = (inner[0] + 0.2, 0, inner[2] - 0.2, 0)
            self.track_x[net] = (span[0], span[2])
            d.rect("met2", span[0], y - TRACK_WIDTH / 2, span[2], y + TRACK_WIDTH / 2)
            for tap_type, box in self.ring_boxes.items():
                if tap_type in ties:
                    for x in (box[0] + 0.145, box[2] - 0.145):
                        d.rect("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
                        d.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def drop(self, net, x, y_end):
        """An m3 vertical from a track at x to y_end, with a via2 on the track."""
        y = self.track_y[net]
        low, high = self.track_x[net]
        self.d.rect("met2", min(x - 0.3, low), y - TRACK_WIDTH / 2, max(x + 0.3, high), y + TRACK_WIDTH / 2)
        self.d.rect("met3", x - VERTICAL_WIDTH / 2, min(y, y_end) - 0.3, x + VERTICAL_WIDTH / 2, max(y, y_end) + 0.3)
        self.d.cuts("via2", x - 0.3, y - 0.2, x + 0.3, y + 0.2)


def draw(out):
    d = Drawing()

    # Draw the drivers, nmos below pmos
    driver_nets_n = ["VSS", "d1", "P1", "PH1", "d2", "P2", "PH2"]
    driver_nets_p = ["VDD", "VSS", "d1", "P1", "PH1", "d2", "P2", "PH2"]
    nchains = [([drain, source], [gate], w, GATE_LENGTH) for drain, gate, source, w in DRIVER_NMOS]
    pchains = [([drain, source], [gate], w, GATE_LENGTH) for drain, gate, source, w in DRIVER_PMOS]
    nblock = Block(d, "n", nchains, driver_nets_n, 1.48, 14.5, ring_nets={"p": "VSS"})
    pblock = Block(d, "p", pchains, driver_nets_p, 0.0, nblock.box[3] + 9.5, ring_nets={"n": "VDD", "p": "VSS"})

    # Cover both driver blocks with one thick-oxide marker
    d.rect("hvi", min(nblock.box[0], pblock.box[0]) - 0.3, nblock.box[1] - 0.3,
           max(nblock.box[2], pblock.box[2]) + 0.3, pblock.box[3] + 0.3)

    # Lay the phase rails under the flyer row
    drop_x = {net: max(nblock.box[2], pblock.box[2]) + 1.5 + index * 1.2
              for index, net in enumerate(["VSS", "VDD", "d1", "P1", "PH1", "d2", "P2", "PH2"])}
    rail_y = {"PH2": (0.0, 3.0), "PH1": (4.0, 7.0)}
    row_x0 = drop_x["PH2"] + 4.0
    # A 3.2 um gap between units lets a midpoint riser pass 1.3 um clear of both bottom plates.
    gap = 3.2 if BALANCE else 1.6
    pitch = UNIT + 0.28 + gap
    units = [(name, top, bottom) for name, top, bottom, count in FLYERS for _ in range(count)]
    row_x1 = row_x0 + len(units) * pitch
    for net, (low, high) in rail_y.items():
        d.rect("met2", drop_x[net] - 0.3, low, row_x1, high)

    # Join the driver blocks and feed the rails
    for net in ["d1", "P1", "PH1", "d2", "P2", "PH2"]:
        top = pblock.track_y[net]
        bottom = nblock.track_y[net]
        if net in rail_y:
            low, high = rail_y[net]
            bottom = (low + high) / 2
            d.rect("met3", drop_x[net] - 0.3, low + 0.3, drop_x[net] + 0.3, high - 0.3)
            d.cuts("via2", drop_x[net] - 0.3, low + 0.3, drop_x[net] + 0.3, high - 0.3)
        for block in (nblock, pblock):
            block.drop(net, drop_x[net], bottom if block is nblock else top)
        d.rect("met3", drop_x[net] - 0.3, bottom - 0.3, drop_x[net] + 0.3, top + 0.3)
    for net in ("P1", "P2"):
        d.label("met3", net, drop_x[net], (nblock.track_y[net] + pblock.track_y[net]) / 2)

    # Place the flyer units in one row
    row_y0 = 13.0
    row_y1 = row_y0 + UNIT
    mid_y = (8.5, 10.5)
    tab = 3.0
    tops = {}
    mids = {}
    for index, (name, top, bottom) in enumerate(units):
        x = row_x0 + index * pitch + 0.14
        d.rect("capm", x, row_y0, x + UNIT, row_y1)
        d.rect("met3", x - 0.14, row_y0 - 0.14, x + UNIT + 0.14, row_y1 + 0.14)
        d.cuts("via3", x + 0.14, row_y0 + 0.14, x + UNIT - 0.14, row_y1 - 0.14, pitch=0.8)
        d.rect("met4", x + 0.1, row_y0 + 0.1, x + UNIT - 0.1, row_y1 - 0.1)

        # Strap the bottom plate to its rail or midpoint
        center = x + UNIT / 2
        if bottom in rail_y:
            low, high = rail_y[bottom]
            d.rect("met3", center - tab / 2, low + 0.3, center + tab / 2, row_y0)
            d.cuts("via2", center - tab / 2, low + 0.3, center + tab / 2, high - 0.3)
        else:
            d.rect("met3", x + 1.0, mid_y[0], x + 1.0 + tab, row_y0)
            d.cuts("via3", x + 1.0, mid_y[0], x + 1.0 + tab, mid_y[1])
            mids.setdefault(bottom, []).append((x + 1.0, x + 1.0 + tab))

        # Collect top plates of nodes and midpoints
        if top.startswith("mid"):
            d.rect("met4", x + UNIT - 1.0 - tab, mid_y[0], x + UNIT - 1.0, row_y0 + 0.1)
            mids.setdefault(top, []).append((x + UNIT - 1.0 - tab, x + UNIT - 1.0))
        else:
            tops.setdefault(top, []).append(x)
    for net, spans in mids.items():
        d.rect("met4", min(a for a, _ in spans), mid_y[0], max(b for _, b in spans), mid_y[1])

    # Place the stages in wells of their own, sharing outer rings
    mid_names = sorted({net for device in BALANCE for net in device[:2] if net.startswith("mid")})
    node_names = ["VSS", "VDD"] + [f"n{k}" for k in range(1, STAGES)] + mid_names
    node_y = {net: row_y1 + 4.0 + index * 1.5 for index, net in enumerate(node_names)}
    stage_y0 = node_y[node_names[-1]] + 6.0
    cursor = row_x0
    stages = []
    for k in range(1, STAGES + 1):
        low = "VDD" if k == 1 else f"n{k - 1}"
        high = "VOUT" if k == STAGES else f"n{k}"
        well = f"well{k}"
        chains = [([high, low], [high], DIODE_WIDTH, GATE_LENGTH), ([low, well, high], [high, low], BULK_WIDTH, GATE_LENGTH)]
        block = Block(d, "p", chains, [well, low, high], cursor + 2.15, stage_y0, ring_nets={"n": well})
        if abs(cursor - block.box[0]) > 1e-6:
            raise RuntimeError("stage cells must abut on their p-tap rings")
        stages.append((block, low, high))
        cursor = block.box[2] - 0.29

    # Place the balance pfets after the stages, each in a well of its own
    balances = []
    for drain, source, width, length in BALANCE:
        chains = [([drain, source], [source], width, length)]
        block = Block(d, "p", chains, [source, drain], cursor + 2.15, stage_y0, ring_nets={"n": source})
        balances.append((block, source, drain))
        cursor = block.box[2] - 0.29
    top = max(block.box[3] for block, _, _ in stages + balances)
    line_y = {"PH2": (top + 1.0, top + 2.0), "PH1": (top + 2.5, top + 3.5)}
    feeds = {net: [] for net in line_y}

    # Drop the stage nodes to their tracks
    reach = {net: [] for net in node_names}
    for block, low, high in stages:
        inner = block.ring_boxes["n"]
        block.drop(low, inner[0] + 0.8, node_y.get(low, block.track_y[low]))
        reach[low].append(inner[0] + 0.8)
        if high == "VOUT":
            block.drop(high, inner[2] - 0.8, block.box[1] - 1.0)
            d.label("met3", "VOUT", inner[2] - 0.8, block.box[1] - 1.0)
        else:
            block.drop(high, inner[2] - 0.8, node_y[high])
            reach[high].append(inner[2] - 0.8)

    # Drop the balance pfets to their tracks and lines
    for block, source, drain in balances:
        inner = block.ring_boxes["n"]
        for net, x in ((source, inner[0] + 0.8), (drain, inner[2] - 0.8)):
            if net in line_y:
                low, high = line_y[net]
                block.drop(net, x, high - 0.3)
                d.cuts("via2", x - 0.3, low, x + 0.3, high)
                feeds[net].append(x)
            else:
                block.drop(net, x, node_y[net])
                reach[net].append(x)

    # Raise each midpoint through the gap beside its pair
    for net in mid_names:
        last = max(index for index, unit in enumerate(units) if unit[2] == net)
        x = row_x0 + (last + 1) * pitch - gap / 2
        d.rect("met3", x - 0.3, mid_y[0], x + 0.3, node_y[net] + 0.3)
        d.cuts("via3", x - 0.3, mid_y[0], x + 0.3, mid_y[1])
        reach[net].append(x)

    # Couple each well to its rails, bootstraps above the stage row
    bar_y = top + 6.0
    plate_y = bar_y + 1.9
    for k, (block, low, high) in enumerate(stages, 1):
        inner = block.ring_boxes["n"]
        middle = (inner[0] + inner[2]) / 2
        own = {low: inner[0] + 0.8, high: inner[2] - 0.8}
        rails = [rail for stage, rail in BOOTSTRAPS if stage == k]
        if not rails:
            continue
        centers = [middle - 1.84, middle + 1.84][:len(rails)]
        for center, rail in zip(centers, rails):
            left = center - BOOTSTRAP / 2
            d.rect("capm", left, plate_y, left + BOOTSTRAP, plate_y + BOOTSTRAP)
            d.rect("met3", left - 0.14, plate_y - 0.14, left + BOOTSTRAP + 0.14, plate_y + BOOTSTRAP + 0.14)
            d.cuts("via3", left + 0.14, plate_y + 0.14, left + BOOTSTRAP - 0.14, plate_y + BOOTSTRAP - 0.14)
            d.rect("met4", left + 0.1, plate_y + 0.1, left + BOOTSTRAP - 0.1, plate_y + BOOTSTRAP - 0.1)
            d.rect("met4", center - 0.3, bar_y - 0.3, center + 0.3, plate_y + 0.5)
            if rail in own:
                x = own[rail]
                d.rect("met3", x - 0.3, block.track_y[rail] - 0.3, x + 0.3, plate_y)
            else:
                low_y, high_y = line_y[rail]
                d.rect("met3", center - 0.4, low_y, center + 0.4, plate_y)
                d.cuts("via2", center - 0.4, low_y, center + 0.4, high_y)
                feeds[rail].append(center)
        well = block.nets[0]
        d.rect("met4", min(centers + [middle]) - 0.3, bar_y - 0.3, max(centers + [middle]) + 0.3, bar_y + 0.3)
        block.drop(well, middle, bar_y)
        d.cuts("via3", middle - 0.3, bar_y - 0.3, middle + 0.3, bar_y + 0.3)

    # Run the phase lines over the cells from the driver verticals
    for net, (low, high) in line_y.items():
        if not feeds[net]:
            continue
        x = drop_x[net]
        d.rect("met3", x - 0.3, pblock.track_y[net], x + 0.3, high)
        d.cuts("via2", x - 0.3, low, x + 0.3, high)
        d.rect("met2", x - 0.3, low, max(feeds[net]) + 0.5, high)

    # Bring the supplies over from the drivers
    vss_x = stages[0][0].box[0] + 0.145
    d.via("met1", "met2", vss_x - 0.145, stage_y0 - 0.3, vss_x + 0.3, stage_y0 + 0.3)
    d.rect("met2", vss_x - 0.145, stage_y0 - 0.3, vss_x + 1.2, stage_y0 + 0.3)
    d.rect("met3", vss_x + 0.6 - 0.3, node_y["VSS"] - 0.3, vss_x + 0.6 + 0.3, stage_y0 + 0.3)
    d.cuts("via2", vss_x + 0.3, stage_y0 - 0.3, vss_x + 0.9, stage_y0 + 0.3)
    reach["VSS"].append(vss_x + 0.6)
    for net in ("VSS", "VDD"):
        x = drop_x[net]
        pblock.drop(net, x, node_y[net])
        if net == "VSS":
            nblock.drop(net, x, pblock.track_y[net])
        reach[net].append(x)
        d.label("met3", net, x, node_y[net] - 1.0)

    # Raise the top plates to their tracks, clear of the stage drops
    taken = [x for xs in reach.values() for x in xs]
    for net, lefts in tops.items():
        for left in lefts:
            x = left + 2.0
            while any(abs(x - other) < 1.5 for other in taken):
                x += 0.5
            d.rect("met4", x - 1.0, row_y1 - 0.1, x + 1.0, row_y1 + 2.5)
            d.cuts("via3", x - 1.0, row_y1 + 1.5, x + 1.0, row_y1 + 2.5)
            d.rect("met3", x - 1.0, row_y1 + 1.5, x + 1.0, row_y1 + 2.5)
            d.rect("met3", x - 0.3, row_y1 + 1.5, x + 0.3, node_y[net] + 0.3)
            reach[net].append(x)

    # Run the node tracks
    for net, xs in reach.items():
        y = node_y[net]
        d.rect("met4", min(xs) - 0.3, y - 0.5, max(xs) + 0.3, y + 0.5)
        for x in xs:
            d.cuts("via3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    # Write the cell
    out.parent.mkdir(parents=True, exist_ok=True)
    (x0, y0), (x1, y1) = d.write(str(out), "neva_core")
    print(f"neva_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(d.shapes)} shapes, written to {out}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path("build/gds/neva_core.gds"))
    draw(parser.parse_args().out)
