"""Small pMOS pairs in n-well tap rings for the layout check tests, drawn like Magic's pfet."""

from dataclasses import dataclass, field

import klayout.db as db

from hadtick.kit import sky130

# One letter per unit: (gate, source, drain) nets, width, length and the markers over the gate,
# or "." for an empty place. B is the body, which the taps tie to the n-well, and VN is not.
lvt = ("lvtn",)
letters = {
    "A": (("INP", "S", "DP"), 8.0, 5.0, lvt),
    "B": (("INN", "S", "DN"), 8.0, 5.0, lvt),
    "a": (("INP", "S", "DP"), 6.0, 5.0, lvt),
    "s": (("INP", "S", "DP"), 8.0, 5.0, ()),
    "t": (("INN", "S", "DN"), 8.0, 5.0, ()),
    "h": (("INP", "S", "DP"), 8.0, 5.0, ("hvtp",)),
    "x": (("INP", "S", "DP"), 8.0, 5.0, ("lvtn", "hvtp")),
    "D": (("B", "B", "B"), 8.0, 5.0, lvt),
    "d": (("B", "B", "B"), 6.0, 5.0, lvt),
    "N": (("VN", "VN", "VN"), 8.0, 5.0, lvt),
}
models = {lvt: "sky130_fd_pr__pfet_01v8_lvt", (): "sky130_fd_pr__pfet_01v8", ("hvtp",): "sky130_fd_pr__pfet_01v8_hvt"}
pins = ("INP", "INN", "DP", "DN", "S", "B")

# A B B A A B B A between two dummies, as the comparator's pair is drawn
clean = ["DABBAABBAD"]
# Two rows, each the other reversed
square = ["DABABD", "DBABAD"]

extension = 0.6
column_pitch = 8.0
row_pitch = 12.0
track_pitch = 0.25
ring_width = 0.3


@dataclass
class Ring:
    """A tap ring whose inner edge lies margin um outside the units' diffusion, with some sides
    left out and gaps of the given length in the middle of others, strapped to net."""

    margin: float = 2.0
    missing: tuple = ()
    gaps: dict = field(default_factory=dict)
    kind: str = "ntap"
    net: str = "B"


@dataclass
class Pair:
    rows: list
    origin: tuple = (0.0, 0.0)
    offsets: dict = field(default_factory=dict)
    rings: list = field(default_factory=lambda: [Ring()])
    prefix: str = ""
    labels: bool = True
    well: bool = True
    # An n-well this far around the units alone, with the body tap inside it, in place of one
    # over the rings
    well_margin: float = None


def placed(rows):
    """(row, column, letter) for every unit."""
    return [(row, column, letter) for row, text in enumerate(rows)
            for column, letter in enumerate(text) if letter != "."]


def box(cell, layer, left, bottom, right, top):
    cell.shapes(layer).insert(db.DBox(left, bottom, right, top))


def contact(cell, layer, x, y, track, bus):
    """li1 pad to met2, a met2 stub over to the track, and the track on met3 up to its bus."""
    box(cell, layer["mcon"], x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, layer["met1"], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, layer["via"], x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, layer["met2"], min(x, track) - 0.15, y - 0.15, max(x, track) + 0.15, y + 0.15)
    box(cell, layer["via2"], track - 0.05, y - 0.05, track + 0.05, y + 0.05)
    box(cell, layer["met3"], track - 0.05, y - 0.05, track + 0.05, bus + 0.05)
    box(cell, layer["via2"], track - 0.05, bus - 0.05, track + 0.05, bus + 0.05)


def ring_boxes(outer, ring):
    """The tap boxes of one ring of width ring_width with its outer edge on outer."""
    left, bottom, right, top = outer
    width = ring_width
    sides = {
        "left": ((left, bottom, left + width, top), 1),
        "right": ((right - width, bottom, right, top), 1),
        "bottom": ((left + width, bottom, right - width, bottom + width), 0),
        "top": ((left + width, top - width, right - width, top), 0),
    }
    boxes = []
    for side, (bar, axis) in sides.items():
        if side in ring.missing:
            continue
        if side not in ring.gaps:
            boxes.append(bar)
            continue
        gap = ring.gaps[side]
        middle = (bar[axis] + bar[axis + 2]) / 2
        first, second = list(bar), list(bar)
        first[axis + 2] = middle - gap / 2
        second[axis] = middle + gap / 2
        boxes += [tuple(first), tuple(second)]
    return boxes


