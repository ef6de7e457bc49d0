"""Rows of small nMOS switches for the switch row check tests, each device in its own ptap ring
with neighbouring rings sharing a side, as the switch cells are drawn."""

from dataclasses import dataclass, field

import klayout.db as db

from hadtick.kit import sky130

model = "sky130_fd_pr__nfet_01v8"

# One letter per device: (gate, left diffusion, right diffusion) nets, width of a finger, length
# and fingers. VSS is the body, which the rings tie to the substrate, and X is not.
letters = {
    "D": (("VSS", "VSS", "VSS"), 0.84, 0.15, 1),
    "d": (("VSS", "VSS", "VSS"), 0.42, 0.15, 1),
    "X": (("X", "X", "X"), 0.84, 0.15, 1),
    "S": (("G", "VSS", "D"), 0.84, 0.15, 1),
    "T": (("VDD", "VSS", "DT"), 0.84, 0.15, 1),
    "L": (("VDD", "VSS", "DT"), 0.84, 0.18, 1),
    "W": (("VDD", "VSS", "DT"), 1.0, 0.15, 1),
    "F": (("G", "VSS", "D"), 0.42, 0.15, 2),
    "t": (("VDD", "VSS", "DT"), 0.42, 0.15, 2),
    "1": (("S", "A", "P"), 0.84, 0.15, 1),
    "2": (("SB", "A", "N"), 0.84, 0.15, 1),
    "3": (("SB", "B", "P"), 0.84, 0.15, 1),
    "4": (("S", "B", "N"), 0.84, 0.15, 1),
    "f": (("S", "A", "P"), 0.42, 0.15, 2),
    "g": (("S", "B", "N"), 0.42, 0.15, 2),
}

twin = "DSTD"
swap = "D1234D"

pitch = 3.0
ring_width = 0.3
# Source and drain length beside each gate
extension = 0.5
wire = 0.14
bus_pitch = 0.5


@dataclass
class Ring:
    """The ring around one device: ptap or ntap, with a gap of this length in the middle of
    its outer side, or none at all."""

    kind: str = "ptap"
    gap: float = 0.0
    drawn: bool = True


@dataclass
class Row:
    """Up to two rows of devices, the first with its wires going up and the second, drawn below
    it, with its wires going down. rings holds the rings that differ from ring, by (row, column)."""

    rows: list
    rings: dict = field(default_factory=dict)
    ring: Ring = field(default_factory=Ring)
    labels: bool = True


def box(cell, layer, left, bottom, right, top):
    cell.shapes(layer).insert(db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))


def cut(cell, layers, x, y, bus=None):
    """A contact from li1 to met1, and a met1 wire from it to a met2 bus at height bus."""
    box(cell, layers["licon"], x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, layers["li1"], x - 0.12, y - 0.12, x + 0.12, y + 0.12)
    box(cell, layers["mcon"], x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, layers["met1"], x - 0.12, y - 0.12, x + 0.12, y + 0.12)
    if bus is not None:
        box(cell, layers["met1"], x - wire / 2, y, x + wire / 2, bus)
        box(cell, layers["via"], x - 0.06, bus - 0.06, x + 0.06, bus + 0.06)


def ring_boxes(left, bottom, right, top, outer, gap):
    """The four sides of a ring, the side at height outer split by a gap."""
    half = ring_width / 2
    boxes = [(left - half, bottom - half, left + half, top + half), (right - half, bottom - half, right + half, top + half)]
    for y in (bottom, top):
        if y == outer and gap > 0:
            middle = (left + right) / 2
            boxes += [(left, y - half, middle - gap / 2, y + half), (middle + gap / 2, y - half, right, y + half)]
        else:
            boxes.append((left, y - half, right, y + half))
    return boxes


