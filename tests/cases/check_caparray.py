"""Small MIM capacitor arrays for the layout check tests, drawn like Magic's MIM unit."""

from dataclasses import dataclass, field

import klayout.db as db

import check_resarray
from hadtick.kit import sky130

# One letter per unit: its size and its (top, bottom) plate nets, or "." for an empty place.
# VSS reaches the tap ring and VN does not.
unit_size = (11.0, 11.0)
small_size = (10.0, 10.0)
letters = {
    "A": (unit_size, "CA", "VSS"),
    "a": (small_size, "CA", "VSS"),
    "B": (unit_size, "CB", "VSS"),
    "U": (unit_size, "VSS", "CA"),
    "D": (unit_size, "VSS", "VSS"),
    "d": (small_size, "VSS", "VSS"),
    "N": (unit_size, "VN", "VN"),
}
pins = ("CA", "CB", "VSS")
model = sky130.mim["device"]

# C_A and C_B interleaved point-symmetric, ringed by dummies
clean = ["DDDDDD", "DABBAD", "DBAABD", "DBAABD", "DABBAD", "DDDDDD"]
# Eight active units, as many as the resistor array's clean rows hold
small = ["DDDDDD", "DABBAD", "DABBAD", "DDDDDD"]

track_pitch = 0.6
track_width = 0.3


@dataclass
class Array:
    rows: list
    origin: tuple = (0.0, 0.0)
    offsets: dict = field(default_factory=dict)
    uncontacted: set = field(default_factory=set)
    labels: bool = True
    label_layer: str = "met3"
    strapped: bool = True

    @property
    def row_count(self):
        return len(self.rows)

    @property
    def gap(self):
        return 1.0 + 2 * self.row_count * track_pitch

    @property
    def column_pitch(self):
        return unit_size[0] + self.gap

    @property
    def row_pitch(self):
        return unit_size[1] + 1.0


def placed(rows):
    """(row, column, letter, top net, bottom net) for every unit."""
    found = []
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            if letter != ".":
                _, top_net, bottom_net = letters[letter]
                found.append((row, column, letter, top_net, bottom_net))
    return found


def box(cell, layer, left, bottom, right, top):
    cell.shapes(layer).insert(db.DBox(left, bottom, right, top))


def unit_cell(layout, size, contacted=True):
    width, length = size
    name = f"mim_{width:g}_{length:g}{'' if contacted else '_open'}".replace(".", "p")
    found = layout.cell(name)
    if found is not None:
        return found
    cell = layout.create_cell(name)
    layer = {key: layout.layer(*sky130.layers[key]) for key in sky130.layers}
    half_width, half_length = width / 2, length / 2

    box(cell, layer["met3"], -half_width - 0.2, -half_length - 0.2, half_width + 0.2, half_length + 0.2)
    box(cell, layer["capm"], -half_width, -half_length, half_width, half_length)
    box(cell, layer["met4"], -half_width + 0.2, -half_length + 0.2, half_width - 0.2, half_length - 0.2)
    if contacted:
        for x in (-half_width / 2, 0.0, half_width / 2):
            for y in (-half_length / 2, 0.0, half_length / 2):
                box(cell, layer["via3"], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    return cell


def draw(layout, cell, array):
    layer = {key: layout.layer(*sky130.layers[key]) for key in sky130.layers}
    units = placed(array.rows)
    columns = max((len(row) for row in array.rows), default=0)
    origin_x, origin_y = array.origin
    left = origin_x - unit_size[0] / 2 - 0.5
    right = origin_x + (columns - 1) * array.column_pitch + unit_size[0] / 2 + array.gap
    bottom = origin_y - array.row_pitch / 2
    top = origin_y + (array.row_count - 0.5) * array.row_pitch

    names = sorted({net for *_, top_net, bottom_net in units for net in (top_net, bottom_net)} | {"VSS"})
    bus_y = {net: top + 2.0 + index * 0.8 for index, net in enumerate(names)}
    bus_left, bus_right = left - 3.0, right + 1.0
    for net, y in bus_y.items():
        box(cell, layer["met3"], bus_left, y - 0.2, bus_right, y + 0.2)
        if net not in pins or not array.labels:
            continue
        where = db.DTrans(db.DVector(bus_left + 0.2, y))
        if array.label_layer == "met4":
            box(cell, layer["via3"], bus_left + 0.1, y - 0.1, bus_left + 0.3, y + 0.1)
            box(cell, layer["met4"], bus_left, y - 0.2, bus_left + 0.4, y + 0.2)
        cell.shapes(layer[f"{array.label_layer}.label"]).insert(db.DText(net, where))

    # Units, each plate carried on its own met4 track, in the gap right of its column, up to
    # the bus of its net. The top row takes the tracks nearest its column, so no plate's tab
    # crosses a track of the rows under it.
    for row, column, letter, top_net, bottom_net in units:
        size = letters[letter][0]
        dx, dy = array.offsets.get((row, column), (0.0, 0.0))
        x = origin_x + column * array.column_pitch + dx
        y = origin_y + (array.row_count - 1 - row) * array.row_pitch + dy
        unit = unit_cell(layout, size, (row, column) not in array.uncontacted)
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))
        column_edge = origin_x + column * array.column_pitch + unit_size[0] / 2 + 0.2
        for end, (net, tab_y) in enumerate(((top_net, y + 1.0), (bottom_net, y - 1.0))):
            track = column_edge + 0.3 + track_width / 2 + (2 * row + end) * track_pitch
            half = track_width / 2
            if end == 0:
                box(cell, layer["met4"], x + size[0] / 2 - 0.3, tab_y - half, track + half, tab_y + half)
            else:
                box(cell, layer["met3"], x + size[0] / 2, tab_y - half, track + half, tab_y + half)
                box(cell, layer["via3"], track - 0.1, tab_y - 0.1, track + 0.1, tab_y + 0.1)
            box(cell, layer["met4"], track - half, tab_y - half, track + half, bus_y[net] + half)
            box(cell, layer["via3"], track - 0.1, bus_y[net] - 0.1, track + 0.1, bus_y[net] + 0.1)

    # Tap ring, tied to the VSS bus unless the array is drawn unstrapped
    outer = db.DBox(left - 1.5, bottom - 1.0, right + 1.0, top + 1.0)
    ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(outer.enlarged(-0.3, -0.3).to_itype(layout.dbu))
    cell.shapes(layer["tap"]).insert(ring)
    cell.shapes(layer["li1"]).insert(ring)
    box(cell, layer["licon"], outer.left + 0.065, outer.bottom + 2.0, outer.left + 0.235, outer.bottom + 2.17)
    if array.strapped:
        strap = outer.left + 0.15
        vss = bus_y["VSS"]
        box(cell, layer["mcon"], strap - 0.085, outer.top - 0.235, strap + 0.085, outer.top - 0.065)
        box(cell, layer["met1"], strap - 0.1, outer.top - 0.3, strap + 0.1, vss + 0.1)
        box(cell, layer["via"], strap - 0.075, vss - 0.075, strap + 0.075, vss + 0.075)
        box(cell, layer["met2"], strap - 0.16, vss - 0.16, strap + 0.16, vss + 0.16)
        box(cell, layer["via2"], strap - 0.1, vss - 0.1, strap + 0.1, vss + 0.1)


