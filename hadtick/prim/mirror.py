"""Ratioed pMOS mirror: stacked units in one row of output groups inside an ntap ring on the supply."""

import math

import klayout.db as db

from hadtick import kit as kits
from hadtick.prim import guardring

local_metal, pad_metal, track_metal = 0, 1, 2

# An ntap strip runs between every two units, so that no part of the units' long diffusions is
# far from a tap. Strips stand this far from the units' outermost layer, which keeps them clear
# of the gate contacts.
strip_space = 0.2

track_width = 0.5
track_pitch = 0.9
# First track centre above the top contact and below the bottom one
track_clearance = 1.0


def turned(box):
    """A device box turned a quarter counter-clockwise, as the units are placed."""
    return db.DBox(-box.top, box.left, -box.bottom, box.right)


class Unit:
    """The stack, turned so that its gates run across and its contacts lie in rows.

    Contacts are listed bottom to top, gate contacts on each side bottom to top. The bottom
    contact is the drain end, the top one goes to the supply.
    """

    def __init__(self, canvas, unit):
        kit = canvas.kit
        self.cell = unit.cell
        layout = canvas.layout
        fingers = sum(1 for name in unit.ports if name.startswith("GT"))
        names = [f"SD{k}" for k in range(fingers + 1)] + [f"G{side}{k}" for side in "TB" for k in range(fingers)]
        if fingers < 1 or set(unit.ports) != set(names):
            raise ValueError(f"{unit.name}: a mirror unit needs diffusion contacts and gate contacts above and below "
                             f"every finger, not ports {', '.join(sorted(unit.ports))}")
        if any(unit.ports[name][0] != pad_metal for name in names):
            raise ValueError(f"{unit.name}: the mirror's units must have their pads on metal {pad_metal}")
        self.fingers = fingers
        self.contacts = [turned(unit.ports[f"SD{k}"][1]) for k in range(fingers + 1)]
        self.left = [turned(unit.ports[f"GT{k}"][1]) for k in range(fingers)]
        self.right = [turned(unit.ports[f"GB{k}"][1]) for k in range(fingers)]

        # Half width over every layer but the well, which the row draws whole
        well = layout.find_layer(*kit.layers[kit.well])
        half = 0.0
        for index in layout.layer_indexes():
            if index != well and not self.cell.bbox_per_layer(index).empty():
                box = turned(self.cell.dbbox_per_layer(index))
                half = max(half, -box.left, box.right)
        self.half = half