def draw(layout, cell, pair):
    layer = {key: layout.layer(*sky130.layers[key]) for key in sky130.layers}
    units = placed(pair.rows)
    rows = len(pair.rows)
    origin_x, origin_y = pair.origin

    def centre(row, column):
        dx, dy = pair.offsets.get((row, column), (0.0, 0.0))
        return origin_x + column * column_pitch + dx, origin_y + (rows - 1 - row) * row_pitch + dy

    # The rings and the well go around the units' diffusion
    edges = [(origin_x - 3.1, origin_y - 4.0, origin_x + 3.1, origin_y + 4.0)]
    if units:
        edges = []
        for row, column, letter in units:
            x, y = centre(row, column)
            _, width, length, _ = letters[letter]
            edges.append((x - length / 2 - extension, y - width / 2, x + length / 2 + extension, y + width / 2))
    left, bottom = min(edge[0] for edge in edges), min(edge[1] for edge in edges)
    right, top = max(edge[2] for edge in edges), max(edge[3] for edge in edges)
    widest = max((ring.margin for ring in pair.rings), default=0.0) + ring_width

    nets = sorted({net for *_, letter in units for net in letters[letter][0]} | {"B"}
                  | {ring.net for ring in pair.rings})
    bus_base = top + widest + 2.0
    bus_y = {net: bus_base + index * 0.5 for index, net in enumerate(nets)}
    bus_left, bus_right = left - widest - 3.0, right + widest + 3.0
    for net, y in bus_y.items():
        box(cell, layer["met2"], bus_left, y - 0.1, bus_right, y + 0.1)
        if net in pins and pair.labels:
            where = db.DTrans(db.DVector(bus_left + 0.2, y))
            cell.shapes(layer["met2.label"]).insert(db.DText(f"{pair.prefix}{net}", where))

    # Units, each terminal carried up on its own met3 track. A lower row's tracks sit further
    # right, so no track lands on a stub of the rows above it.
    for row, column, letter in units:
        (gate_net, source_net, drain_net), width, length, markers = letters[letter]
        x, y = centre(row, column)
        half_width, half_length = width / 2, length / 2
        box(cell, layer["diff"], x - half_length - extension, y - half_width, x + half_length + extension, y + half_width)
        box(cell, layer["psdm"], x - half_length - extension - 0.125, y - half_width - 0.125,
            x + half_length + extension + 0.125, y + half_width + 0.125)
        for marker in markers:
            box(cell, layer[marker], x - half_length - 0.2, y - half_width - 0.2, x + half_length + 0.2, y + half_width + 0.2)
        box(cell, layer["poly"], x - half_length, y - half_width - 0.13, x + half_length, y + half_width + 0.8)

        offset = (rows - 1 - row) * track_pitch
        gate_y = y + half_width + 0.5
        box(cell, layer["licon"], x - 0.085, gate_y - 0.085, x + 0.085, gate_y + 0.085)
        box(cell, layer["li1"], x - 0.2, gate_y - 0.2, x + 0.2, gate_y + 0.2)
        contact(cell, layer, x, gate_y, x + 0.4 + offset, bus_y[gate_net])
        for net, side in ((source_net, -1), (drain_net, 1)):
            middle = x + side * (half_length + extension / 2)
            box(cell, layer["licon"], middle - 0.085, y - 0.085, middle + 0.085, y + 0.085)
            box(cell, layer["li1"], middle - 0.2, y - 0.3, middle + 0.2, y + 0.3)
            contact(cell, layer, middle, y, middle + 0.4 + offset, bus_y[net])

    # Rings, then a small body tap off the top right corner, each strapped to its bus on met1
    straps = []
    for ring in pair.rings:
        outer = (left - ring.margin - ring_width, bottom - ring.margin - ring_width,
                 right + ring.margin + ring_width, top + ring.margin + ring_width)
        implant = "nsdm" if ring.kind == "ntap" else "psdm"
        for tap in ring_boxes(outer, ring):
            box(cell, layer["tap"], *tap)
            box(cell, layer["li1"], *tap)
            box(cell, layer[implant], tap[0] - 0.125, tap[1] - 0.125, tap[2] + 0.125, tap[3] + 0.125)
        if "right" not in ring.missing and "right" not in ring.gaps:
            straps.append((outer[2] - ring_width / 2, outer[3] - ring_width, ring.net))
    corner = (right + widest + 1.0, top + widest + 0.5)
    if pair.well_margin is not None:
        corner = (right + pair.well_margin / 2, top + pair.well_margin / 2)
    box(cell, layer["tap"], corner[0] - 0.25, corner[1] - 0.25, corner[0] + 0.25, corner[1] + 0.25)
    box(cell, layer["li1"], corner[0] - 0.25, corner[1] - 0.25, corner[0] + 0.25, corner[1] + 0.25)
    box(cell, layer["nsdm"], corner[0] - 0.375, corner[1] - 0.375, corner[0] + 0.375, corner[1] + 0.375)
    straps.append((*corner, "B"))
    for x, y, net in straps:
        box(cell, layer["licon"], x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box(cell, layer["mcon"], x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box(cell, layer["met1"], x - 0.1, y - 0.1, x + 0.1, bus_y[net] + 0.1)
        box(cell, layer["via"], x - 0.075, bus_y[net] - 0.075, x + 0.075, bus_y[net] + 0.075)
    if pair.well_margin is not None:
        margin = pair.well_margin
        box(cell, layer["nwell"], left - margin, bottom - margin, right + margin, top + margin)
    elif pair.well:
        box(cell, layer["nwell"], left - widest - 2.0, bottom - widest - 2.0, right + widest + 2.0, top + widest + 2.0)


def write_gds(path, pairs, cell="diffpair_cmp"):
    """One pair drawn in the top cell, or several, each in its own cell placed in the top."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for index, pair in enumerate(pairs):
        target = top
        if len(pairs) > 1:
            target = layout.create_cell(f"{cell}_{index}")
            top.insert(db.DCellInstArray(target.cell_index(), db.DTrans()))
        draw(layout, target, pair)
    layout.write(str(path))
    return path


def device_line(name, nets, width, length, model):
    drain, gate, source, body = nets
    return [
        f"{name} {drain} {gate} {source} {body} {model} L={length:g} W={width:g} nf=1 "
        "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'",
        "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' "
        "nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1",
    ]


def subckt_lines(name, rows):
    lines = [f".subckt {name} {' '.join(pins)}", f"*.PININFO {' '.join(pin + ':B' for pin in pins)}"]
    for index, (*_, letter) in enumerate(placed(rows), start=1):
        (gate, source, drain), width, length, markers = letters[letter]
        body = "B"
        lines += device_line(f"XM{index}", (drain, gate, source, body), width, length, models[markers])
    lines.append(".ends")
    return lines


def write_schematic(path, declared, cell="diffpair_cmp", prefixes=None):
    """A netlist as xschem writes it: one pair as the cell, or several pair subcircuits that a
    top cell places on nets named with each pair's prefix."""
    lines = [f"** sch_path: /hadtick/xschem/sky130/{cell}.sch"]
    if len(declared) == 1:
        lines += subckt_lines(cell, declared[0])
    else:
        prefixes = prefixes or [f"p{index}_" for index in range(len(declared))]
        outer = sorted({f"{prefix}{pin}" for prefix in prefixes for pin in pins})
        lines += [f".subckt {cell} {' '.join(outer)}"]
        for index, prefix in enumerate(prefixes):
            lines.append(f"x{index + 1} {' '.join(prefix + pin for pin in pins)} {cell}_{index}")
        lines.append(".ends")
        for index, rows in enumerate(declared):
            lines += ["", f"* expanding   symbol:  {cell}_{index}.sym"]
            lines += subckt_lines(f"{cell}_{index}", rows)
    lines += [".end", ""]
    path.write_text("\n".join(lines))
    return path


def write_extracted(path, rows, cell="diffpair_cmp"):
    """The transistor lines of a netlist as Magic extracts the pair."""
    lines = [f"* {cell}, extracted by Magic", f".subckt {cell} {' '.join(pins)}"]
    for index, (*_, letter) in enumerate(placed(rows)):
        (gate, source, drain), width, length, markers = letters[letter]
        lines.append(f"X{index} {drain} {gate} {source} B {models[markers]} ad=0.58 pd=2.58 as=0.58 "
                     f"ps=2.58 w={width:g} l={length:g}")
    lines += ["Cw0 DP DN 1.2e-15", f".ends {cell}", ""]
    path.write_text("\n".join(lines))
    return path
