#!/usr/bin/env python3
#------------------------------------------------------------------------------
# guard_ring.py: closed tap rings around devices and wells
#------------------------------------------------------------------------------

import argparse
import os
import re
import sys
import xml.etree.ElementTree as tree

import klayout.db as db

PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Cont up to TopMetal2, each conductor followed by the cut above it
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
         "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2",
         "TopMetal2"]
METALS = [name for name in STACK if "Metal" in name]

# Gaps up to twice this width in um are located.  A wider opening still
# fails as an open ring.
CLOSING = 1.0


class Refusal(Exception):
    pass


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Refusal("PDK_ROOT is not set")
    path = os.path.join(root, PROPERTIES)
    if not os.path.isfile(path):
        raise Refusal(f"no layer properties at {path}")
    sources = {}
    for entry in tree.parse(path).iter("properties"):
        name = entry.findtext("name")
        match = re.match(r"^(\d+)/(\d+)", entry.findtext("source") or "")
        if name and match:
            sources[name] = (int(match.group(1)), int(match.group(2)))

    wanted = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
              "GatPoly.drawing"]
    wanted += [f"{name}.drawing" for name in STACK]
    wanted += [f"{name}.text" for name in METALS]
    missing = [name for name in wanted if name not in sources]
    if missing:
        raise Refusal(f"{path} lacks {', '.join(missing)}")
    return {name: sources[name] for name in wanted}


# The record chain is walked before KLayout reads the file, so that a cut
# or garbled stream is named with the byte where it breaks.
def check_stream(path):
    with open(path, "rb") as handle:
        data = handle.read()
    if len(data) < 4 or data[2] != 0x00:
        raise Refusal(f"{path} is not a GDS file (no HEADER record)")
    position = 0
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        kind = data[position + 2]
        if length < 4 or length % 2 or position + length > len(data):
            raise Refusal(f"{path} is garbled at byte {position} (record length {length})")
        if kind == 0x04:
            return
        position += length
    raise Refusal(f"{path} is truncated (ends at byte {len(data)} before ENDLIB)")


