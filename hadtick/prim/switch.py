"""Rows of one-finger switches, each in its own guard ring, with a tied dummy at both ends: a pair
whose sources share a rail, and a set whose diffusions and gates leave on tracks."""

from dataclasses import dataclass

from hadtick import kit as kits

local_metal, pad_metal, track_metal = 0, 1, 2
pads = {"left": "SD0", "right": "SD1", "top": "GT0", "bottom": "GB0"}


@dataclass
class Footprint:
    """Where the device keeps its ring and its pads on metals 1 and 0, in um about its centre."""

    ring: object
    tap: float
    metal: dict
    local: dict

    @property
    def pitch(self):
        return self.ring.width() - self.tap


def footprint_of(unit):
    """The Footprint of a transistor DeviceCell with one finger, gate contacts above and below, and
    its own ring."""
    if unit.ring is None:
        raise ValueError(f"{unit.name}: a switch row needs a transistor in its own guard ring")
    if set(unit.ports) != set(pads.values()):
        raise ValueError(f"{unit.name}: the switch rows are wired for one finger with gate contacts above and "
                         f"below, not ports {', '.join(sorted(unit.ports))}")
    for side, name in pads.items():
        if unit.ports[name][0] != pad_metal or unit.local.get(name, (None,))[0] != local_metal:
            raise ValueError(f"{unit.name}: the {side} pad must be on metal {pad_metal} over a pad on "
                             f"metal {local_metal}")
    return Footprint(unit.ring.outer, unit.ring.width, {side: unit.ports[name][1] for side, name in pads.items()},
                     {side: unit.local[name][1] for side, name in pads.items()})


class Row:
    """Copies of one device in one orientation, at the pitch where neighbouring guard rings share a
    side, and the wires a slot can get.

    The row starts and ends with a dummy, so that every switch has a device on both sides.
    """

    track_pitch = 0.62

    def __init__(self, canvas, cell, footprint, count):
        self.canvas = canvas
        self.footprint = footprint
        kit = canvas.kit
        self.land = canvas.land(pad_metal, track_metal)[0]
        self.xs = [index * footprint.pitch for index in range(count)]
        for x in self.xs:
            canvas.place(cell, x, 0.0)

        ring = footprint.ring
        metal = footprint.metal
        inner = ring.right - footprint.tap
        self.reach = kit.snap((metal["right"].right + inner) / 2)
        space = kits.metal_rules(kit, pad_metal)["space"] - 1e-6
        if self.reach - self.land / 2 - metal["top"].right < space or \
                footprint.pitch - 2 * self.reach - self.land < space:
            raise ValueError("the generated device leaves no room for the wires beside its gate")
        self.top = ring.top
        self.bottom = ring.bottom

    def column(self, x, part):
        return x + {"left": -self.reach, "gate": 0.0, "right": self.reach}[part]

    def wire(self, x, part, end):
        """A wire from one of the slot's pads, straight up or down to height end."""
        canvas = self.canvas
        metal = canvas.metal(pad_metal)
        half = self.land / 2
        column = self.column(x, part)
        if part == "gate":
            pad = self.footprint.metal["top" if end > 0 else "bottom"]
            start = pad.bottom if end > 0 else pad.top
            canvas.rect(metal, column - half, start, column + half, end)
            self.grow(x, self.footprint.metal["bottom" if end > 0 else "top"])
            return
        pad = self.footprint.metal[part]
        near = pad.left if part == "right" else pad.right
        canvas.rect(metal, x + near, pad.bottom, column + (half if part == "right" else -half), pad.top)
        canvas.rect(metal, column - half, pad.top if end < 0 else pad.bottom, column + half, end)

    def grow(self, x, pad):
        """Lengthen the gate pad that no wire leaves, away from the channel, to the least metal area."""
        kit = self.canvas.kit
        metal = self.canvas.metal(pad_metal)
        height = kit.snap(kits.metal_rules(kit, pad_metal)["area"] / pad.width() + kit.rules["grid"])
        if height <= pad.height():
            return
        if pad.center().y > 0:
            self.canvas.rect(metal, x + pad.left, pad.bottom, x + pad.right, pad.bottom + height)
        else:
            self.canvas.rect(metal, x + pad.left, pad.top - height, x + pad.right, pad.top)

    def tie(self, x):
        """Short a dummy's diffusions and gate to its own ring on metal 0."""
        canvas = self.canvas
        metal = canvas.metal(local_metal)
        local = self.footprint.local
        ring = self.footprint.ring
        half = kits.metal_rules(canvas.kit, local_metal)["width"] / 2
        tap = self.footprint.tap
        for part, edge in (("left", ring.left + tap), ("right", ring.right - tap)):
            middle = local[part].center()
            canvas.rect(metal, x + edge, middle.y - half, x + middle.x, middle.y + half)
        gate = local["top"]
        canvas.rect(metal, x - half, gate.top, x + half, ring.top - tap)

    def strap(self, x):
        """Metal 0 and 1 over a ring side that starts at x and runs up the row's height."""
        canvas = self.canvas
        kit = canvas.kit
        tap = self.footprint.tap
        widen = kit.rules["metal0.contact.enclosure"]
        cut = kits.cut_rules(kit, local_metal)
        canvas.rect(canvas.metal(local_metal), x - widen, self.bottom, x + tap + widen, self.top)
        canvas.rect(canvas.metal(pad_metal), x - cut["above"], self.bottom, x + tap + cut["above"], self.top)
        size = cut["size"]
        middle = x + tap / 2
        canvas.cuts(kits.cut(kit, local_metal, pad_metal), middle - size / 2, self.bottom + tap, middle + size / 2,
                    self.top - tap, size, cut["space"])

    def track(self, net, xs, y):
        """A labelled track at height y over the wires at xs."""
        half = self.land / 2
        for x in xs:
            self.canvas.via(x, y, pad_metal, track_metal)
        self.canvas.label(net, track_metal, min(xs) - half, y - half, max(xs) + half, y + half)


