"""Small resistor arrays for the layout check tests, drawn like Magic's poly resistor cells."""

from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from hadtick.kit import sky130

# One letter per unit: kind and string, or kind and the one bus a dummy's two ends go to,
# or "." for an empty place. VSS reaches the tap ring and RN does not.
letters = {
    "A": ("res_xhigh_po", "R"),
    "a": ("res_high_po", "R"),
    "B": ("res_xhigh_po", "T"),
    "b": ("res_high_po", "T"),
}
dummies = {
    "D": ("res_xhigh_po", "VSS"),
    "d": ("res_high_po", "VSS"),
    "N": ("res_xhigh_po", "RN"),
    "n": ("res_high_po", "RN"),
}
ports = {"R": ("RP", "RN"), "T": ("TP", "TN")}
pins = ("RP", "RN", "TP", "TN", "VSS")
implants = {"res_xhigh_po": "urpm", "res_high_po": "rpm"}

# Common-centroid rows, each the other reversed
clean = ["DAbBaD", "DaBbAD"]

head = 2.08
track_pitch = 0.15


@dataclass
class Array:
    rows: list
    origin: tuple = (0.0, 0.0)
    offsets: dict = field(default_factory=dict)
    untied: set = field(default_factory=set)
    width: float = 1.41
    length: float = 10.0
    labels: bool = True
    strapped: bool = True

    @property
    def column_pitch(self):
        return self.width + 0.6

    @property
    def row_pitch(self):
        return self.length + 2 * head + 0.6


def kind(letter):
    return (letters.get(letter) or dummies[letter])[0]


def nets(rows):
    """(row, column, letter, top net, bottom net) for every unit, strings in row order."""
    counts = Counter(letters[letter][1] for row in rows for letter in row if letter in letters)
    taken = {string: 0 for string in ports}
    placed = []
    for row_index, row in enumerate(rows):
        for column, letter in enumerate(row):
            if letter == ".":
                continue
            if letter in dummies:
                bus = dummies[letter][1]
                placed.append((row_index, column, letter, bus, bus))
                continue
            string = letters[letter][1]
            position = taken[string]
            taken[string] += 1
            first, last = ports[string]
            top = first if position == 0 else f"{string}{position}"
            bottom = last if position + 1 == counts[string] else f"{string}{position + 1}"
            placed.append((row_index, column, letter, top, bottom))
    return placed


def box(cell, layer, left, bottom, right, top):
    cell.shapes(layer).insert(db.DBox(left, bottom, right, top))


def unit_cell(layout, kind, width, length, contacted=True):
    name = f"{kind}_{width:.2f}_{length:g}{'' if contacted else '_open'}".replace(".", "p")
    found = layout.cell(name)
    if found is not None:
        return found
    cell = layout.create_cell(name)
    layer = {key: layout.layer(*sky130.layers[key]) for key in sky130.layers}
    half_width, half_length = width / 2, length / 2

    box(cell, layer["poly"], -half_width, -half_length - head, half_width, half_length + head)
    box(cell, layer["polyres"], -half_width, -half_length, half_width, half_length)
    box(cell, layer[implants[kind]], -half_width - 0.2, -half_length - head - 0.2,
        half_width + 0.2, half_length + head + 0.2)
    box(cell, layer["psdm"], -half_width - 0.11, -half_length - head - 0.11,
        half_width + 0.11, half_length + head + 0.11)
    for sign in (1, -1):
        near, far = sign * half_length, sign * (half_length + 2.0)
        low, high = min(near, far), max(near, far)
        if contacted or sign < 0:
            for x in (-half_width + 0.26, half_width - 0.45):
                box(cell, layer["licon"], x, low, x + 0.19, high)
        box(cell, layer["li1"], -half_width, low - 0.08 * (sign > 0), half_width, high + 0.08 * (sign < 0))
        for x in (-0.3, 0.13):
            middle = sign * (half_length + 1.0)
            box(cell, layer["mcon"], x, middle - 0.085, x + 0.17, middle + 0.085)
        box(cell, layer["met1"], -half_width + 0.05, low - 0.05, half_width - 0.05, high + 0.05)
    return cell


