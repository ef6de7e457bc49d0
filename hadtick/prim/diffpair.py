"""Differential pair: pMOS units of two groups in one common-centroid row inside an n-well guard ring.

Every unit has its source on the left and its drain on the right. The A units are wired to tracks
below the row and the B units to the mirror image of those tracks above it, and every source
reaches a source track on both sides, so the two drains see the same wire load. Each wire runs
out to the outermost track of its side. The n-well and the ring are the body, and the dummies are
tied to the ring and carry the sources' wires so that the end units have the same neighbours as
the rest.
"""

from dataclasses import dataclass

import klayout.db as db

from hadtick import kit as kits
from hadtick.device import pieces
from hadtick.layout.patterns import common_centroid
from hadtick.prim import guardring

pad_metal, track_metal = 1, 2
pads = {"left": "SD0", "right": "SD1", "top": "GT0", "bottom": "GB0"}
wired = {"A": "below", "B": "above"}
track_pitch = 0.62
track_gap = 0.6


def order(units, dummies):
    """Unit kinds from left to right: "A", "B" or "dummy"."""
    return ["dummy"] * dummies + common_centroid(units) + ["dummy"] * dummies


@dataclass
class Footprint:
    """The unit about its centre: the box of all its layers, its diffusion and implant, and its
    pads (gate above and below, source left, drain right)."""

    extent: db.DBox
    diff: db.DBox
    implant: db.DBox
    pads: dict


def footprint_of(canvas, unit):
    """The Footprint of a pMOS DeviceCell with one finger and gate contacts above and below."""
    kit = canvas.kit
    if set(unit.ports) != set(pads.values()) or unit.body is None:
        raise ValueError(f"{unit.name}: the pair is wired for one finger a unit with gate contacts above and "
                         f"below, not ports {', '.join(sorted(unit.ports))}")
    if any(unit.ports[name][0] != pad_metal for name in pads.values()):
        raise ValueError(f"{unit.name}: the pair's units must have their pads on metal {pad_metal}")
    implants = pieces(kit, unit.cell, kit.implants["p"])
    if len(implants) != 1:
        raise ValueError(f"{unit.name}: the unit has {len(implants)} p implants, not one")
    return Footprint(unit.cell.dbbox(), unit.body, implants[0], {side: unit.ports[name][1] for side, name in pads.items()})


class Row:
    """Unit centres, wire columns and track heights. The pitch leaves the metal space between the
    wires that pass beside the gate pads, and the diffusion space between units."""

    def __init__(self, canvas, footprint, kinds):
        kit = canvas.kit
        rules = kit.rules
        space = kits.metal_rules(kit, pad_metal)["space"]
        self.pads = footprint.pads
        self.land = canvas.land(pad_metal, track_metal)[0]
        self.reach = kit.snap(max(self.pads["bottom"].right, self.pads["top"].right) + space + self.land / 2)
        wires = 2 * (self.reach + self.land / 2) + space
        diffusions = footprint.diff.width() + rules["tap.diffusion.space"]
        self.pitch = kit.snap(max(wires, diffusions) + rules["grid"] / 2)
        offset = (len(kinds) - 1) / 2
        self.xs = [kit.snap((index - offset) * self.pitch) for index in range(len(kinds))]
        self.heights = {
            "below": [self.pads["bottom"].bottom - track_gap - index * track_pitch for index in range(3)],
            "above": [self.pads["top"].top + track_gap + index * track_pitch for index in range(3)],
        }
        self.ends = {"below": min(self.heights["below"]) - self.land / 2,
                     "above": max(self.heights["above"]) + self.land / 2}


def draw(canvas, unit, units, dummies, groups, source="S", body="B"):
    """Place and wire a row of units of each group between dummies, ring it, and return the row's
    kinds.

    unit is a pMOS DeviceCell of one finger, groups maps A and B to the (gate, drain) nets of
    their units, and source and body name the shared source and the n-well with its ring.
    """
    kit = canvas.kit
    kinds = order(units, dummies)
    if set(groups) != set(wired):
        raise ValueError(f"the pair has the groups {', '.join(wired)}, not {', '.join(map(str, groups))}")
    tracks = {side: (groups[kind][0], source, groups[kind][1]) for kind, side in wired.items()}
    footprint = footprint_of(canvas, unit)
    row = Row(canvas, footprint, kinds)
    pads = row.pads
    half = row.land / 2
    bottom, top = row.ends["below"], row.ends["above"]
    metal = canvas.metal(pad_metal)

    for x in row.xs:
        canvas.place(unit.cell, x, 0.0)

    # One implant over the whole row, because the gaps between the units' own implants are narrower
    # than the implant spacing rule
    implant = footprint.implant
    canvas.rect(kit.implants["p"], row.xs[0] + implant.left, implant.bottom, row.xs[-1] + implant.right, implant.top)

    # Sources, and the dummies' copies of them, run to both sides
    vias = {}
    for x, kind in zip(row.xs, kinds):
        columns = [-row.reach, row.reach] if kind == "dummy" else [-row.reach]
        for column in columns:
            canvas.rect(metal, x + column - half, bottom, x + column + half, top)
        if kind != "dummy":
            for side in ("below", "above"):
                vias.setdefault((side, source), []).append(x - row.reach)

    # Gates and drains run to their own side
    for x, kind in zip(row.xs, kinds):
        if kind == "dummy":
            continue
        gate, drain = groups[kind]
        side = wired[kind]
        column = x + row.reach
        if side == "below":
            canvas.rect(metal, column - half, bottom, column + half, pads["right"].top)
            canvas.rect(metal, x - half, bottom, x + half, pads["bottom"].top)
        else:
            canvas.rect(metal, column - half, pads["right"].bottom, column + half, top)
            canvas.rect(metal, x - half, pads["top"].bottom, x + half, top)
        vias.setdefault((side, drain), []).append(column)
        vias.setdefault((side, gate), []).append(x)

    # Dummies: gate and both diffusions on one bar
    dummies_x = [x for x, kind in zip(row.xs, kinds) if kind == "dummy"]
    for x in dummies_x:
        canvas.rect(metal, x + pads["left"].left, pads["left"].top, x + pads["right"].right, pads["top"].top)

    content = db.DBox()
    content += footprint.extent.moved(row.xs[0], 0.0)
    content += footprint.extent.moved(row.xs[-1], 0.0)
    content += db.DBox(row.xs[0] - row.reach - half, bottom, row.xs[-1] + row.reach + half, top)
    outer = guardring.around(kit, (content.left, content.bottom, content.right, content.top), "ntap")
    hole = guardring.outline(kit, outer, "ntap").hole

    # Dummies reach the ring's sides on a strap across the row's ends
    strap = 0.5
    left = [x for x in dummies_x if x < 0]
    right = [x for x in dummies_x if x > 0]
    if left:
        canvas.rect(metal, hole[0], -strap / 2, max(left) + row.reach + half, strap / 2)
    if right:
        canvas.rect(metal, min(right) - row.reach - half, -strap / 2, hole[2], strap / 2)

    guardring.draw(canvas, outer, "ntap", body)

    # Tracks run across the ring so that the level above can reach them from either side
    for side, names in tracks.items():
        for net, y in zip(names, row.heights[side]):
            for x in vias.get((side, net), []):
                canvas.via(x, y, pad_metal, track_metal)
            canvas.rect(canvas.metal(track_metal), outer[0], y - half, outer[2], y + half)
            if side == "below" or net != source:
                canvas.label(net, track_metal, outer[0], y - half, outer[0] + 1.0, y + half)
    return kinds
