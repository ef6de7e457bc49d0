"""Ratioed pMOS mirror: stacked units in one common-centroid row inside an ntap ring on VDD."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hadtick.device.magic import Device, generate
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.layout.patterns import mirror_row
from hadtick.prim import guardring
from hadtick.block.table import check_device, entries, read_table, whole

cells = ("mirror_tree",)
reference = "P"
fixed_ports = ("VDD", "G", "VC")

# The units' diffusions are too long for one ring to keep them within 15 um of an ntap (LU.3),
# so an ntap strip runs between every two units. Strips stand this far from the gate contacts'
# npc, which keeps them more than licon.14's 0.19 um from the contacts themselves.
strip_space = 0.2

track_width = 0.5
track_pitch = 0.9
# First track centre above the top contact and below the bottom one
track_clearance = 1.0


@dataclass(frozen=True)
class Params:
    kit: str
    model: str
    w: float
    l: float
    stack: int
    copies: int
    dummies: int
    cascode: bool
    outputs: tuple

    def check(self, kit):
        check_device(kit, self, "pmos_lvt", "mirror")
        for key in ("stack", "copies", "dummies"):
            if getattr(self, key) < 1:
                raise ValueError(f"{key} must be at least 1, not {getattr(self, key)}")
        if not self.outputs:
            raise ValueError("the mirror has no outputs")
        for name, ratio in self.outputs:
            if not re.fullmatch(r"[A-Z][A-Z0-9_]*", name) or name in fixed_ports:
                raise ValueError(f"output {name!r} must be an upper-case port name other than {', '.join(fixed_ports)}")
            if ratio < 1:
                raise ValueError(f"output {name} needs a ratio of at least 1, not {ratio}")
        if reference not in dict(self.outputs):
            raise ValueError(f"the outputs must include the reference {reference}")
        self.order()

    @property
    def fingers(self):
        return self.stack + (1 if self.cascode else 0)

    def ports(self):
        names = ("VDD", "G", "VC") if self.cascode else ("VDD", "G")
        return (*names, *(name for name, _ in self.outputs))

    def order(self):
        """Output of each unit along the row, dummies left out."""
        # The reference goes last, so among equal counts it sits nearest the middle, away from
        # the row's ends. An error in P moves every output, an error in any other only its own.
        counts = {name: ratio * self.copies for name, ratio in self.outputs if name != reference}
        counts[reference] = dict(self.outputs)[reference] * self.copies
        return mirror_row(counts)

    def device(self):
        name = f"pmos_lvt_w{self.w:g}_l{self.l:g}_nf{self.fingers}".replace(".", "p")
        # Gate contacts on both sides: G takes the left ones, VC the right one of the cascode
        return Device(name, self.model, {"w": self.w, "l": self.l, "nf": self.fingers, "guard": 0,
                                         "topc": 1, "botc": 1})


def read_params(path):
    table, kit, model, w, l = read_table(path, "mirror")
    stack, copies, dummies, cascode = entries(
        path, "mirror", table, ("device.stack", "mirror.copies", "mirror.dummies", "mirror.cascode"))
    if "outputs" not in table:
        raise ValueError(f"can't read the mirror parameters from {path}: no outputs table")
    outputs = table["outputs"]
    for key, value in (("device.stack", stack), ("mirror.copies", copies), ("mirror.dummies", dummies)):
        if not whole(value):
            raise ValueError(f"{path}: {key} must be a whole number, not {value!r}")
    if not isinstance(cascode, bool):
        raise ValueError(f"{path}: mirror.cascode must be true or false, not {cascode!r}")
    if not isinstance(outputs, dict):
        raise ValueError(f"{path}: outputs must be a table of ratios")
    for name, ratio in outputs.items():
        if not whole(ratio):
            raise ValueError(f"{path}: outputs.{name} must be a whole ratio, not {ratio!r}")
    return Params(kit, model, w, l, stack, copies, dummies, cascode, tuple(outputs.items()))


def default_table(kit_name):
    return Path(__file__).parent.parent / "sizing" / f"{kit_name}_mirror.toml"


def turned(box):
    """A device box turned a quarter counter-clockwise, as the units are placed."""
    return db.DBox(-box.top, box.left, -box.bottom, box.right)


class Unit:
    """The generated stack, turned so that its gates run across and its contacts lie in rows.

    Contacts are listed bottom to top, gate contacts on each side bottom to top. The bottom
    contact is the drain end, the top one goes to VDD.
    """

    def __init__(self, canvas, cell, fingers):
        kit = canvas.kit
        self.cell = cell
        layout = canvas.layout

        def boxes(name):
            index = layout.find_layer(*kit.layers[name])
            if index is None:
                raise ValueError(f"the generated device has no {name}")
            return [turned(polygon.bbox().to_dtype(layout.dbu))
                    for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()]

        metal = boxes("met1")
        self.contacts = sorted((box for box in metal if box.width() > box.height()), key=lambda box: box.bottom)
        pads = [box for box in metal if box.height() > box.width()]
        self.left = sorted((box for box in pads if box.center().x < 0), key=lambda box: box.bottom)
        self.right = sorted((box for box in pads if box.center().x > 0), key=lambda box: box.bottom)
        if len(self.contacts) != fingers + 1 or len(self.left) != fingers or len(self.right) != fingers:
            raise ValueError(f"the generated device has {len(self.contacts)} diffusion contacts and "
                             f"{len(self.left)} + {len(self.right)} gate contacts, not {fingers + 1} and "
                             f"{fingers} on each side")

        # Half width over every layer but the well, which the row draws whole
        well = layout.find_layer(*kit.layers["nwell"])
        half = 0.0
        for index in layout.layer_indexes():
            if index != well and not cell.bbox_per_layer(index).empty():
                box = turned(cell.dbbox_per_layer(index))
                half = max(half, -box.left, box.right)
        self.half = half


class Row:
    def __init__(self, canvas, params, unit):
        self.canvas = canvas
        self.params = params
        self.unit = unit
        rules = canvas.kit.rules
        self.land = rules["via.size"] + 2 * rules["met1.via.enclosure"]
        self.tap = guardring.tap_width(canvas.kit)
        # Two grid steps, so that the strips halfway between units stay on the grid
        step = 2 * rules["grid"]
        self.pitch = canvas.kit.snap(math.ceil((2 * (unit.half + strip_space) + self.tap) / step - 1e-6) * step)
        self.slots = ["dummy"] * params.dummies + params.order() + ["dummy"] * params.dummies
        count = len(self.slots)
        self.xs = [(index - (count - 1) / 2) * self.pitch for index in range(count)]
        # Strips between the units and one beyond each end, where the ring's sides go
        self.strips = [x - self.pitch / 2 for x in self.xs] + [self.xs[-1] + self.pitch / 2]
        self.left = self.strips[0]
        self.right = self.strips[-1]

        top = unit.contacts[-1].top + track_clearance
        bottom = unit.contacts[0].bottom - track_clearance
        self.above = {"G": top, "VDD": top + track_pitch}
        # VDD shields on both sides of the drain tracks give each track two like neighbours
        below = (["VC"] if params.cascode else []) + [name for name, _ in params.outputs]
        self.below = {name: bottom - (index + 1) * track_pitch for index, name in enumerate(below)}
        self.shields = [bottom, bottom - (len(below) + 1) * track_pitch]

    def draw(self):
        canvas = self.canvas
        unit = self.unit
        for x, slot in zip(self.xs, self.slots):
            canvas.place(unit.cell, x, 0.0, angle=90)
            self.supply(x)
            if slot == "dummy":
                self.tie(x)
            else:
                self.gate(x)
                self.drain(x, slot)
                if self.params.cascode:
                    self.cascode(x)
                    self.grow(x, unit.left[0], -1)
            for pad in unit.right[1:] if self.params.cascode and slot != "dummy" else unit.right:
                self.grow(x, pad, 1)

        for net, y in {**self.above, **self.below}.items():
            self.track(net, y, self.left, self.right)
        self.enclose()

    def enclose(self):
        """The ntap ring on VDD, whose sides take the place of the outermost strips."""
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
            canvas.rect("met2", self.left, y - half, self.right, y + half)
        for x in (self.left, self.right):
            for y in (self.above["VDD"], *self.shields):
                canvas.via1(x, y)
        self.ring = ring

    def grow(self, x, pad, outward):
        """Widen a gate contact that no wire leaves, away from the unit, to the least met1 area.

        Only short gates need it."""
        kit = self.canvas.kit
        width = kit.snap(kit.rules["met1.area"] / pad.height() + kit.rules["grid"])
        if width <= pad.width():
            return
        if outward > 0:
            self.canvas.rect("met1", x + pad.left, pad.bottom, x + pad.left + width, pad.top)
        else:
            self.canvas.rect("met1", x + pad.right - width, pad.bottom, x + pad.right, pad.top)

    def strip(self, x, bottom, top):
        """An ntap column centred on x between the ring's inner edges, contacted in li1 all along.

        It reaches a tap's width into the ring at both ends and joins it."""
        canvas = self.canvas
        rules = canvas.kit.rules
        half = self.tap / 2
        implant = rules["nsdm.tap.enclosure"]
        y1, y2 = bottom - self.tap, top + self.tap
        canvas.rect("tap", x - half, y1, x + half, y2)
        canvas.rect("nsdm", x - half - implant, y1 - implant, x + half + implant, y2 + implant)
        canvas.rect("li1", x - half, y1, x + half, y2)
        size = rules["licon.size"]
        clear = rules["licon.space"] + rules["tap.licon.enclosure"]
        canvas.cuts("licon", x - size / 2, bottom + clear, x + size / 2, top - clear, size, rules["licon.space"])

    def drop(self, x, y1, y2, width=None):
        half = (width or self.land) / 2
        self.canvas.rect("met1", x - half, y1, x + half, y2)

    def track(self, net, y, x1, x2):
        half = track_width / 2
        self.canvas.label(net, "met2", x1, y - half, x2, y + half)

    def supply(self, x):
        contact = self.unit.contacts[-1]
        self.drop(x, contact.bottom, self.above["VDD"] + self.land / 2)
        self.canvas.via1(x, self.above["VDD"])

    def gate(self, x):
        """The left gate contacts of the stack in one strap, up to G."""
        pads = self.unit.left[1:] if self.params.cascode else self.unit.left
        column = x + pads[0].center().x
        self.drop(column, pads[0].bottom, self.above["G"] + self.land / 2, pads[0].width())
        self.canvas.via1(column, self.above["G"])

    def drain(self, x, net):
        """Every drain wire runs down to the last track, so each output sees the same wire per unit."""
        contact = self.unit.contacts[0]
        last = min(self.below.values())
        self.drop(x, contact.top, last - self.land / 2)
        self.canvas.via1(x, self.below[net])

    def cascode(self, x):
        pad = self.unit.right[0]
        column = x + pad.center().x
        self.drop(column, pad.top, self.below["VC"] - self.land / 2, pad.width())
        self.canvas.via1(column, self.below["VC"])

    def tie(self, x):
        """A dummy's gates and every diffusion contact on one strap, which reaches VDD through the top contact."""
        unit = self.unit
        pad = unit.left[0]
        column = x + pad.center().x
        self.drop(column, unit.contacts[0].bottom, unit.contacts[-1].top, pad.width())
        for contact in unit.contacts:
            self.canvas.rect("met1", x + pad.left, contact.bottom, x + contact.left + self.land, contact.top)


def build(kit, params, folder, name="mirror_tree"):
    """Generate the stack with Magic and draw the mirror into folder/NAME.gds."""
    params.check(kit)
    folder = Path(folder)
    canvas = Canvas(kit, name)
    cell = canvas.import_cell(generate(kit, params.device(), folder / "devices"))
    row = Row(canvas, params, Unit(canvas, cell, params.fingers))
    row.draw()
    return canvas.write(folder / f"{name}.gds"), row


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the bias mirror tree.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--params", default=None, help="sizing table, default hadtick/sizing/KIT_mirror.toml")
    parser.add_argument("--out", default=None, help="output folder, default build/gds/KIT")
    parser.add_argument("--name", default="mirror_tree")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        params = read_params(args.params or default_table(args.kit))
        path, row = build(kit, params, args.out or f"build/gds/{args.kit}", args.name)
    except (ValueError, RuntimeError) as error:
        print(f"mirror: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    print(" ".join("." if slot == "dummy" else slot for slot in row.slots))
    return 0


if __name__ == "__main__":
    sys.exit(main())