def write_gds(path, arrays, cell="caparray_timing"):
    """One array drawn in the top cell, or several, each in its own cell placed in the top.
    A check_resarray.Array in the list is drawn as that module draws it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for index, array in enumerate(arrays):
        target = top
        if len(arrays) > 1:
            target = layout.create_cell(f"{cell}_{index}")
            top.insert(db.DCellInstArray(target.cell_index(), db.DTrans()))
        if isinstance(array, check_resarray.Array):
            check_resarray.draw(layout, target, array)
        else:
            draw(layout, target, array)
    layout.write(str(path))
    return path


def subckt_lines(name, rows):
    lines = [f".subckt {name} {' '.join(pins)}", f"*.PININFO {' '.join(pin + ':B' for pin in pins)}"]
    for index, (*_, letter, top_net, bottom_net) in enumerate(placed(rows), start=1):
        width, length = letters[letter][0]
        lines.append(f"XC{index} {top_net} {bottom_net} {model} W={width:g} L={length:g} MF=1 m=1")
    lines.append(".ends")
    return lines


def write_schematic(path, declared, cell="caparray_timing"):
    """A netlist as xschem writes it: the array subcircuits, and a top cell placing them.
    Each declared array is a list of capacitor rows, or a check_resarray.Array for a resistor array."""
    lines = [f"** sch_path: /hadtick/xschem/sky130/{cell}.sch"]

    def body(name, array):
        if isinstance(array, check_resarray.Array):
            return check_resarray.subckt_lines(name, array.rows, array.width, array.length)
        return subckt_lines(name, array)

    if len(declared) == 1:
        lines += body(cell, declared[0])
    else:
        lines += [f".subckt {cell} VSS", "*.iopin VSS"]
        for index, array in enumerate(declared):
            child_pins = check_resarray.pins if isinstance(array, check_resarray.Array) else pins
            nets = " ".join(f"a{index}_{pin}" if pin != "VSS" else "VSS" for pin in child_pins)
            lines.append(f"x{index + 1} {nets} {cell}_{index}")
        lines.append(".ends")
        for index, array in enumerate(declared):
            lines += ["", f"* expanding   symbol:  {cell}_{index}.sym"]
            lines += body(f"{cell}_{index}", array)
    lines += [".GLOBAL VSS", ".end", ""]
    path.write_text("\n".join(lines))
    return path


def write_extracted(path, rows, cell="caparray_timing", sizes=None):
    """The MIM lines of a netlist as Magic extracts the array, top plate first."""
    sizes = sizes or {}
    lines = [f"* {cell}, extracted by Magic", f".subckt {cell} {' '.join(pins)}"]
    for index, (row, column, letter, top_net, bottom_net) in enumerate(placed(rows)):
        width, length = sizes.get((row, column), letters[letter][0])
        lines.append(f"X{index} {top_net} {bottom_net} {model} l={length:g} w={width:g}")
    lines += ["Cw0 CA VSS 1.2e-15", f".ends {cell}", ""]
    path.write_text("\n".join(lines))
    return path
