"""The integrators' reset switch with its twin, and the comparator's input-swap switches."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hadtick.device.magic import Device, generate
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.prim.table import check_device, entries, read_table, whole

cells = ("switch_twin", "switch_swap")
ports = {
    "switch_twin": ("D", "G", "DT", "VDD", "VSS"),
    "switch_swap": ("A", "B", "P", "N", "S", "SB", "VSS"),
}

# Nets of the switches between the end dummies, left to right: left diffusion, gate, right diffusion
slots = {
    "switch_twin": (("VSS", "G", "D"), ("VSS", "VDD", "DT")),
    "switch_swap": (("A", "S", "P"), ("A", "SB", "N"), ("B", "SB", "P"), ("B", "S", "N")),
}


@dataclass(frozen=True)
class Params:
    kit: str
    model: str
    w: float
    l: float
    nf: int

    def check(self, kit):
        check_device(kit, self, "nmos", "switch")
        if self.nf != 1:
            raise ValueError(f"the switch cells are wired for one finger, not nf = {self.nf}")

    def device(self):
        name = f"nfet_w{self.w:g}_l{self.l:g}".replace(".", "p")
        return Device(name, self.model, {"w": self.w, "l": self.l, "nf": self.nf, "guard": 1})


def read_params(path):
    table, kit, model, w, l = read_table(path, "switch")
    nf, = entries(path, "switch", table, ("device.nf",))
    if not whole(nf):
        raise ValueError(f"{path}: device.nf must be a whole number, not {nf!r}")
    return Params(kit, model, w, l, nf)


def default_table(kit_name):
    return Path(__file__).parent.parent / "sizing" / f"{kit_name}_switch.toml"


@dataclass
class Footprint:
    """Where the generated device keeps its ring and its met1 and li1 pads, in um about its centre."""

    ring: db.DBox
    tap: float
    metal: dict
    local: dict

    @property
    def pitch(self):
        return self.ring.width() - self.tap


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


def measure(kit, layout, cell):
    def region(name):
        number, datatype = kit.layers[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            raise ValueError(f"the generated device has no {name}")
        return db.Region(cell.begin_shapes_rec(index)).merged()

    dbu = layout.dbu
    tap = region("tap")
    outer = tap.bbox()
    holes = db.Region(outer) - tap
    if tap.count() != 1 or holes.count() != 1:
        raise ValueError("the generated device has no closed guard ring")
    inner = holes.bbox()
    ring = outer.to_dtype(dbu)
    local = region("li1")
    local_pads = [polygon.bbox().to_dtype(dbu) for polygon in local.each()
                  if polygon.bbox().inside(inner)]
    metal = [polygon.bbox().to_dtype(dbu) for polygon in region("met1").each()]
    return Footprint(ring, (inner.left - outer.left) * dbu, sides(metal, "met1"), sides(local_pads, "li1"))


class Row:
    """Copies of one generated device in one orientation, at the pitch where neighbouring guard
    rings share a side, and the wires a slot can get.

    The row starts and ends with a dummy, so that every switch has a device on both sides.
    """

    track_pitch = 0.62

    def __init__(self, canvas, cell, footprint, count):
        self.canvas = canvas
        self.footprint = footprint
        rules = canvas.kit.rules
        self.land = rules["via.size"] + 2 * rules["met1.via.enclosure"]
        self.xs = [index * footprint.pitch for index in range(count)]
        for x in self.xs:
            canvas.place(cell, x, 0.0)

        ring = footprint.ring
        metal = footprint.metal
        inner = ring.right - footprint.tap
        self.reach = canvas.kit.snap((metal["right"].right + inner) / 2)
        space = rules["met1.space"] - 1e-6
        if self.reach - self.land / 2 - metal["top"].right < space or \
                footprint.pitch - 2 * self.reach - self.land < space:
            raise ValueError("the generated device leaves no room for the wires beside its gate")
        self.top = ring.top
        self.bottom = ring.bottom

    def column(self, x, part):
        return x + {"left": -self.reach, "gate": 0.0, "right": self.reach}[part]

    def wire(self, x, part, end):
        """A met1 wire from one of the slot's pads, straight up or down to height end."""
        canvas = self.canvas
        half = self.land / 2
        column = self.column(x, part)
        if part == "gate":
            pad = self.footprint.metal["top" if end > 0 else "bottom"]
            start = pad.bottom if end > 0 else pad.top
            canvas.rect("met1", column - half, start, column + half, end)
            self.grow(x, self.footprint.metal["bottom" if end > 0 else "top"])
            return
        pad = self.footprint.metal[part]
        near = pad.left if part == "right" else pad.right
        canvas.rect("met1", x + near, pad.bottom, column + (half if part == "right" else -half), pad.top)
        canvas.rect("met1", column - half, pad.top if end < 0 else pad.bottom, column + half, end)

    def grow(self, x, pad):
        """Lengthen the gate pad that no wire leaves, away from the channel, to the least met1 area."""
        kit = self.canvas.kit
        height = kit.snap(kit.rules["met1.area"] / pad.width() + kit.rules["grid"])
        if height <= pad.height():
            return
        if pad.center().y > 0:
            self.canvas.rect("met1", x + pad.left, pad.bottom, x + pad.right, pad.bottom + height)
        else:
            self.canvas.rect("met1", x + pad.left, pad.top - height, x + pad.right, pad.top)

    def tie(self, x):
        """Short a dummy's diffusions and gate to its own ring in li1."""
        canvas = self.canvas
        local = self.footprint.local
        ring = self.footprint.ring
        half = canvas.kit.rules["li1.width"] / 2
        tap = self.footprint.tap
        for part, edge in (("left", ring.left + tap), ("right", ring.right - tap)):
            middle = local[part].center()
            canvas.rect("li1", x + edge, middle.y - half, x + middle.x, middle.y + half)
        gate = local["top"]
        canvas.rect("li1", x - half, gate.top, x + half, ring.top - tap)

    def strap(self, x):
        """met1 over a ring side that starts at x and runs up the row's height."""
        canvas = self.canvas
        rules = canvas.kit.rules
        tap = self.footprint.tap
        widen = rules["li1.licon.enclosure"]
        enclosure = rules["met1.mcon.enclosure"]
        canvas.rect("li1", x - widen, self.bottom, x + tap + widen, self.top)
        canvas.rect("met1", x - enclosure, self.bottom, x + tap + enclosure, self.top)
        size = rules["mcon.size"]
        middle = x + tap / 2
        canvas.cuts("mcon", middle - size / 2, self.bottom + tap, middle + size / 2, self.top - tap,
                    size, rules["mcon.space"])

    def track(self, net, xs, y):
        """A labelled met2 track at height y over the wires at xs."""
        half = self.land / 2
        for x in xs:
            self.canvas.via1(x, y)
        self.canvas.label(net, "met2", min(xs) - half, y - half, max(xs) + half, y + half)


