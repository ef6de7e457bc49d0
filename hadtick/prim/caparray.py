"""Matched capacitor array: the MIM units of two capacitors in a pinwheel order inside tied dummies.

A quarter turn about the array's centre maps every unit, wire and via of the first capacitor
onto the second and back, so the two top plates see the same parasitics. Each capacitor's units
are point-symmetric about that centre. The bottom plates sit on one sheet of the metal below the
wiring, which reaches the tap ring through via stacks, and every dummy's top plate is tied to its
own bottom-plate contact.
"""

import math

from hadtick import kit as kits
from hadtick.layout.patterns import pinwheel, turn
from hadtick.prim import guardring

angles = {"right": 0, "top": 90, "left": 180, "bottom": 270}

wire_width = 0.5
stub_width = 1.0
# The top plate's contact, as the unit is asked for: cuts a side, and wide enough for a stub
contact_cuts = 3
contact_side = stub_width + 0.2
# Pads of the cut above the wiring sit this far from the wire they hop over, centre to centre
hop = 1.4


def side(count):
    """Core places per side for count units of each capacitor: the wiring needs a multiple of 4."""
    places = 4
    while places * places < 2 * count:
        places += 4
    return places


def places(count, rings):
    return side(count) + 2 * rings


def dummies(count, rings):
    return places(count, rings) ** 2 - 2 * count


def grid(count, rings):
    """Kinds of all places, the dummy rings included: "A", "B" or "dummy"."""
    core = pinwheel(count, side(count))
    size = places(count, rings)
    kinds = [["dummy"] * size for _ in range(size)]
    for row, keys in enumerate(core):
        for column, key in enumerate(keys):
            if key is not None:
                kinds[row + rings][column + rings] = key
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


def edges(box):
    return (box.left, box.bottom, box.right, box.top)


class Unit:
    """The unit's body, top-plate contact and bottom-plate contact, about the body's centre."""

    def __init__(self, unit):
        if unit.body is None or not {"TOP", "BOTTOM"} <= set(unit.ports):
            raise ValueError(f"{unit.name}: a capacitor unit needs its body and the ports TOP and BOTTOM")
        self.cell = unit.cell
        self.body = edges(unit.body)
        metal, plate = unit.ports["TOP"]
        strip_metal, strip = unit.ports["BOTTOM"]
        if strip_metal != metal:
            raise ValueError(f"{unit.name}: the two plates' contacts must be on one metal")
        self.metal = metal
        self.plate = edges(plate)
        self.strip = edges(strip)
        if abs(unit.body.center().x) > 1e-6 or abs(unit.body.center().y) > 1e-6:
            raise ValueError(f"{unit.name}: the unit must be centred on its body")
        if self.strip[0] <= self.body[2]:
            raise ValueError(f"{unit.name}: the bottom plate's contact must be right of the body")
        if self.plate != spin(self.plate, 90):
            raise ValueError(f"{unit.name}: the top plate's contact is not centred on the body")
        self.reach = self.strip[2] - self.body[2]


class Drawing:
    """Shapes of the top-left quarter by net, to be turned into the other three."""

    def __init__(self, nets):
        self.shapes = []
        first, second, common = nets
        self.swap = {first: second, second: first, common: common}

    def add(self, layer, box, net):
        self.shapes.append((layer, rectangle(*box), net))

    def turned(self):
        for times in range(4):
            for layer, box, net in self.shapes:
                yield layer, quarter(box, times), net if times % 2 == 0 else self.swap[net]