class Row:
    """Units along the row with their strips, the tracks above (gate and supply) and below (the
    cascode bias and the outputs between two supply shields)."""

    def __init__(self, canvas, unit, order, outputs, dummies, cascode, nets):
        self.canvas = canvas
        self.unit = unit
        self.cascode_gates = cascode
        self.nets = nets
        kit = canvas.kit
        self.land = canvas.land(pad_metal, track_metal)[0]
        self.tap = guardring.tap_width(kit)
        # Two grid steps, so that the strips halfway between units stay on the grid
        step = 2 * kit.rules["grid"]
        self.pitch = kit.snap(math.ceil((2 * (unit.half + strip_space) + self.tap) / step - 1e-6) * step)
        self.slots = ["dummy"] * dummies + list(order) + ["dummy"] * dummies
        count = len(self.slots)
        self.xs = [(index - (count - 1) / 2) * self.pitch for index in range(count)]
        # Strips between the units and one beyond each end, where the ring's sides go
        self.strips = [x - self.pitch / 2 for x in self.xs] + [self.xs[-1] + self.pitch / 2]
        self.left = self.strips[0]
        self.right = self.strips[-1]

        top = unit.contacts[-1].top + track_clearance
        bottom = unit.contacts[0].bottom - track_clearance
        self.above = {nets["gate"]: top, nets["supply"]: top + track_pitch}
        # Supply shields on both sides of the drain tracks give each track two like neighbours
        below = ([nets["bias"]] if cascode else []) + list(outputs)
        self.below = {name: bottom - (index + 1) * track_pitch for index, name in enumerate(below)}
        self.shields = [bottom, bottom - (len(below) + 1) * track_pitch]

    def draw(self):
        canvas = self.canvas
        unit = self.unit
        cascode = self.cascode_gates
        for x, slot in zip(self.xs, self.slots):
            canvas.place(unit.cell, x, 0.0, angle=90)
            self.supply(x)
            if slot == "dummy":
                self.tie(x)
            else:
                self.gate(x)
                self.drain(x, slot)
                if cascode:
                    self.cascode(x)
                    self.grow(x, unit.left[0], -1)
            for pad in unit.right[1:] if cascode and slot != "dummy" else unit.right:
                self.grow(x, pad, 1)

        for net, y in {**self.above, **self.below}.items():
            self.track(net, y, self.left, self.right)
        self.enclose()

    def enclose(self):
        """The ntap ring on the supply, whose sides take the place of the outermost strips."""
        canvas = self.canvas
        kit = canvas.kit
        edge = guardring.edge(kit, "ntap") + self.tap / 2
        margin = track_pitch + self.tap
        bottom = min(self.shields) - margin
        top = max(self.above.values()) + margin
        ring = guardring.draw(canvas, (self.left - edge, bottom, self.right + edge, top), "ntap")
        for x in self.strips[1:-1]:
            self.strip(x, ring.hole[1], ring.hole[3])
        half = track_width / 2
        for y in self.shields:
            canvas.rect(canvas.metal(track_metal), self.left, y - half, self.right, y + half)
        for x in (self.left, self.right):
            for y in (self.above[self.nets["supply"]], *self.shields):
                canvas.via(x, y, pad_metal, track_metal)
        self.ring = ring

    def grow(self, x, pad, outward):
        """Widen a gate contact that no wire leaves, away from the unit, to the least metal area.

        Only short gates need it."""
        kit = self.canvas.kit
        metal = self.canvas.metal(pad_metal)
        width = kit.snap(kits.metal_rules(kit, pad_metal)["area"] / pad.height() + kit.rules["grid"])
        if width <= pad.width():
            return
        if outward > 0:
            self.canvas.rect(metal, x + pad.left, pad.bottom, x + pad.left + width, pad.top)
        else:
            self.canvas.rect(metal, x + pad.right - width, pad.bottom, x + pad.right, pad.top)

    def strip(self, x, bottom, top):
        """An ntap column centred on x between the ring's inner edges, contacted on metal 0 all along.

        It reaches a tap's width into the ring at both ends and joins it."""
        canvas = self.canvas
        kit = canvas.kit
        rules = kit.rules
        tap = kits.tap(kit, "ntap")
        half = self.tap / 2
        implant = rules["implant.tap.enclosure"]
        y1, y2 = bottom - self.tap, top + self.tap
        canvas.rect(tap["layer"], x - half, y1, x + half, y2)
        if tap["implant"]:
            canvas.rect(tap["implant"], x - half - implant, y1 - implant, x + half + implant, y2 + implant)
        canvas.rect(canvas.metal(local_metal), x - half, y1, x + half, y2)
        size = rules["contact.size"]
        clear = rules["contact.space"] + rules["tap.contact.enclosure"]
        canvas.cuts(kit.contact, x - size / 2, bottom + clear, x + size / 2, top - clear, size, rules["contact.space"])

    def drop(self, x, y1, y2, width=None):
        half = (width or self.land) / 2
        self.canvas.rect(self.canvas.metal(pad_metal), x - half, y1, x + half, y2)

    def track(self, net, y, x1, x2):
        half = track_width / 2
        self.canvas.label(net, track_metal, x1, y - half, x2, y + half)

    def supply(self, x):
        contact = self.unit.contacts[-1]
        y = self.above[self.nets["supply"]]
        self.drop(x, contact.bottom, y + self.land / 2)
        self.canvas.via(x, y, pad_metal, track_metal)

    def gate(self, x):
        """The left gate contacts of the stack in one strap, up to the gate track."""
        pads = self.unit.left[1:] if self.cascode_gates else self.unit.left
        column = x + pads[0].center().x
        y = self.above[self.nets["gate"]]
        self.drop(column, pads[0].bottom, y + self.land / 2, pads[0].width())
        self.canvas.via(column, y, pad_metal, track_metal)

    def drain(self, x, net):
        """Every drain wire runs down to the last track, so each output sees the same wire per unit."""
        contact = self.unit.contacts[0]
        last = min(self.below.values())
        self.drop(x, contact.top, last - self.land / 2)
        self.canvas.via(x, self.below[net], pad_metal, track_metal)

    def cascode(self, x):
        pad = self.unit.right[0]
        column = x + pad.center().x
        y = self.below[self.nets["bias"]]
        self.drop(column, pad.top, y - self.land / 2, pad.width())
        self.canvas.via(column, y, pad_metal, track_metal)

    def tie(self, x):
        """A dummy's gates and every diffusion contact on one strap, which reaches the supply through
        the top contact."""
        unit = self.unit
        pad = unit.left[0]
        column = x + pad.center().x
        self.drop(column, unit.contacts[0].bottom, unit.contacts[-1].top, pad.width())
        for contact in unit.contacts:
            self.canvas.rect(self.canvas.metal(pad_metal), x + pad.left, contact.bottom, x + contact.left + self.land,
                             contact.top)


def draw(canvas, unit, order, outputs, dummies, cascode=False, supply="VDD", gate="G", bias="VC"):
    """Draw the mirror into the canvas's top cell and return its Row.

    unit is a pMOS stack DeviceCell of one or more fingers in series, order the output of each unit
    along the row (dummies left out), and outputs the drain tracks from the row outwards. With
    cascode, each unit's first gate is the cascode device's and goes to bias.
    """
    unit = Unit(canvas, unit)
    if cascode and unit.fingers < 2:
        raise ValueError("a cascode mirror needs at least two fingers a unit")
    if dummies < 1:
        raise ValueError(f"the row needs at least one dummy at each end, not {dummies}")
    names = [supply, gate, *([bias] if cascode else []), *outputs]
    if len(set(names)) != len(names) or not set(order) <= set(outputs):
        raise ValueError(f"the mirror's nets {', '.join(names)} must differ, and every unit's output be among them")
    row = Row(canvas, unit, order, outputs, dummies, cascode, {"supply": supply, "gate": gate, "bias": bias})
    row.draw()
    return row
