"""Small ratioed mirrors of series stacks for the layout check tests, drawn like Magic's devices."""

from dataclasses import dataclass, field

import klayout.db as db

from check_pair import box, contact, ring_boxes
from hadtick.kit import sky130

# One letter per unit: (gate, output, gates in series, width, length), "body" as the output for a
# dummy tied to the body, or "." for an empty place. Every unit runs from the supply, which is
# the body (VDD over an n-well, VSS on the substrate), down to its output.
letters = {
    "P": ("G", "P", 4, 4.0, 1.0),
    "A": ("G", "A", 4, 4.0, 1.0),
    "B": ("G", "B", 4, 4.0, 1.0),
    "T": ("G", "T", 4, 4.0, 1.0),
    "C": ("G", "C", 4, 4.0, 1.0),
    "a": ("G", "A", 3, 4.0, 1.0),
    "w": ("G", "A", 4, 3.0, 1.0),
    "X": ("H", "X", 4, 4.0, 1.0),
    "Y": ("H", "Y", 4, 4.0, 1.0),
    "U": ("H", "U", 4, 3.0, 1.0),
    "V": ("H", "V", 4, 3.0, 1.0),
    "D": ("body", "body", 4, 4.0, 1.0),
    "d": ("body", "body", 4, 3.0, 1.0),
    "N": ("VN", "VN", 4, 4.0, 1.0),
}
models = {"p": "sky130_fd_pr__pfet_01v8_lvt", "n": "sky130_fd_pr__nfet_01v8"}
bodies = {"p": "VDD", "n": "VSS"}
guards = {"p": "ntap", "n": "ptap"}
implants = {"ntap": "nsdm", "ptap": "psdm"}

# C A B T P C C P T B A C between two dummies, as the mirror tree is drawn
clean = ["DCABTPCCPTBACD"]

pitch = 8.0
row_pitch = 14.0
band = 0.8
track_step = 0.25
ring_width = 0.3


@dataclass
class Ring:
    """A tap ring whose inner edge lies margin um outside the units' diffusion, with some sides
    left out and gaps of the given length in the middle of others. Its kind defaults to the tap
    that guards the body and its net to the body."""

    margin: float = 2.0
    missing: tuple = ()
    gaps: dict = field(default_factory=dict)
    kind: str = None
    net: str = None


@dataclass
class Mirror:
    rows: list
    polarity: str = "p"
    origin: tuple = (0.0, 0.0)
    offsets: dict = field(default_factory=dict)
    rings: list = field(default_factory=lambda: [Ring()])
    # Tap strips between neighbouring units, joined to the first ring, as the mirror tree has
    strips: bool = False
    labels: bool = True
    # An n-well this far around the units alone, in place of one over the rings
    well_margin: float = None

    @property
    def body(self):
        return bodies[self.polarity]


def placed(rows):
    """(row, column, letter) for every unit."""
    return [(row, column, letter) for row, text in enumerate(rows)
            for column, letter in enumerate(text) if letter != "."]


def net_of(name, mirror):
    return mirror.body if name == "body" else name


def height(gates, length):
    return (gates + 1) * band + gates * length