def read_cell(path, name):
    if not os.path.exists(path):
        raise Refusal(f"{path} does not exist")
    if not os.path.isfile(path):
        raise Refusal(f"{path} is not a file")
    check_stream(path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Refusal(f"cannot read {path}: {error}")
    if not layout.has_cell(name):
        cells = sorted(cell.name for cell in layout.each_cell())
        raise Refusal(f"no cell {name} in {path} (cells: {', '.join(cells) or 'none'})")
    cell = layout.cell(name)

    # Only the cell's own labels name its nets.  A placed cell's port
    # label names that cell's port, which the wiring may join to another.
    for index_of_child in cell.called_cells():
        child = layout.cell(index_of_child)
        for index in layout.layer_indexes():
            texts = [shape for shape in child.shapes(index).each() if shape.is_text()]
            for shape in texts:
                child.shapes(index).erase(shape)
    cell.flatten(True)
    return layout, cell


#------------------------------------------------------------------------------
# Geometry helpers
#------------------------------------------------------------------------------

def um(value, dbu):
    return f"{value * dbu:.3f}"


def point(x, y, dbu):
    return f"({um(x, dbu)}, {um(y, dbu)})"


def where(box, dbu):
    return f"{point(box.left, box.bottom, dbu)} to {point(box.right, box.top, dbu)} um"


def pieces(region):
    result = []
    for polygon in region.each_merged():
        piece = db.Region(polygon)
        piece.min_coherence = True
        result.append(piece)
    return result


# Tap sides that meet only at a corner point stay apart, because the
# diffusion between them is open there.
def touching(region):
    result = region.merged(True, 0)
    result.min_coherence = True
    return result


def centre(region):
    box = region.bbox()
    return box.center()


#------------------------------------------------------------------------------
# Extraction
#------------------------------------------------------------------------------

class Drawing:
    def __init__(self, layout, cell, layers):
        self.dbu = layout.dbu
        self.name = cell.name

        def shapes(name):
            layer, datatype = layers[name]
            return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype)))

        def texts(name):
            layer, datatype = layers[name]
            return db.Texts(cell.begin_shapes_rec(layout.layer(layer, datatype)))

        activ = shapes("Activ.drawing")
        poly = shapes("GatPoly.drawing")
        psd = shapes("pSD.drawing")
        self.nwell = shapes("NWell.drawing").merged()

        # taps and gates as in the kit LVS
        pactiv = activ & psd
        nactiv = activ - psd - shapes("nSD.block")
        self.ptap = touching((pactiv - self.nwell) - poly)
        self.ntap = touching((nactiv & self.nwell) - poly)
        gate = (poly & activ).merged()
        diffusion = (activ - self.ptap - self.ntap).merged()

        # a device is a gate with the diffusion it sits in
        self.devices = []
        for piece in pieces(gate):
            kind = "PMOS" if not (piece & pactiv).is_empty() else "NMOS"
            body = (piece + diffusion.interacting(piece)).merged()
            self.devices.append({"kind": kind, "gate": piece, "body": body})

        self.netlist = db.LayoutToNetlist(cell.name, layout.dbu)
        conductors = {name: shapes(f"{name}.drawing") for name in STACK}
        self.conductors = conductors
        self.labels = {name: texts(f"{name}.text") for name in METALS}
        self.netlist.register(self.ptap, "ptap")
        self.netlist.register(self.ntap, "ntap")
        for name, region in conductors.items():
            self.netlist.register(region, name)
        for region in [self.ptap, self.ntap, *conductors.values()]:
            self.netlist.connect(region)
        self.netlist.connect(self.ptap, conductors["Cont"])
        self.netlist.connect(self.ntap, conductors["Cont"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.netlist.connect(conductors[lower], conductors[upper])
        self.netlist.extract_netlist()
        self.circuit = self.netlist.netlist().circuit_by_name(cell.name)
        self.texts = {}

    def net_texts(self, net):
        key = net.cluster_id
        if key not in self.texts:
            names = set()
            for metal in METALS:
                metal_shapes = self.netlist.shapes_of_net(net, self.conductors[metal], True)
                if not metal_shapes.is_empty():
                    for text in self.labels[metal].interacting(metal_shapes).each():
                        names.add(text.string)
            self.texts[key] = names
        return self.texts[key]

    def net_labels(self, tap, ring):
        names = set()
        if self.circuit is None:
            return names
        for net in self.circuit.each_net():
            if not self.netlist.shapes_of_net(net, tap, True).interacting(ring).is_empty():
                names |= self.net_texts(net)
        return names

    def rings(self, tap, kind):
        result = []
        for piece in pieces(tap):
            holes = piece.holes()
            result.append({"kind": kind, "shape": piece, "holes": holes,
                           "closed": not holes.is_empty(),
                           "labels": self.net_labels(tap, piece)})
        return result


#------------------------------------------------------------------------------
# Findings
#------------------------------------------------------------------------------

def encloses(ring, device):
    return device["body"].inside(ring["holes"]).count() == device["body"].count()


# Openings of a tap that is not closed: points where its outline touches
# itself, else the pieces that a closing by CLOSING um fills.
def openings(ring, dbu):
    spots = []
    for polygon in ring["shape"].each():
        seen = set()
        for corner in polygon.each_point_hull():
            key = (corner.x, corner.y)
            if key in seen:
                spots.append(corner)
            seen.add(key)
    if spots:
        return spots
    distance = int(round(CLOSING / dbu))
    closed = ring["shape"].sized(distance).sized(-distance)
    if closed.holes().is_empty():
        return []
    return [centre(part) for part in pieces(closed - ring["shape"])]


def ring_name(ring, dbu):
    return f"{ring['kind']} tap ring {where(ring['shape'].bbox(), dbu)}"


def on_net(ring, net):
    return {label.upper() for label in ring["labels"]} == {net.upper()}


def net_problem(ring, net, dbu):
    labels = sorted(ring["labels"])
    if on_net(ring, net):
        return None
    if not labels:
        return f"{ring_name(ring, dbu)} carries no label, not {net}"
    if len(labels) == 1:
        return f"{ring_name(ring, dbu)} is on {labels[0]}, not {net}"
    return f"{ring_name(ring, dbu)} carries {' and '.join(labels)}, not {net} alone"


# Every closed ring must be on the net, and so must every labelled tap,
# because another label there is tied to the substrate or the well.
def label_problems(rings, net, dbu):
    problems = []
    for ring in rings:
        if ring["closed"] or ring["labels"]:
            problem = net_problem(ring, net, dbu)
            if problem:
                problems.append(problem)
    return problems


def open_problems(rings, devices, dbu):
    problems = []
    for ring in rings:
        if ring["closed"]:
            continue
        spots = openings(ring, dbu)
        if spots:
            listed = ", ".join(point(spot.x, spot.y, dbu) for spot in spots)
            problems.append(f"{ring_name(ring, dbu)} is open at {listed} um")
            continue
        box = ring["shape"].bbox()
        inside = [d for d in devices if box.contains(centre(d["gate"]))]
        if inside:
            problems.append(f"{ring_name(ring, dbu)} does not close around "
                            f"{len(inside)} gate(s) within it")
    return problems


def device_name(device, dbu):
    spot = centre(device["gate"])
    return f"{device['kind']} gate at {point(spot.x, spot.y, dbu)} um"


# The ring on the net that holds the most devices is the guard ring, and
# every device outside it is a finding.
def guard_problems(rings, devices, net, kind, dbu, scope=""):
    problems = []
    good = [ring for ring in rings if ring["closed"] and on_net(ring, net)]
    if not good:
        for device in devices:
            problems.append(f"{device_name(device, dbu)}{scope} has no closed {kind} "
                            f"tap ring on {net} around it")
        return problems, None
    best = max(good, key=lambda ring: sum(encloses(ring, d) for d in devices))
    for device in devices:
        if not encloses(best, device):
            problems.append(f"{device_name(device, dbu)}{scope} lies outside the "
                            f"{ring_name(best, dbu)} on {net}")
    return problems, best


# Open and mislabelled rings of one tap kind.  With no device to guard,
# one closed ring on the net is all that is asked.
def ring_problems(cell, tap, kind, devices, net):
    rings = cell.rings(tap, kind)
    problems = open_problems(rings, devices, cell.dbu)
    problems += label_problems(rings, net, cell.dbu)
    if not devices and not any(r["closed"] and on_net(r, net) for r in rings):
        problems.append(f"no closed {kind} tap ring on {net}")
    return rings, problems


def ground_findings(cell, net):
    dbu = cell.dbu
    rings, problems = ring_problems(cell, cell.ptap, "p+", cell.devices, net)
    notes = []
    if not cell.devices:
        return problems, notes
    found, best = guard_problems(rings, cell.devices, net, "p+", dbu)
    problems += found
    if best is not None:
        held = sum(encloses(best, d) for d in cell.devices)
        notes.append(f"{ring_name(best, dbu)} on {net} holds {held} of "
                     f"{len(cell.devices)} gates")
    return problems, notes


def supply_findings(cell, net):
    dbu = cell.dbu
    pmos = [d for d in cell.devices if d["kind"] == "PMOS"]
    rings, problems = ring_problems(cell, cell.ntap, "n+", pmos, net)
    notes = []
    if not pmos:
        return problems, notes

    for device in pmos:
        if device["gate"].inside(cell.nwell).is_empty():
            problems.append(f"{device_name(device, dbu)} is not inside NWell")
    for well in pieces(cell.nwell):
        held = [d for d in pmos if not d["gate"].inside(well).is_empty()]
        if not held:
            continue
        inner = [r for r in rings if not r["shape"].inside(well).is_empty()]
        scope = f" in NWell {where(well.bbox(), dbu)}"
        found, best = guard_problems(inner, held, net, "n+", dbu, scope)
        problems += found
        if best is not None:
            count = sum(encloses(best, d) for d in held)
            notes.append(f"{ring_name(best, dbu)} on {net} holds {count} of "
                         f"{len(held)} PMOS gates of its NWell")
    return problems, notes


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

# Help and usage errors must not end with status 0 or 1.
class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Refusal(f"{message}\n{self.format_usage().strip()}")


def main(arguments):
    parser = Parser(prog="guard_ring", allow_abbrev=False, add_help=False)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--ground", metavar="NET")
    parser.add_argument("--supply", metavar="NET")
    options = parser.parse_args(arguments)
    if options.ground is None and options.supply is None:
        raise Refusal("give --ground NET, --supply NET or both")
    for net in (options.ground, options.supply):
        if net is not None and not net.strip():
            raise Refusal("a net name is empty")

    layers = kit_layers()
    layout, top = read_cell(options.gds, options.cell)
    cell = Drawing(layout, top, layers)

    problems = []
    notes = []
    if options.ground is not None:
        found, seen = ground_findings(cell, options.ground)
        problems += found
        notes += seen
    if options.supply is not None:
        found, seen = supply_findings(cell, options.supply)
        problems += found
        notes += seen

    prefix = f"guard_ring: {options.cell}:"
    for note in notes:
        print(f"{prefix} {note}")
    for problem in problems:
        print(f"{prefix} problem: {problem}")
    if problems:
        print(f"{prefix} fail ({len(problems)} problems)")
        return 1
    print(f"{prefix} pass")
    return 0


if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except Refusal as refusal:
        print(f"guard_ring: error: {refusal}", file=sys.stderr)
        status = 2
    except Exception as error:
        print(f"guard_ring: error: {type(error).__name__}: {error}", file=sys.stderr)
        status = 2
    sys.exit(status)
