"""The comparator's input pair: pMOS units in one common-centroid row inside an n-well guard ring.

Every unit has its source on the left and its drain on the right. The A units (INP, DP) are wired
to met2 tracks below the row and the B units (INN, DN) to the mirror image of those tracks above
it, and every source reaches an S track on both sides, so DP and DN see the same wire load. Each
wire runs out to the outermost track of its side. The n-well and the ring are the body B, and the
dummies are tied to the ring and carry the sources' wires so that the end units have the same
neighbours as the rest.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hadtick.device.magic import Device, generate
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.layout.patterns import common_centroid
from hadtick.prim import guardring
from hadtick.block.table import check_device, entries, read_table, whole

cell_name = "diffpair_cmp"
ports = ("INP", "INN", "DP", "DN", "S", "B")

# Gate and drain of each group's units; the dummies have every terminal on B
groups = {"A": ("INP", "DP"), "B": ("INN", "DN")}
wired = {"A": "below", "B": "above"}

# Tracks from the row outwards
tracks = {"below": ("INP", "S", "DP"), "above": ("INN", "S", "DN")}
track_pitch = 0.62
track_gap = 0.6


@dataclass(frozen=True)
class Params:
    kit: str
    model: str
    w: float
    l: float
    nf: int
    units: int
    dummies: int

    def check(self, kit):
        check_device(kit, self, "pmos_lvt", "pair")
        if self.nf != 1:
            raise ValueError(f"the pair is wired for one finger a unit, not nf = {self.nf}")
        common_centroid(self.units)

    def device(self):
        name = f"pfet_lvt_w{self.w:g}_l{self.l:g}".replace(".", "p")
        return Device(name, self.model, {"w": self.w, "l": self.l, "nf": self.nf, "guard": 0})

    def row(self):
        """Unit kinds from left to right: "A", "B" or "dummy"."""
        return ["dummy"] * self.dummies + common_centroid(self.units) + ["dummy"] * self.dummies


def read_params(path):
    table, kit, model, w, l = read_table(path, "pair")
    keys = ("device.nf", "pair.units", "pair.dummies")
    nf, units, dummies = entries(path, "pair", table, keys)
    for key, value in zip(keys, (nf, units, dummies)):
        if not whole(value) or value < 1:
            raise ValueError(f"{path}: {key} must be a whole number of at least 1, not {value!r}")
    return Params(kit, model, w, l, nf, units, dummies)


def default_table(kit_name):
    return Path(__file__).parent.parent / "sizing" / f"{kit_name}_diffpair.toml"


def sides(boxes, what):
    """Name four pads by where they sit: left and right diffusion, gate above and below."""
    named = {}
    for box in boxes:
        centre = box.center()
        if abs(centre.x) < 1e-3:
            side = "top" if centre.y > 0 else "bottom"
        else:
            side = "right" if centre.x > 0 else "left"
        if side in named:
            raise ValueError(f"the generated device has two {what} pads on its {side}")
        named[side] = box
    if len(named) != 4:
        raise ValueError(f"the generated device has {what} pads on {sorted(named)}, not on four sides")
    return named


@dataclass
class Footprint:
    """The generated unit about its centre: the box of all its layers, its diffusion and implant,
    and its met1 pads (gate above and below, source left, drain right)."""

    extent: db.DBox
    diff: db.DBox
    implant: db.DBox
    pads: dict


def measure(kit, layout, cell):
    def region(name):
        number, datatype = kit.layers[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            raise ValueError(f"the generated unit has no {name}")
        return db.Region(cell.begin_shapes_rec(index)).merged()

    pads = sides([polygon.bbox().to_dtype(layout.dbu) for polygon in region("met1").each()], "met1")
    diff = region("diff")
    if diff.count() != 1:
        raise ValueError(f"the generated unit has {diff.count()} diffusions, not one")
    implant = region("psdm")
    if implant.count() != 1:
        raise ValueError(f"the generated unit has {implant.count()} p implants, not one")
    return Footprint(cell.dbbox(), diff.bbox().to_dtype(layout.dbu), implant.bbox().to_dtype(layout.dbu), pads)


class Row:
    """Unit centres, wire columns and track heights. The pitch leaves the met1 space between the
    wires that pass beside the gate pads, and the diffusion space between units."""

    def __init__(self, kit, footprint, kinds):
        rules = kit.rules
        self.pads = footprint.pads
        self.land = rules["via.size"] + 2 * rules["met1.via.enclosure"]
        self.reach = kit.snap(max(self.pads["bottom"].right, self.pads["top"].right) + rules["met1.space"] +
                              self.land / 2)
        wires = 2 * (self.reach + self.land / 2) + rules["met1.space"]
        diffusions = footprint.diff.width() + rules["tap.diff.space"]
        self.pitch = kit.snap(max(wires, diffusions) + rules["grid"] / 2)
        offset = (len(kinds) - 1) / 2
        self.xs = [kit.snap((index - offset) * self.pitch) for index in range(len(kinds))]
        self.heights = {
            "below": [self.pads["bottom"].bottom - track_gap - index * track_pitch for index in range(3)],
            "above": [self.pads["top"].top + track_gap + index * track_pitch for index in range(3)],
        }
        self.ends = {"below": min(self.heights["below"]) - self.land / 2,
                     "above": max(self.heights["above"]) + self.land / 2}


def draw(canvas, cell, footprint, kinds):
    """Place and wire the row, ring it, and return the ring's outer box."""
    kit = canvas.kit
    row = Row(kit, footprint, kinds)
    pads = row.pads
    half = row.land / 2
    bottom, top = row.ends["below"], row.ends["above"]

    for x in row.xs:
        canvas.place(cell, x, 0.0)

    # One implant over the whole row, because the gaps between the units' own implants are narrower
    # than the implant spacing rule
    implant = footprint.implant
    canvas.rect("psdm", row.xs[0] + implant.left, implant.bottom, row.xs[-1] + implant.right, implant.top)

    # Sources, and the dummies' copies of them, run to both sides
    vias = {}
    for x, kind in zip(row.xs, kinds):
        columns = [-row.reach, row.reach] if kind == "dummy" else [-row.reach]
        for column in columns:
            canvas.rect("met1", x + column - half, bottom, x + column + half, top)
        if kind != "dummy":
            for side in ("below", "above"):
                vias.setdefault((side, "S"), []).append(x - row.reach)

    # Gates and drains run to their own side
    for x, kind in zip(row.xs, kinds):
        if kind == "dummy":
            continue
        gate, drain = groups[kind]
        side = wired[kind]
        column = x + row.reach
        if side == "below":
            canvas.rect("met1", column - half, bottom, column + half, pads["right"].top)
            canvas.rect("met1", x - half, bottom, x + half, pads["bottom"].top)
        else:
            canvas.rect("met1", column - half, pads["right"].bottom, column + half, top)
            canvas.rect("met1", x - half, pads["top"].bottom, x + half, top)
        vias.setdefault((side, drain), []).append(column)
        vias.setdefault((side, gate), []).append(x)

    # Dummies: gate and both diffusions on one met1 bar
    dummies = [x for x, kind in zip(row.xs, kinds) if kind == "dummy"]
    for x in dummies:
        canvas.rect("met1", x + pads["left"].left, pads["left"].top, x + pads["right"].right, pads["top"].top)

    content = db.DBox()
    content += footprint.extent.moved(row.xs[0], 0.0)
    content += footprint.extent.moved(row.xs[-1], 0.0)
    content += db.DBox(row.xs[0] - row.reach - half, bottom, row.xs[-1] + row.reach + half, top)
    outer = guardring.around(kit, (content.left, content.bottom, content.right, content.top), "ntap")
    hole = guardring.outline(kit, outer, "ntap").hole

    # Dummies reach the ring's sides on a strap across the row's ends
    strap = 0.5
    left = [x for x in dummies if x < 0]
    right = [x for x in dummies if x > 0]
    if left:
        canvas.rect("met1", hole[0], -strap / 2, max(left) + row.reach + half, strap / 2)
    if right:
        canvas.rect("met1", min(right) - row.reach - half, -strap / 2, hole[2], strap / 2)

    guardring.draw(canvas, outer, "ntap", "B")

    # Tracks run across the ring so that the level above can reach them from either side
    for side, names in tracks.items():
        for net, y in zip(names, row.heights[side]):
            for x in vias.get((side, net), []):
                canvas.via1(x, y)
            canvas.rect("met2", outer[0], y - half, outer[2], y + half)
            if side == "below" or net != "S":
                canvas.label(net, "met2", outer[0], y - half, outer[0] + 1.0, y + half)
    return outer


def build(kit, params, folder):
    """Generate the unit with Magic, then draw folder/diffpair_cmp.gds."""
    params.check(kit)
    folder = Path(folder)
    device_gds = generate(kit, params.device(), folder / "devices")
    canvas = Canvas(kit, cell_name)
    cell = canvas.import_cell(device_gds)
    draw(canvas, cell, measure(kit, canvas.layout, cell), params.row())
    return canvas.write(folder / f"{cell_name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the comparator's input pair.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--params", default=None, help="device table, default hadtick/sizing/KIT_diffpair.toml")
    parser.add_argument("--out", default=None, help="output folder, default build/gds/KIT")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        params = read_params(args.params or default_table(args.kit))
        path = build(kit, params, args.out or f"build/gds/{args.kit}")
    except (ValueError, RuntimeError) as error:
        print(f"diffpair: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