def draw_twin(canvas, cell, footprint):
    """Dummy, switch, twin, dummy. Sources go down to a VSS rail on the rings, drains and gates up."""
    rules = canvas.kit.rules
    nets = [("VSS", "VSS", "VSS"), *slots["switch_twin"], ("VSS", "VSS", "VSS")]
    row = Row(canvas, cell, footprint, len(nets))
    ring = footprint.ring
    tap = footprint.tap
    top = row.top + 1.0
    enclosure = rules["met1.mcon.enclosure"]
    rail_top = row.bottom + tap + enclosure
    rail_bottom = row.bottom - 0.5

    # The dummies get the switches' wires too, so that D and DT both have a quiet neighbour on
    # each side (VDD or VSS).
    for index, (x, (_, gate, right)) in enumerate(zip(row.xs, nets)):
        row.wire(x, "left", rail_bottom)
        row.wire(x, "gate", top)
        row.wire(x, "right", top)
        if index in (0, len(nets) - 1):
            row.tie(x)
            continue
        for part, net in (("gate", gate), ("right", right)):
            column = row.column(x, part)
            canvas.label(net, "met1", column - row.land / 2, top - 0.5, column + row.land / 2, top)

    # VSS rail over the rings' bottom sides
    left = row.xs[0] + ring.left
    right = row.xs[-1] + ring.right
    canvas.rect("met1", left, rail_bottom, right, rail_top)
    widen = rules["li1.licon.enclosure"]
    canvas.rect("li1", left, row.bottom - widen, right, row.bottom + tap + widen)
    middle = row.bottom + tap / 2
    size = rules["mcon.size"]
    canvas.cuts("mcon", left + tap, middle - size / 2, right - tap, middle + size / 2, size, rules["mcon.space"])
    # The port sits halfway between the two sources' wires, so that both currents see the same
    # length of rail.
    centre = (row.column(row.xs[1], "left") + row.column(row.xs[2], "left")) / 2
    canvas.label("VSS", "met1", centre - 0.5, rail_bottom, centre + 0.5, rail_top)