def draw(layout, cell, mirror):
    layer = {key: layout.layer(*sky130.layers[key]) for key in sky130.layers}
    units = placed(mirror.rows)
    rows = len(mirror.rows)
    origin_x, origin_y = mirror.origin
    body = mirror.body

    def centre(row, column):
        dx, dy = mirror.offsets.get((row, column), (0.0, 0.0))
        return origin_x + column * pitch + dx, origin_y + (rows - 1 - row) * row_pitch + dy

    edges = []
    for row, column, letter in units:
        x, y = centre(row, column)
        _, _, gates, width, length = letters[letter]
        half = height(gates, length) / 2
        edges.append((x - width / 2, y - half, x + width / 2, y + half))
    left, bottom = min(edge[0] for edge in edges), min(edge[1] for edge in edges)
    right, top = max(edge[2] for edge in edges), max(edge[3] for edge in edges)
    widest = max((ring.margin for ring in mirror.rings), default=0.0) + ring_width

    nets = {body, "VN"} | {net_of(ring.net or "body", mirror) for ring in mirror.rings}
    for *_, letter in units:
        gate, output = letters[letter][:2]
        nets |= {net_of(gate, mirror), net_of(output, mirror)}
    bus_base = top + widest + 3.0
    bus_y = {net: bus_base + index * 0.5 for index, net in enumerate(sorted(nets))}
    bus_left, bus_right = left - widest - 3.0, right + widest + 3.0
    for net, y in bus_y.items():
        box(cell, layer["met2"], bus_left, y - 0.1, bus_right, y + 0.1)
        if mirror.labels:
            cell.shapes(layer["met2.label"]).insert(db.DText(net, db.DTrans(db.DVector(bus_left + 0.2, y))))

    implant = "psdm" if mirror.polarity == "p" else "nsdm"
    for row, column, letter in units:
        gate_name, output_name, gates, width, length = letters[letter]
        gate_net, output = net_of(gate_name, mirror), net_of(output_name, mirror)
        x, y = centre(row, column)
        bottom_edge = y - height(gates, length) / 2
        top_edge = bottom_edge + height(gates, length)
        spine = x - width / 2 - 1.0
        pad = top_edge + 0.6
        offset = (rows - 1 - row) * track_step

        box(cell, layer["diff"], x - width / 2, bottom_edge, x + width / 2, top_edge)
        box(cell, layer[implant], x - width / 2 - 0.125, bottom_edge - 0.125, x + width / 2 + 0.125, top_edge + 0.125)
        if mirror.polarity == "p":
            box(cell, layer["lvtn"], x - width / 2 - 0.2, bottom_edge - 0.2, x + width / 2 + 0.2, top_edge + 0.2)

        # Gates on a poly comb whose spine is contacted above the unit
        for index in range(gates):
            start = bottom_edge + (index + 1) * band + index * length
            box(cell, layer["poly"], spine - 0.2, start, x + width / 2 + 0.13, start + length)
        box(cell, layer["poly"], spine - 0.2, bottom_edge + band, spine + 0.2, pad + 0.25)
        box(cell, layer["licon"], spine - 0.085, pad - 0.085, spine + 0.085, pad + 0.085)
        box(cell, layer["li1"], spine - 0.2, pad - 0.2, spine + 0.2, pad + 0.2)

        # A contact on every diffusion, the inner ones left alone as Magic leaves them
        middles = [bottom_edge + index * (band + length) + band / 2 for index in range(gates + 1)]
        for middle in middles:
            box(cell, layer["licon"], x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
            box(cell, layer["li1"], x - 0.3, middle - 0.2, x + 0.3, middle + 0.2)

        if gate_net == output:
            # A dummy: every diffusion and the gates on one li1 strap
            box(cell, layer["li1"], spine - 0.2, middles[0] - 0.2, spine + 0.2, pad + 0.2)
            for middle in middles:
                box(cell, layer["li1"], spine - 0.2, middle - 0.2, x + 0.3, middle + 0.2)
            contact(cell, layer, spine, pad, x - 1.4 + offset, bus_y[gate_net])
            continue
        contact(cell, layer, spine, pad, x - 1.4 + offset, bus_y[gate_net])
        contact(cell, layer, x, middles[-1], x + 0.6 + offset, bus_y[body])
        contact(cell, layer, x, middles[0], x + 1.2 + offset, bus_y[output])

    # Rings, strips between the units, then a small body tap in the well's corner, each strapped
    # to its bus on met1
    straps = []
    for number, ring in enumerate(mirror.rings):
        kind = ring.kind or guards[mirror.polarity]
        outer = (left - ring.margin - ring_width, bottom - ring.margin - ring_width,
                 right + ring.margin + ring_width, top + ring.margin + ring_width)
        taps = ring_boxes(outer, ring)
        if number == 0 and mirror.strips:
            columns = max(len(text) for text in mirror.rows)
            for column in range(columns - 1):
                middle = origin_x + (column + 0.5) * pitch
                taps.append((middle - ring_width / 2, outer[1], middle + ring_width / 2, outer[3]))
        for tap in taps:
            box(cell, layer["tap"], *tap)
            box(cell, layer[implants[kind]], tap[0] - 0.125, tap[1] - 0.125, tap[2] + 0.125, tap[3] + 0.125)
        for tap in ring_boxes(outer, ring):
            box(cell, layer["li1"], *tap)
        if "right" not in ring.missing and "right" not in ring.gaps:
            straps.append((outer[2] - ring_width / 2, outer[3] - ring_width, net_of(ring.net or "body", mirror)))
    corner = (right + widest + 1.0, top + widest + 0.5)
    if mirror.well_margin is not None:
        corner = (right + mirror.well_margin / 2, top + mirror.well_margin / 2)
    body_tap = implants[guards[mirror.polarity]]
    box(cell, layer["tap"], corner[0] - 0.25, corner[1] - 0.25, corner[0] + 0.25, corner[1] + 0.25)
    box(cell, layer["li1"], corner[0] - 0.25, corner[1] - 0.25, corner[0] + 0.25, corner[1] + 0.25)
    box(cell, layer[body_tap], corner[0] - 0.375, corner[1] - 0.375, corner[0] + 0.375, corner[1] + 0.375)
    straps.append((*corner, body))
    for x, y, net in straps:
        box(cell, layer["licon"], x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box(cell, layer["mcon"], x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box(cell, layer["met1"], x - 0.1, y - 0.1, x + 0.1, bus_y[net] + 0.1)
        box(cell, layer["via"], x - 0.075, bus_y[net] - 0.075, x + 0.075, bus_y[net] + 0.075)
    if mirror.polarity == "p":
        margin = mirror.well_margin if mirror.well_margin is not None else widest + 2.0
        box(cell, layer["nwell"], left - margin, bottom - margin, right + margin, top + margin)


def write_gds(path, mirrors, cell="mirror_tree"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for mirror in mirrors:
        draw(layout, top, mirror)
    layout.write(str(path))
    return path


def unit_lines(mirror, number, letter):
    """The transistors of one unit as xschem writes them, from the supply down to the output."""
    gate_name, output_name, gates, width, length = letters[letter]
    gate, output = net_of(gate_name, mirror), net_of(output_name, mirror)
    body = mirror.body
    model = models[mirror.polarity]
    lines = []
    for index in range(gates):
        if gate == output:
            source = drain = gate
        else:
            source = body if index == 0 else f"u{number}_{index}"
            drain = output if index == gates - 1 else f"u{number}_{index + 1}"
        lines += [
            f"XM{number}_{index + 1} {drain} {gate} {source} {body} {model} L={length:g} W={width:g} nf=1 "
            "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'",
            "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' "
            "nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1",
        ]
    return lines


def ports(mirrors):
    found = set()
    for mirror in mirrors:
        found.add(mirror.body)
        for *_, letter in placed(mirror.rows):
            found |= {net_of(name, mirror) for name in letters[letter][:2]}
    return sorted(found)


def subckt_lines(name, mirrors):
    pins = ports(mirrors)
    lines = [f".subckt {name} {' '.join(pins)}", f"*.PININFO {' '.join(pin + ':B' for pin in pins)}"]
    number = 0
    for mirror in mirrors:
        for *_, letter in placed(mirror.rows):
            number += 1
            lines += unit_lines(mirror, number, letter)
    return lines + [".ends"]


def write_schematic(path, mirrors, cell="mirror_tree"):
    """A netlist as xschem writes it, every mirror in the one cell."""
    lines = [f"** sch_path: /hadtick/xschem/sky130/{cell}.sch", *subckt_lines(cell, mirrors), ".end", ""]
    path.write_text("\n".join(lines))
    return path


def write_extracted(path, mirrors, cell="mirror_tree"):
    """The transistor lines of a netlist as Magic extracts the mirror."""
    lines = [f"* {cell}, extracted by Magic", f".subckt {cell} {' '.join(ports(mirrors))}"]
    count = 0
    for mirror in mirrors:
        for *_, letter in placed(mirror.rows):
            _, _, gates, width, length = letters[letter]
            for _ in range(gates):
                lines.append(f"X{count} D G S {mirror.body} {models[mirror.polarity]} ad=1.16 pd=8.58 as=1.16 "
                             f"ps=8.58 w={width:g} l={length:g}")
                count += 1
    lines += [f".ends {cell}", ""]
    path.write_text("\n".join(lines))
    return path