def draw(layout, cell, drawing):
    layers = {key: layout.layer(*sky130.layers[key]) for key in sky130.layers}
    if len(drawing.rows) > 2:
        raise ValueError("at most two rows")
    nets = sorted({net for text in drawing.rows for letter in text for net in letters[letter][0]} | {"VSS"})
    columns = max((len(text) for text in drawing.rows), default=1)
    span = (-pitch, columns * pitch + 20.0)
    buses = {}
    for number in range(len(drawing.rows)):
        direction = 1 if number == 0 else -1
        base = direction * (pitch / 2 + 1.0) - number * pitch
        buses[number] = {net: base + direction * index * bus_pitch for index, net in enumerate(nets)}
        for net, y in buses[number].items():
            box(cell, layers["met2"], span[0], y - 0.1, span[1], y + 0.1)
            if drawing.labels:
                where = db.DTrans(db.DVector(span[0] + 0.2, y))
                cell.shapes(layers["met2.label"]).insert(db.DText(net, where))

    for number, text in enumerate(drawing.rows):
        direction = 1 if number == 0 else -1
        middle_y = -number * pitch
        bus = buses[number]
        for column, letter in enumerate(text):
            (gate, left, right), width, length, fingers = letters[letter]
            x = column * pitch
            size = fingers * length + (fingers + 1) * extension
            start = x - size / 2
            bottom, top = middle_y - width / 2, middle_y + width / 2

            # Diffusion and gates
            box(cell, layers["diff"], start, bottom, start + size, top)
            box(cell, layers["nsdm"], start - 0.125, bottom - 0.125, start + size + 0.125, top + 0.125)
            contact_y = middle_y + direction * (width / 2 + 0.4)
            for finger in range(fingers):
                centre = start + extension + length / 2 + finger * (length + extension)
                box(cell, layers["poly"], centre - length / 2, middle_y - direction * (width / 2 + 0.13),
                    centre + length / 2, contact_y + direction * 0.15)
                box(cell, layers["poly"], centre - 0.15, contact_y - 0.15, centre + 0.15, contact_y + 0.15)
                cut(cell, layers, centre, contact_y, bus[gate])
            for place in range(fingers + 1):
                centre = start + extension / 2 + place * (length + extension)
                cut(cell, layers, centre, middle_y, bus[left if place % 2 == 0 else right])

            # Ring, strapped to VSS on its left side
            ring = drawing.rings.get((number, column), drawing.ring)
            if not ring.drawn:
                continue
            outer = middle_y + direction * pitch / 2
            implant = "psdm" if ring.kind == "ptap" else "nsdm"
            for piece in ring_boxes(x - pitch / 2, middle_y - pitch / 2, x + pitch / 2, middle_y + pitch / 2,
                                    outer, ring.gap):
                box(cell, layers["tap"], *piece)
                box(cell, layers["li1"], *piece)
                box(cell, layers[implant], piece[0] - 0.125, piece[1] - 0.125, piece[2] + 0.125, piece[3] + 0.125)
            cut(cell, layers, x - pitch / 2, outer - direction * 0.5, bus["VSS"])

    # A body tap well away from the rows, so that the substrate stays on VSS without the rings
    corner = columns * pitch + 15.0
    tap_y = buses[0]["VSS"] - 1.0
    box(cell, layers["tap"], corner - 0.25, tap_y - 0.25, corner + 0.25, tap_y + 0.25)
    box(cell, layers["psdm"], corner - 0.375, tap_y - 0.375, corner + 0.375, tap_y + 0.375)
    cut(cell, layers, corner, tap_y, buses[0]["VSS"])


def write_gds(path, drawing, cell="switch_twin"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    draw(layout, top, drawing)
    layout.write(str(path))
    return path


def write_schematic(path, text, cell="switch_twin"):
    """A netlist as xschem writes the cell, one device line for each letter."""
    nets = sorted({net for letter in text for net in letters[letter][0]} | {"VSS"})
    lines = [f"** sch_path: /hadtick/xschem/sky130/{cell}.sch", f".subckt {cell} {' '.join(nets)}",
             f"*.PININFO {' '.join(net + ':B' for net in nets)}"]
    for index, letter in enumerate(text, start=1):
        (gate, source, drain), width, length, fingers = letters[letter]
        name = f"XMdummy{index}" if gate == source == drain else f"XM{index}"
        lines += [
            f"{name} {drain} {gate} {source} VSS {model} L={length:g} W={width * fingers:g} nf={fingers} "
            "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'",
            "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' "
            "nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1",
        ]
    lines += [".ends", ".end", ""]
    path.write_text("\n".join(lines))
    return path