def draw_swap(canvas, cell, footprint):
    """Four switches between two dummies. Diffusions go up to met2 tracks, gates down to theirs.

    A and B share the first track and have the same shape two slots apart, as do P and N one
    slot apart. P's wires reach as high as N's, past P's own track, so that both are equally
    long and each crosses the other's track once. The gates have the channel below to
    themselves, which keeps their coupling into A, B, P and N small.
    """
    row = Row(canvas, cell, footprint, len(slots["switch_swap"]) + 2)
    above = [row.top + 0.6 + index * Row.track_pitch for index in range(3)]
    below = [row.bottom - 0.6 - index * Row.track_pitch for index in range(2)]
    track_y = {"A": above[0], "B": above[0], "P": above[1], "N": above[2], "SB": below[0], "S": below[1]}
    half = row.land / 2

    pins = {}
    for x, (left, gate, right) in zip(row.xs[1:-1], slots["switch_swap"]):
        row.wire(x, "left", track_y[left] + half)
        row.wire(x, "right", track_y["N"] + half)
        row.wire(x, "gate", track_y[gate] - half)
        for part, net in (("left", left), ("gate", gate), ("right", right)):
            pins.setdefault(net, []).append(row.column(x, part))
    for net in ("A", "B", "P", "N", "SB", "S"):
        row.track(net, pins[net], track_y[net])

    # Unlike the twin's, these dummies get no wires: a VSS wire at the row's ends would load A
    # and N alone.
    for x in (row.xs[0], row.xs[-1]):
        row.tie(x)
        for side in ("top", "bottom"):
            row.grow(x, footprint.metal[side])
    for x, edge in ((row.xs[0], footprint.ring.left), (row.xs[-1], footprint.ring.right - footprint.tap)):
        row.strap(x + edge)
    edge = row.xs[0] + footprint.ring.left
    enclosure = canvas.kit.rules["met1.mcon.enclosure"]
    canvas.label("VSS", "met1", edge - enclosure, row.bottom, edge + footprint.tap + enclosure, row.top)


def build(kit, params, folder, names=cells):
    """Generate the device with Magic, then draw each cell into folder/NAME.gds."""
    params.check(kit)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise ValueError(f"no switch cell {', '.join(unknown)}; the cells are {', '.join(cells)}")
    folder = Path(folder)
    device_gds = generate(kit, params.device(), folder / "devices")
    paths = []
    for name in names:
        canvas = Canvas(kit, name)
        cell = canvas.import_cell(device_gds)
        footprint = measure(kit, canvas.layout, cell)
        (draw_twin if name == "switch_twin" else draw_swap)(canvas, cell, footprint)
        paths.append(canvas.write(folder / f"{name}.gds"))
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the reset switch with its twin, and the input-swap switches.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--params", default=None, help="device table, default hadtick/sizing/KIT_switch.toml")
    parser.add_argument("--out", default=None, help="output folder, default build/gds/KIT")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        params = read_params(args.params or default_table(args.kit))
        paths = build(kit, params, args.out or f"build/gds/{args.kit}")
    except (ValueError, RuntimeError) as error:
        print(f"switch: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