def draw(layout, cell, array):
    layer = {key: layout.layer(*sky130.layers[key]) for key in sky130.layers}
    placed = nets(array.rows)
    rows = len(array.rows)
    columns = max(len(row) for row in array.rows)
    origin_x, origin_y = array.origin
    left = origin_x - array.column_pitch / 2
    right = origin_x + (columns - 0.5) * array.column_pitch
    bottom = origin_y - array.row_pitch / 2
    top = origin_y + (rows - 0.5) * array.row_pitch

    names = sorted({net for *_, first, second in placed for net in (first, second)})
    bus_y = {net: top + 2.0 + index * 0.3 for index, net in enumerate(names)}
    bus_left, bus_right = left - 3.0, right + 1.0
    for net, y in bus_y.items():
        box(cell, layer["met2"], bus_left, y - 0.05, bus_right, y + 0.05)
        if net in pins and array.labels:
            cell.shapes(layer["met2.label"]).insert(db.DText(net, db.DTrans(db.DVector(bus_left + 0.2, y))))

    # Units, each head carried up on its own met3 track to the bus of its net
    for row, column, letter, top_net, bottom_net in placed:
        dx, dy = array.offsets.get((row, column), (0.0, 0.0))
        x = origin_x + column * array.column_pitch + dx
        y = origin_y + (rows - 1 - row) * array.row_pitch + dy
        unit = unit_cell(layout, kind(letter), array.width, array.length, (row, column) not in array.untied)
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))
        for end, (net, sign) in enumerate(((top_net, 1), (bottom_net, -1))):
            track = x - array.width / 2 + 0.1 + (2 * (rows - 1 - row) + end) * track_pitch
            head_y = y + sign * (array.length / 2 + 1.0)
            box(cell, layer["via"], track - 0.025, head_y - 0.025, track + 0.025, head_y + 0.025)
            box(cell, layer["met2"], track - 0.05, head_y - 0.05, track + 0.05, head_y + 0.05)
            box(cell, layer["via2"], track - 0.025, head_y - 0.025, track + 0.025, head_y + 0.025)
            box(cell, layer["met3"], track - 0.03, head_y - 0.05, track + 0.03, bus_y[net] + 0.05)
            box(cell, layer["via2"], track - 0.025, bus_y[net] - 0.025, track + 0.025, bus_y[net] + 0.025)

    # Tap ring, tied to the VSS bus on met1 unless the array is drawn unstrapped
    outer = db.DBox(left - 1.5, bottom - 1.0, right + 1.0, top + 1.0)
    ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(outer.enlarged(-0.3, -0.3).to_itype(layout.dbu))
    cell.shapes(layer["tap"]).insert(ring)
    cell.shapes(layer["li1"]).insert(ring)
    box(cell, layer["licon"], outer.left + 0.065, outer.bottom + 2.0, outer.left + 0.235, outer.bottom + 2.17)
    if "VSS" in bus_y and array.strapped:
        strap = outer.left + 0.15
        box(cell, layer["mcon"], strap - 0.085, outer.top - 0.235, strap + 0.085, outer.top - 0.065)
        box(cell, layer["met1"], strap - 0.1, outer.top - 0.3, strap + 0.1, bus_y["VSS"] + 0.1)
        box(cell, layer["via"], strap - 0.025, bus_y["VSS"] - 0.025, strap + 0.025, bus_y["VSS"] + 0.025)


def write_gds(path, arrays, cell="resarray_timing"):
    """One array drawn in the top cell, or several, each in its own cell placed in the top."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    if len(arrays) == 1:
        draw(layout, top, arrays[0])
    else:
        for index, array in enumerate(arrays):
            child = layout.create_cell(f"{cell}_{index}")
            draw(layout, child, array)
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


def subckt_lines(name, rows, width, length):
    lines = [f".subckt {name} {' '.join(pins)}"]
    lines += [f"*.iopin {pin}" for pin in pins]
    for index, (_, _, letter, top_net, bottom_net) in enumerate(nets(rows), start=1):
        model = sky130.resistor_device(kind(letter), width)
        lines.append(f"XR{index} {top_net} {bottom_net} VSS {model} L={length:g} mult=1 m=1")
    lines.append(".ends")
    return lines


def write_schematic(path, arrays, cell="resarray_timing", width=1.41, length=10.0):
    """A netlist as xschem writes it: the array subcircuits, and a top cell placing them."""
    lines = [f"** sch_path: /hadtick/xschem/sky130/{cell}.sch"]
    if len(arrays) == 1:
        lines += subckt_lines(cell, arrays[0], width, length)
    else:
        lines.append(f".subckt {cell} VSS")
        lines.append("*.iopin VSS")
        for index in range(len(arrays)):
            nets_here = " ".join(f"a{index}_{pin}" if pin != "VSS" else "VSS" for pin in pins)
            lines.append(f"x{index + 1} {nets_here} {cell}_{index}")
        lines.append(".ends")
        for index, rows in enumerate(arrays):
            lines.append("")
            lines.append(f"* expanding   symbol:  {cell}_{index}.sym # of pins={len(pins)}")
            lines += subckt_lines(f"{cell}_{index}", rows, width, length)
    lines += [".GLOBAL VSS", ".end", ""]
    path.write_text("\n".join(lines))
    return path
