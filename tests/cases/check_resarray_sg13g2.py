"""Small SG13G2 resistor arrays for the layout check tests, drawn from the kit's layers as the
SG13_dev PCells draw rhigh and rppd."""

from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from hadtick.kit import sg13g2

# One letter per unit: kind and string, or kind and the one bus a dummy's two ends go to,
# or "." for an empty place. VSS reaches the tap ring and RN does not.
letters = {
    "A": ("rhigh", "R"),
    "a": ("rppd", "R"),
    "B": ("rhigh", "T"),
    "b": ("rppd", "T"),
}
dummies = {
    "D": ("rhigh", "VSS"),
    "d": ("rppd", "VSS"),
    "n": ("rppd", "RN"),
}
ports = {"R": ("RP", "RN"), "T": ("TP", "TN")}
pins = ("RP", "RN", "TP", "TN", "VSS")

# Unit sizes in um, and the implants over each kind as the PCells draw them
widths = {"rhigh": 1.0, "rppd": 2.0}
implants = {"rhigh": ("pSD", "nSD"), "rppd": ("pSD",), "rsil": ()}

# Common-centroid rows, each the other reversed, with rppd dummies at the row ends
clean = ["dAbBad", "daBbAd"]

head = 0.43
track_pitch = 0.2


@dataclass
class Array:
    rows: list
    origin: tuple = (0.0, 0.0)
    length: float = 10.0
    # Kinds drawn in place of the letters' own, by (row, column)
    drawn: dict = field(default_factory=dict)
    labels: bool = True
    strapped: bool = True

    @property
    def column_pitch(self):
        return max(widths.values()) + 0.8

    @property
    def row_pitch(self):
        return self.length + 2 * head + 1.0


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


def layers(layout):
    return {key: layout.layer(*sg13g2.layers[key]) for key in sg13g2.layers}


def box(cell, layer, left, bottom, right, top):
    cell.shapes(layer).insert(db.DBox(left, bottom, right, top))


def unit_cell(layout, kind, length):
    """A vertical unit: a PolyRes body, GatPoly heads with a contact bar and a Metal1 pad each,
    its implants and the salicide and extraction blocks around it."""
    width = widths.get(kind, 1.0)
    name = f"{kind}_{width:g}_{length:g}".replace(".", "p")
    found = layout.cell(name)
    if found is not None:
        return found
    cell = layout.create_cell(name)
    layer = layers(layout)
    half_width, half_length = width / 2, length / 2

    box(cell, layer["PolyRes"], -half_width, -half_length, half_width, half_length)
    outer = half_length + head
    for sign in (1, -1):
        low, high = sorted((sign * half_length, sign * outer))
        box(cell, layer["GatPoly"], -half_width, low, half_width, high)
        near, far = sorted((sign * (half_length + 0.07), sign * (half_length + 0.23)))
        box(cell, layer["Cont"], -half_width + 0.07, near, half_width - 0.07, far)
        near, far = sorted((sign * (half_length + 0.13), sign * outer))
        box(cell, layer["Metal1"], -half_width + 0.02, near, half_width - 0.02, far)
    for implant in implants[kind]:
        box(cell, layer[implant], -half_width - 0.18, -outer - 0.18, half_width + 0.18, outer + 0.18)
    if implants[kind]:
        box(cell, layer["SalBlock"], -half_width - 0.2, -half_length, half_width + 0.2, half_length)
    box(cell, layer["EXTBlock"], -half_width - 0.2, -outer - 0.18, half_width + 0.2, outer + 0.18)
    return cell


