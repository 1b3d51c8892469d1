"""Flat device list of a SPICE netlist"""

import re

from measure.waveform import MeasureError

MOS = re.compile(r"sky130_fd_pr__([np])fet_g5v0d10v5$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")


def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw.strip(), maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing before it: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_fields(line):
    """Nodes and model of an X line, its parameters left out."""
    fields = [field for field in line.split() if "=" not in field]
    if len(fields) < 3:
        raise MeasureError(f"unparsed instance: {line}")
    return fields[0], fields[1:-1], fields[-1]


def read_subcircuits(text):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = {"ports": ports, "instances": []}
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            subcircuits[current]["instances"].append(instance_fields(line))
    return subcircuits


def flatten(text, top_instance):
    """MOS and MIM devices below one top-level X line, with ngspice's hierarchical node names.

    Returns a list of (path, kind, nodes): kind "nmos" or "pmos" with nodes (d, g, s, b), kind "mim" with
    (c0, c1), the top plate first.
    """
    subcircuits = read_subcircuits(text)
    tops = [fields for fields in (instance_fields(line) for line in logical_lines(text)
                                  if line.split()[0] == top_instance.lower())]
    if len(tops) != 1:
        raise MeasureError(f"{len(tops)} instances named {top_instance}")
    devices = []

    def walk(path, model, nets):
        if model not in subcircuits:
            raise MeasureError(f"{path}: no subcircuit {model}")
        cell = subcircuits[model]
        if len(nets) != len(cell["ports"]):
            raise MeasureError(f"{path}: {len(nets)} nodes for the {len(cell['ports'])} ports of {model}")
        mapping = dict(zip(cell["ports"], nets))

        def net(name):
            return "0" if name in ("0", "gnd") else mapping.get(name, f"{path}.{name}")

        for name, nodes, child in cell["instances"]:
            local = [net(node) for node in nodes]
            where = f"{path}.{name}"
            mos = MOS.match(child)
            if mos:
                devices.append((where, f"{mos.group(1)}mos", tuple(local[:4])))
            elif MIM.match(child):
                devices.append((where, "mim", tuple(local[:2])))
            elif child.startswith("sky130_fd_pr__"):
                continue
            else:
                walk(where, child, local)

    name, nodes, model = tops[0]
    walk(name, model, nodes)
    if not devices:
        raise MeasureError(f"no devices below {top_instance}")
    return devices


def stress_pairs(devices):
    """Node pairs whose voltage each device must withstand."""
    pairs = []
    for path, kind, nodes in devices:
        if kind != "mim":
            drain, gate, source, bulk = nodes
            pairs += [(f"{path}:gs", gate, source), (f"{path}:gd", gate, drain), (f"{path}:gb", gate, bulk)]
        else:
            pairs.append((f"{path}:c", nodes[0], nodes[1]))
    return pairs


def well_junctions(devices):
    """p+ terminals of each pfet with the well they sit in, as (name, p+ node, well).

    A terminal tied to its own well is left out.
    """
    junctions = []
    for path, kind, nodes in devices:
        if kind != "pmos":
            continue
        drain, _, source, well = nodes
        for label, node in (("d", drain), ("s", source)):
            if node != well:
                junctions.append((f"{path}:{label}", node, well))
    return junctions


def series_midpoints(devices):
    """Nets joined only to bottom plates of upper MIMs and top plates of lower MIMs, mapped to (top, bottom):
    the far plates of the upper and the lower MIM.

    A drawn flyer may be several parallel units, so each side may hold more than one MIM, as long as all of that
    side's far plates are one net.
    """
    tops, bottoms, others = {}, {}, set()
    for path, kind, nodes in devices:
        if kind == "mim":
            top, bottom = nodes
            bottoms.setdefault(bottom, []).append(top)
            tops.setdefault(top, []).append(bottom)
        else:
            others.update(nodes)
    midpoints = {}
    for node, uppers in bottoms.items():
        lowers = tops.get(node, [])
        if len(set(uppers)) == 1 and len(set(lowers)) == 1 and uppers[0] != lowers[0] and node not in others:
            midpoints[node] = (uppers[0], lowers[0])
    return midpoints
