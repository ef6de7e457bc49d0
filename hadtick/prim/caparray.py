"""Timing capacitor array: the MIM units of C_A and C_B in a pinwheel order inside tied dummies.

A quarter turn about the array's centre maps every unit, wire and via of C_A onto C_B and back,
so the two top plates see the same parasitics. Each capacitor's units are point-symmetric about
that centre. The bottom plates sit on one sheet of metal 3 (VSS), which reaches the tap ring
through via stacks, and every dummy's top plate is tied to its own bottom-plate contact.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hadtick.device.magic import Device, generate
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.layout.patterns import pinwheel, turn

ports = {"A": "CA", "B": "CB"}
angles = {"right": 0, "top": 90, "left": 180, "bottom": 270}

wire_width = 0.5
stub_width = 1.0
contact_cuts = 3
# Clearance from anything to a top plate, which is wide metal (m4.5ab)
wide_space = 0.4
# Via 4 pads sit this far from the wire they hop over, centre to centre
hop = 1.4


@dataclass
class Params:
    w: float
    l: float
    units: int
    rings: int

    def check(self, kit):
        low, high = kit.mim["wmin"], kit.mim["wmax"]
        for name, value in (("w", self.w), ("l", self.l)):
            if not low <= value <= high:
                raise ValueError(f"unit {name} = {value:g} um is outside the generator's {low:g} to {high:g} um")
            if abs(value * 100 - round(value * 100)) > 1e-6:
                raise ValueError(f"unit {name} = {value} um is not on the 0.01 um grid")
        if self.w != self.l:
            # A square unit keeps w and l when it is turned
            raise ValueError(f"units are placed in four orientations, so w and l must be equal, not {self.w:g} and {self.l:g}")
        if self.units < 2 or self.units % 2:
            raise ValueError(f"each capacitor needs an even number of units, at least 2, not {self.units}")
        if self.rings < 1:
            raise ValueError(f"the array needs at least one ring of dummies, not {self.rings}")

    @property
    def side(self):
        """Core places per side: the wiring needs a multiple of 4."""
        side = 4
        while side * side < 2 * self.units:
            side += 4
        return side

    @property
    def places(self):
        return self.side + 2 * self.rings

    @property
    def dummies(self):
        return self.places ** 2 - 2 * self.units


def read_params(path, kit_name=None):
    try:
        table = tomllib.loads(Path(path).read_text())
        values = (table["unit"]["w"], table["unit"]["l"], table["array"]["units"], table["array"]["dummy_rings"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"can't read the array's parameters from {path}: {error}") from error
    w, l, units, rings = values
    for name, value in (("unit.w", w), ("unit.l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{path}: {name} must be a length in um, not {value!r}")
    for name, value in (("array.units", units), ("array.dummy_rings", rings)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"{path}: {name} must be a whole number, not {value!r}")
    if kit_name is not None and table.get("kit", kit_name) != kit_name:
        raise ValueError(f"{path} is for kit {table['kit']!r}, not {kit_name!r}")
    return Params(float(w), float(l), units, rings)


def grid(params):
    """Kinds of all places, the dummy rings included: "A", "B" or "dummy"."""
    core = pinwheel(params.units, params.side)
    size = params.places
    kinds = [["dummy"] * size for _ in range(size)]
    for row, keys in enumerate(core):
        for column, key in enumerate(keys):
            if key is not None:
                kinds[row + params.rings][column + params.rings] = key
    return kinds


def quarter(box, times=1):
    """A box (x1, y1, x2, y2) turned a quarter clockwise about the origin, times over."""
    for _ in range(times % 4):
        x1, y1, x2, y2 = box
        box = (y1, -x2, y2, -x1)
    return box


def spin(box, angle):
    """A box turned counter-clockwise by angle degrees about the origin."""
    return quarter(box, -angle // 90)


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def rectangle(x1, y1, x2, y2):
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Unit:
    """The generated MIM unit, moved so that its capacitor layer is centred on the origin."""

    def __init__(self, canvas, path, params):
        self.cell = canvas.import_cell(path)
        layout = canvas.layout
        capm = [shape.dbox for shape in self.cell.shapes(canvas.layer("capm")).each()]
        if len(capm) != 1:
            raise ValueError(f"{path}: expected one MIM body, found {len(capm)}")
        if round(capm[0].width(), 3) != params.w or round(capm[0].height(), 3) != params.l:
            raise ValueError(f"{path}: the generator drew {capm[0].width():g} x {capm[0].height():g} um, "
                             f"not {params.w:g} x {params.l:g}")
        centre = capm[0].center()
        self.cell.transform(db.DTrans(-centre.x, -centre.y))
        # Magic warns of a redefined boundary for every unit it flattens, so the unit's own goes
        self.cell.shapes(canvas.layer("boundary")).clear()
        grid = round(canvas.kit.rules["grid"] / layout.dbu)
        for index in layout.layer_indexes():
            for shape in self.cell.shapes(index).each():
                box = shape.bbox()
                if any(value % grid for value in (box.left, box.bottom, box.right, box.top)):
                    raise ValueError(f"{path}: the unit is off the {canvas.kit.rules['grid']} um grid "
                                     "about its body's centre")

        def boxes(name):
            return [(box.left, box.bottom, box.right, box.top)
                    for box in (shape.dbox for shape in self.cell.shapes(canvas.layer(name)).each())]

        self.body = boxes("capm")[0]
        plates = [box for box in boxes("met4") if overlaps(box, self.body)]
        strips = [box for box in boxes("met4") if not overlaps(box, self.body)]
        if len(plates) != 1 or len(strips) != 1 or strips[0][0] <= self.body[2]:
            raise ValueError(f"{path}: expected a top plate and a bottom-plate contact on the right in metal 4")
        self.plate = self.trim_plate(canvas)
        self.strip = strips[0]
        if self.plate != spin(self.plate, 90):
            raise ValueError(f"{path}: the top plate is not centred on the MIM body")
        self.reach = self.strip[2] - self.body[2]


    def trim_plate(self, canvas):
        """Replace the generator's full top plate and its via 3 field with a small centred contact.

        Magic's sky130A extraction counts metal 4 over the MIM body as overlap to the metal 3
        bottom plate, although the MIM's own top plate shields it, so a full plate adds about
        10 fF a unit that the model already holds. A contact of cuts x cuts via 3 keeps that
        term small and the plate square, so the quarter turns still map it onto itself.
        """
        rules = canvas.kit.rules
        body = db.DBox(*self.body)
        for name in ("met4", "via3"):
            shapes = self.cell.shapes(canvas.layer(name))
            inside = [shape for shape in shapes.each() if shape.dbox.overlaps(body)]
            for shape in inside:
                shapes.erase(shape)

        size, space = rules["via3.size"], rules["via3.space"]
        span = contact_cuts * size + (contact_cuts - 1) * space
        for row in range(contact_cuts):
            for column in range(contact_cuts):
                x = -span / 2 + size / 2 + column * (size + space)
                y = -span / 2 + size / 2 + row * (size + space)
                canvas.square("via3", x, y, size, self.cell)
        half = math.ceil((span / 2 + rules["met4.via3.enclosure"]) / rules["grid"] - 1e-9) * rules["grid"]
        half = max(half, stub_width / 2 + 0.1)
        plate = (-half, -half, half, half)
        canvas.rect("met4", *plate, cell=self.cell)
        return plate


class Drawing:
    """Shapes of the top-left quarter by net, to be turned into the other three."""

    def __init__(self):
        self.shapes = []

    def add(self, layer, box, net):
        self.shapes.append((layer, rectangle(*box), net))

    def turned(self):
        swap = {"CA": "CB", "CB": "CA", "VSS": "VSS"}
        for times in range(4):
            for layer, box, net in self.shapes:
                yield layer, quarter(box, times), net if times % 2 == 0 else swap[net]


def build(kit, params, folder, name="caparray_timing"):
    """Generate the unit with Magic and draw the array into folder/NAME.gds."""
    params.check(kit)
    kinds = grid(params)
    folder = Path(folder)
    canvas = Canvas(kit, name)
    rules = kit.rules
    device = Device(f"mim_{params.w:.2f}x{params.l:.2f}".replace(".", "p"), kit.mim["device"],
                    {"w": f"{params.w:g}", "l": f"{params.l:g}"})
    unit = Unit(canvas, generate(kit, device, folder / "devices"), params)

    # Facing contacts of two neighbours keep wide-metal clearance
    gap = math.ceil((2 * unit.reach + wide_space + 0.1) * 10 - 1e-9) / 10
    pitch = round(params.w + gap, 3)
    size = params.places
    half = size // 2
    core = params.side // 2 * pitch
    last = (params.side // 2 - 1) * pitch
    h = wire_width / 2

    def centre(place):
        row, column = place
        return ((column - (size - 1) / 2) * pitch, ((size - 1) / 2 - row) * pitch)

    quarter_places = [(row, column) for row in range(half) for column in range(half)]
    def turned(place, times):
        for _ in range(times):
            place = turn(place, size)
        return place

    swap = {"A": "B", "B": "A", "dummy": "dummy"}
    for place in quarter_places:
        for times in range(1, 4):
            row, column = turned(place, times)
            expected = kinds[place[0]][place[1]]
            if kinds[row][column] != (swap[expected] if times % 2 else expected):
                raise RuntimeError(f"the placement order does not turn into itself at {place}")

    # ring and the span of the port wires
    outer = half * pitch + 1.0
    tap = rules["licon.size"] + 2 * rules["tap.licon.enclosure"]
    ring_line = outer - rules["psdm.tap.enclosure"] - tap / 2
    sheet = outer - rules["psdm.tap.enclosure"]
    end = outer + 1.0

    drawing = Drawing()

    # C_A: a wire in every odd row channel, closed at the core's sides, out through the middle channel
    for k in range(1, params.side // 2, 2):
        drawing.add("met4", (-core - h, k * pitch - h, 0, k * pitch + h), "CA")
    drawing.add("met4", (-core - h, 0, -core + h, last + h), "CA")
    drawing.add("met4", (-end, -h, -core, h), "CA")

    # C_B: a wire in every odd column channel, closed at the core's top, hopping over C_A on metal 5
    drawing.add("met4", (-last - h, core - h, 0, core + h), "CB")
    pad = rules["via4.size"] + 2 * rules["met4.via4.enclosure"]
    cap = rules["via4.size"] + 2 * rules["met5.via4.enclosure"]
    for k in range(1, params.side // 2, 2):
        x = -k * pitch
        crossings = [j * pitch for j in range(1, params.side // 2, 2)]
        start = 0.0
        for y in crossings:
            drawing.add("met4", (x - h, start, x + h, y - hop), "CB")
            for via_y in (y - hop, y + hop):
                drawing.add("met4", grow((x, via_y, x, via_y), pad / 2), "CB")
                drawing.add("via4", grow((x, via_y, x, via_y), rules["via4.size"] / 2), "CB")
            width = max(cap, rules["met5.width"])
            drawing.add("met5", (x - width / 2, y - hop - cap / 2, x + width / 2, y + hop + cap / 2), "CB")
            start = y + hop
        drawing.add("met4", (x - h, start, x + h, core + h), "CB")

    # stubs from each active top plate of the quarter to its own wire
    stub_sides = {}
    for place in quarter_places:
        kind = kinds[place[0]][place[1]]
        if kind == "dummy":
            continue
        x, y = centre(place)
        if kind == "A":
            side = "top" if round((y + pitch / 2) / pitch) % 2 else "bottom"
        else:
            side = "right" if round((x + pitch / 2) / pitch) % 2 else "left"
        stub_sides[place] = side
        stub = spin((unit.plate[2] - 0.2, -stub_width / 2, pitch / 2 + h, stub_width / 2), angles[side])
        drawing.add("met4", (x + stub[0], y + stub[1], x + stub[2], y + stub[3]), ports[kind])

    wires = [box for layer, box, _ in drawing.turned() if layer == "met4"]

    # each unit's contact strip goes to a side whose channel has no wire near it
    orientation = {}
    for place in quarter_places:
        kind = kinds[place[0]][place[1]]
        x, y = centre(place)
        if kind == "dummy":
            row, column = place
            outward = [side for side, test in (("left", column < params.rings), ("top", row < params.rings)) if test]
            order = outward + [side for side in ("right", "bottom", "left", "top") if side not in outward]
        else:
            order = [side for side in ("right", "bottom", "left", "top") if side != stub_sides[place]]
        for side in order:
            strip = spin(unit.strip, angles[side])
            keepout = grow((x + strip[0], y + strip[1], x + strip[2], y + strip[3]), wide_space)
            if not any(overlaps(keepout, wire) for wire in wires):
                orientation[place] = angles[side]
                break
        else:
            raise RuntimeError(f"no free side for the contact strip of the unit at {place}")

    # dummies: top plate tied to the contact strip beside it
    for place in quarter_places:
        if kinds[place[0]][place[1]] != "dummy":
            continue
        x, y = centre(place)
        local = (unit.plate[2] - 0.2, unit.plate[1], unit.strip[0] + 0.2, unit.plate[3])
        tie = spin(local, orientation[place])
        drawing.add("met4", (x + tie[0], y + tie[1], x + tie[2], y + tie[3]), "VSS")

    # bottom plates to the tap ring, a via stack under every outer place
    for index in range(half):
        along = (index + 0.5) * pitch
        for point in ((-ring_line, along), (-along, ring_line)):
            drawing.add("via_stack", point + point, "VSS")

    # draw the four quarters
    for layer, box, net in drawing.turned():
        if layer == "via_stack":
            canvas.via1(box[0], box[1])
            canvas.via2(box[0], box[1])
        else:
            canvas.rect(layer, *box)
    for place in quarter_places:
        for times in range(4):
            x, y = centre(turned(place, times))
            canvas.place(unit.cell, x, y, angle=(orientation[place] - 90 * times) % 360)

    canvas.rect("met3", -sheet, -sheet, sheet, sheet)
    canvas.ptap_ring(-outer, -outer, outer, outer)
    canvas.label("CA", "met4", -end, -h, -end + 1.0, h)
    canvas.label("CB", "met4", -h, end - 1.0, h, end)
    canvas.label("VSS", "met3", -sheet, -sheet, -sheet + 1.0, -sheet + 1.0)
    return canvas.write(folder / f"{name}.gds"), kinds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the timing capacitor array.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--params", default=None, help="sizing table, default hadtick/sizing/KIT_caparray.toml")
    parser.add_argument("--out", default=None, help="output folder, default build/gds/KIT")
    parser.add_argument("--name", default="caparray_timing")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        table = args.params or Path(__file__).parent.parent / "sizing" / f"{args.kit}_caparray.toml"
        params = read_params(table, kit.name)
        path, kinds = build(kit, params, args.out or f"build/gds/{args.kit}", args.name)
    except (ValueError, RuntimeError) as error:
        print(f"caparray: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    for row in kinds:
        print(" ".join({"A": "A", "B": "B", "dummy": "."}[key] for key in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