def draw(layout, cell, array):
    layer = layers(layout)
    placed = nets(array.rows)
    rows = len(array.rows)
    columns = max(len(row) for row in array.rows)
    origin_x, origin_y = array.origin
    left = origin_x - array.column_pitch / 2
    right = origin_x + (columns - 0.5) * array.column_pitch
    bottom = origin_y - array.row_pitch / 2
    top = origin_y + (rows - 0.5) * array.row_pitch

    names = sorted({net for *_, first, second in placed for net in (first, second)})
    bus_y = {net: top + 2.0 + index * 0.6 for index, net in enumerate(names)}
    bus_left, bus_right = left - 3.0, right + 1.0
    for net, y in bus_y.items():
        box(cell, layer["Metal2"], bus_left, y - 0.1, bus_right, y + 0.1)
        if net in pins and array.labels:
            box(cell, layer["Metal2.pin"], bus_left, y - 0.1, bus_left + 0.4, y + 0.1)
            cell.shapes(layer["Metal2.text"]).insert(db.DText(net, db.DTrans(db.DVector(bus_left + 0.2, y))))

    # Units, each head carried up on its own Metal3 track to the bus of its net
    for row, column, letter, top_net, bottom_net in placed:
        x = origin_x + column * array.column_pitch
        y = origin_y + (rows - 1 - row) * array.row_pitch
        drawn = array.drawn.get((row, column), kind(letter))
        unit = unit_cell(layout, drawn, array.length)
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))
        for end, (net, sign) in enumerate(((top_net, 1), (bottom_net, -1))):
            track = x - 0.35 + (2 * (rows - 1 - row) + end) * track_pitch
            head_y = y + sign * (array.length / 2 + 0.28)
            for cut in ("Via1", "Via2"):
                box(cell, layer[cut], track - 0.035, head_y - 0.035, track + 0.035, head_y + 0.035)
            box(cell, layer["Metal2"], track - 0.05, head_y - 0.05, track + 0.05, head_y + 0.05)
            box(cell, layer["Metal3"], track - 0.05, head_y - 0.05, track + 0.05, bus_y[net] + 0.05)
            box(cell, layer["Via2"], track - 0.035, bus_y[net] - 0.035, track + 0.035, bus_y[net] + 0.035)

    # ptap ring under a Metal1 ring, tied to the VSS bus unless the array is drawn unstrapped
    outer = db.DBox(left - 1.5, bottom - 1.0, right + 1.0, top + 1.0)
    ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(outer.enlarged(-0.4, -0.4).to_itype(layout.dbu))
    cell.shapes(layer["Activ"]).insert(ring)
    cell.shapes(layer["Metal1"]).insert(ring)
    wide = db.Region(outer.enlarged(0.1, 0.1).to_itype(layout.dbu))
    cell.shapes(layer["pSD"]).insert(wide - db.Region(outer.enlarged(-0.5, -0.5).to_itype(layout.dbu)))
    box(cell, layer["Cont"], outer.left + 0.12, outer.bottom + 2.0, outer.left + 0.28, outer.bottom + 2.16)
    if "VSS" in bus_y and array.strapped:
        strap = outer.left + 0.2
        box(cell, layer["Metal1"], strap - 0.1, outer.top - 0.3, strap + 0.1, bus_y["VSS"] + 0.1)
        box(cell, layer["Via1"], strap - 0.035, bus_y["VSS"] - 0.035, strap + 0.035, bus_y["VSS"] + 0.035)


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


def subckt_lines(name, rows, length):
    """Device lines as the kit's xschem symbols write them, w and l in metres and the body third."""
    lines = [f".subckt {name} {' '.join(pins)}", f"*.PININFO {' '.join(f'{pin}:B' for pin in pins)}"]
    for index, (_, _, letter, top_net, bottom_net) in enumerate(nets(rows), start=1):
        unit = kind(letter)
        lines.append(f"XR{index} {top_net} {bottom_net} VSS {unit} w={widths[unit]:g}e-6 l={length:g}e-6 m=1 b=0")
    lines.append(".ends")
    return lines


def write_schematic(path, arrays, cell="resarray_timing", length=10.0):
    """A netlist as xschem writes it: the array subcircuits, and a top cell placing them."""
    lines = [f"** sch_path: /hadtick/xschem/sg13g2/{cell}.sch"]
    if len(arrays) == 1:
        lines += subckt_lines(cell, arrays[0], length)
    else:
        lines.append(f".subckt {cell} VSS")
        lines.append("*.PININFO VSS:B")
        for index in range(len(arrays)):
            nets_here = " ".join(f"a{index}_{pin}" if pin != "VSS" else "VSS" for pin in pins)
            lines.append(f"x{index + 1} {nets_here} {cell}_{index}")
        lines.append(".ends")
        for index, rows in enumerate(arrays):
            lines.append("")
            lines.append(f"* expanding   symbol:  {cell}_{index}.sym # of pins={len(pins)}")
            lines += subckt_lines(f"{cell}_{index}", rows, length)
    lines += [".GLOBAL VSS", ".end", ""]
    path.write_text("\n".join(lines))
    return path


def write_extracted(path, rows, length=10.0, cell="resarray_timing"):
    """The array as Magic extracts it on SG13G2: flat, sizes in um with a u suffix."""
    lines = ["* NGSPICE file created from resarray_timing.ext - technology: ihp-sg13g2", "",
             f".subckt {cell} {' '.join(pins)}"]
    for index, (*_, letter, top_net, bottom_net) in enumerate(nets(rows)):
        unit = kind(letter)
        lines.append(f"X{index} {top_net} {bottom_net} VSS {unit} l={length:g}u w={widths[unit]:g}u b=0 postsim=1")
    path.write_text("\n".join(lines + [".ends", ""]))
    return path