def draw(canvas, unit, count, rings, names=("CA", "CB"), net="VSS"):
    """Draw count units of each of two capacitors, ringed by rings of dummies, into the canvas's top
    cell, and return the grid of kinds.

    unit is a square MIM DeviceCell centred on its body, with its top plate's contact TOP over the
    body and its bottom plate's contact BOTTOM right of it, both on the wiring metal. The
    capacitors' top plates leave as ports names, and the bottom plates and dummies are on net.
    """
    kit = canvas.kit
    rules = kit.rules
    unit = Unit(unit)
    kinds = grid(count, rings)
    ports = dict(zip(("A", "B"), names))
    wiring = unit.metal
    sheet_metal, hop_metal = wiring - 1, wiring + 1
    hop_cut = kits.cut(kit, wiring, hop_metal)
    hop_rules = kits.cut_rules(kit, wiring)
    body_width = unit.body[2] - unit.body[0]
    if abs((unit.body[3] - unit.body[1]) - body_width) > 1e-6:
        raise ValueError("units are placed in four orientations, so the body must be square")

    # Facing contacts of two neighbours keep the wide-metal clearance
    wide_space = rules["mim.wiring.space"]
    gap = math.ceil((2 * unit.reach + wide_space + 0.1) * 10 - 1e-9) / 10
    pitch = round(body_width + gap, 3)
    core_side = side(count)
    size = places(count, rings)
    half = size // 2
    core = core_side // 2 * pitch
    last = (core_side // 2 - 1) * pitch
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
    tap = guardring.tap_width(kit)
    sheet = outer - guardring.edge(kit, "ptap")
    ring_line = sheet - tap / 2
    end = outer + 1.0

    drawing = Drawing((*names, net))
    metal = canvas.metal(wiring)

    # first capacitor: a wire in every odd row channel, closed at the core's sides, out through the middle channel
    for k in range(1, core_side // 2, 2):
        drawing.add(metal, (-core - h, k * pitch - h, 0, k * pitch + h), names[0])
    drawing.add(metal, (-core - h, 0, -core + h, last + h), names[0])
    drawing.add(metal, (-end, -h, -core, h), names[0])

    # second capacitor: a wire in every odd column channel, closed at the core's top, hopping over the first
    drawing.add(metal, (-last - h, core - h, 0, core + h), names[1])
    pad = hop_rules["size"] + 2 * hop_rules["below"]
    cap = hop_rules["size"] + 2 * hop_rules["above"]
    for k in range(1, core_side // 2, 2):
        x = -k * pitch
        crossings = [j * pitch for j in range(1, core_side // 2, 2)]
        start = 0.0
        for y in crossings:
            drawing.add(metal, (x - h, start, x + h, y - hop), names[1])
            for via_y in (y - hop, y + hop):
                drawing.add(metal, grow((x, via_y, x, via_y), pad / 2), names[1])
                drawing.add(hop_cut, grow((x, via_y, x, via_y), hop_rules["size"] / 2), names[1])
            bridge = max(cap, kits.metal_rules(kit, hop_metal)["width"])
            drawing.add(canvas.metal(hop_metal), (x - bridge / 2, y - hop - cap / 2, x + bridge / 2, y + hop + cap / 2),
                        names[1])
            start = y + hop
        drawing.add(metal, (x - h, start, x + h, core + h), names[1])

    # stubs from each active top plate of the quarter to its own wire
    stub_sides = {}
    for place in quarter_places:
        kind = kinds[place[0]][place[1]]
        if kind == "dummy":
            continue
        x, y = centre(place)
        if kind == "A":
            stub_side = "top" if round((y + pitch / 2) / pitch) % 2 else "bottom"
        else:
            stub_side = "right" if round((x + pitch / 2) / pitch) % 2 else "left"
        stub_sides[place] = stub_side
        stub = spin((unit.plate[2] - 0.2, -stub_width / 2, pitch / 2 + h, stub_width / 2), angles[stub_side])
        drawing.add(metal, (x + stub[0], y + stub[1], x + stub[2], y + stub[3]), ports[kind])

    wires = [box for layer, box, _ in drawing.turned() if layer == metal]

    # each unit's contact strip goes to a side whose channel has no wire near it
    orientation = {}
    for place in quarter_places:
        kind = kinds[place[0]][place[1]]
        x, y = centre(place)
        if kind == "dummy":
            row, column = place
            outward = [name for name, test in (("left", column < rings), ("top", row < rings)) if test]
            order = outward + [name for name in ("right", "bottom", "left", "top") if name not in outward]
        else:
            order = [name for name in ("right", "bottom", "left", "top") if name != stub_sides[place]]
        for name in order:
            strip = spin(unit.strip, angles[name])
            keepout = grow((x + strip[0], y + strip[1], x + strip[2], y + strip[3]), wide_space)
            if not any(overlaps(keepout, wire) for wire in wires):
                orientation[place] = angles[name]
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
        drawing.add(metal, (x + tie[0], y + tie[1], x + tie[2], y + tie[3]), net)

    # bottom plates to the tap ring, a via stack under every outer place
    for index in range(half):
        along = (index + 0.5) * pitch
        for point in ((-ring_line, along), (-along, ring_line)):
            drawing.add("stack", point + point, net)

    # draw the four quarters
    for layer, box, _ in drawing.turned():
        if layer == "stack":
            canvas.via(box[0], box[1], 1, sheet_metal)
        else:
            canvas.rect(layer, *box)
    for place in quarter_places:
        for times in range(4):
            x, y = centre(turned(place, times))
            canvas.place(unit.cell, x, y, angle=(orientation[place] - 90 * times) % 360)

    canvas.rect(canvas.metal(sheet_metal), -sheet, -sheet, sheet, sheet)
    canvas.ptap_ring(-outer, -outer, outer, outer)
    canvas.label(names[0], wiring, -end, -h, -end + 1.0, h)
    canvas.label(names[1], wiring, -h, end - 1.0, h, end)
    canvas.label(net, sheet_metal, -sheet, -sheet, -sheet + 1.0, -sheet + 1.0)
    return kinds