def draw_twin(canvas, unit, slots, rail="VSS"):
    """Dummy, the switches of slots, dummy. Sources go down to a rail on the rings, drains and gates up.

    Each slot names the nets of its left diffusion, gate and right diffusion, and every left
    diffusion is on the rail.
    """
    strays = [left for left, _, _ in slots if left != rail]
    if not slots or strays:
        raise ValueError(f"every switch of the pair has its left diffusion on {rail}, not {', '.join(strays) or 'none'}")
    kit = canvas.kit
    footprint = footprint_of(unit)
    cut = kits.cut_rules(kit, local_metal)
    nets = [(rail, rail, rail), *slots, (rail, rail, rail)]
    row = Row(canvas, unit.cell, footprint, len(nets))
    ring = footprint.ring
    tap = footprint.tap
    top = row.top + 1.0
    rail_top = row.bottom + tap + cut["above"]
    rail_bottom = row.bottom - 0.5

    # The dummies get the switches' wires too, so that every drain has a quiet neighbour on each
    # side (a gate tied to a supply, or the rail).
    for index, (x, (_, gate, right)) in enumerate(zip(row.xs, nets)):
        row.wire(x, "left", rail_bottom)
        row.wire(x, "gate", top)
        row.wire(x, "right", top)
        if index in (0, len(nets) - 1):
            row.tie(x)
            continue
        for part, net in (("gate", gate), ("right", right)):
            column = row.column(x, part)
            canvas.label(net, pad_metal, column - row.land / 2, top - 0.5, column + row.land / 2, top)

    # rail over the rings' bottom sides
    left = row.xs[0] + ring.left
    right = row.xs[-1] + ring.right
    canvas.rect(canvas.metal(pad_metal), left, rail_bottom, right, rail_top)
    widen = kit.rules["metal0.contact.enclosure"]
    canvas.rect(canvas.metal(local_metal), left, row.bottom - widen, right, row.bottom + tap + widen)
    middle = row.bottom + tap / 2
    size = cut["size"]
    canvas.cuts(kits.cut(kit, local_metal, pad_metal), left + tap, middle - size / 2, right - tap, middle + size / 2,
                size, cut["space"])
    # The port sits halfway between the outer switches' source wires, so that both currents see the
    # same length of rail.
    centre = (row.column(row.xs[1], "left") + row.column(row.xs[-2], "left")) / 2
    canvas.label(rail, pad_metal, centre - 0.5, rail_bottom, centre + 0.5, rail_top)


def draw_swap(canvas, unit, slots, above, below, ring_net="VSS"):
    """The switches of slots between two dummies. Diffusions go up to tracks, gates down to theirs.

    Each slot names the nets of its left diffusion, gate and right diffusion. above and below
    list the tracks from the row outwards, each with the nets that share it. A left diffusion
    goes up to its own track, and every right diffusion's wire reaches the outermost track, past
    its own, so that the right nets' wires are equally long.
    """
    track_nets = [net for nets in (*above, *below) for net in nets]
    upper = {net for nets in above for net in nets}
    lower = {net for nets in below for net in nets}
    for left, gate, right in slots:
        if left not in upper or right not in upper or gate not in lower:
            raise ValueError(f"switch ({left}, {gate}, {right}) needs its diffusions on tracks above and its "
                             "gate on a track below")
    used = {net for slot in slots for net in slot}
    if not slots or len(set(track_nets)) != len(track_nets) or set(track_nets) != used:
        raise ValueError(f"the tracks carry {', '.join(track_nets)}, the switches {', '.join(sorted(used))}")
    footprint = footprint_of(unit)
    row = Row(canvas, unit.cell, footprint, len(slots) + 2)
    track_y = {}
    for index, nets in enumerate(above):
        for net in nets:
            track_y[net] = row.top + 0.6 + index * Row.track_pitch
    for index, nets in enumerate(below):
        for net in nets:
            track_y[net] = row.bottom - 0.6 - index * Row.track_pitch
    outermost = row.top + 0.6 + (len(above) - 1) * Row.track_pitch
    half = row.land / 2

    pins = {}
    for x, (left, gate, right) in zip(row.xs[1:-1], slots):
        row.wire(x, "left", track_y[left] + half)
        row.wire(x, "right", outermost + half)
        row.wire(x, "gate", track_y[gate] - half)
        for part, net in (("left", left), ("gate", gate), ("right", right)):
            pins.setdefault(net, []).append(row.column(x, part))
    for net in track_nets:
        row.track(net, pins[net], track_y[net])

    # Unlike the pair's, these dummies get no wires: a wire at the row's ends would load the end
    # switches' nets alone.
    for x in (row.xs[0], row.xs[-1]):
        row.tie(x)
        for side in ("top", "bottom"):
            row.grow(x, footprint.metal[side])
    for x, edge in ((row.xs[0], footprint.ring.left), (row.xs[-1], footprint.ring.right - footprint.tap)):
        row.strap(x + edge)
    edge = row.xs[0] + footprint.ring.left
    enclosure = kits.cut_rules(canvas.kit, local_metal)["above"]
    canvas.label(ring_net, pad_metal, edge - enclosure, row.bottom, edge + footprint.tap + enclosure, row.top)
