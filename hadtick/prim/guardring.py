"""Closed guard rings of substrate taps (ptap) or n-well taps (ntap), contacted up to metal 1."""

import math
from dataclasses import dataclass

from hadtick import kit as kits

kinds = ("ptap", "ntap")


@dataclass(frozen=True)
class Outline:
    """Boxes (x1, y1, x2, y2) of one ring: everything it draws, the tap's outer and inner edges, and
    the box left free for devices."""

    outer: tuple
    tap: tuple
    hole: tuple
    free: tuple


def check_kind(kind):
    if kind not in kinds:
        raise ValueError(f"a guard ring is one of {', '.join(kinds)}, not {kind!r}")


def tap_width(kit):
    return kit.rules["contact.size"] + 2 * kit.rules["tap.contact.enclosure"]


def edge(kit, kind):
    """From the ring's outer edge in to its tap: the implant, and for ntap the n-well around it."""
    check_kind(kind)
    rules = kit.rules
    tap = kits.tap(kit, kind)
    margins = [0.0]
    if tap["implant"]:
        margins.append(rules["implant.tap.enclosure"])
    if tap["well"]:
        margins.append(rules["well.tap.enclosure"])
    return max(margins)


def clearance(kit):
    """From the tap's inner edge to anything of a device inside, its implant and well included."""
    rules = kit.rules
    return max(rules["tap.diffusion.space"], kits.metal_rules(kit, 0)["space"], kits.metal_rules(kit, 1)["space"],
               rules["ptap.well.space"])


def thickness(kit, kind):
    return kit.snap(edge(kit, kind) + tap_width(kit) + clearance(kit))


def shrink(box, margin):
    x1, y1, x2, y2 = box
    return (x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def outline(kit, outer, kind):
    """The boxes of a ring whose outer edge is on outer, before they are put on the grid."""
    tap = shrink(outer, edge(kit, kind))
    hole = shrink(tap, tap_width(kit))
    free = shrink(hole, clearance(kit))
    if kit.snap(free[2]) <= kit.snap(free[0]) or kit.snap(free[3]) <= kit.snap(free[1]):
        raise ValueError(f"a {kind} ring with its outer edge on {tuple(outer)} leaves no room inside")
    return Outline(tuple(outer), tap, hole, free)


def around(kit, box, kind):
    """The outer edge of a ring that leaves box free for devices, put on the grid outwards."""
    step = kit.rules["grid"]
    x1, y1, x2, y2 = shrink(box, -thickness(kit, kind))
    lower = [kit.snap(math.floor(value / step + 1e-6) * step) for value in (x1, y1)]
    upper = [kit.snap(math.ceil(value / step - 1e-6) * step) for value in (x2, y2)]
    return (lower[0], lower[1], upper[0], upper[1])


def draw(canvas, outer, kind="ntap", net=None):
    """Draw a ring into the canvas's top cell with its outer edge on outer, and return its Outline.

    Each layer is four overlapping sides, so that tap, implant, metal 0 and metal 1 each merge
    into one closed loop. The ntap ring's n-well covers the whole outer box.
    """
    kit = canvas.kit
    rules = kit.rules
    shape = outline(kit, outer, kind)
    width = tap_width(kit)
    tap = kits.tap(kit, kind)
    enclosure = rules["implant.tap.enclosure"]
    x1, y1, x2, y2 = shape.tap
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]

    if tap["well"]:
        canvas.rect(tap["well"], *shape.outer)
    for sx1, sy1, sx2, sy2 in sides:
        canvas.rect(tap["layer"], sx1, sy1, sx2, sy2)
        if tap["implant"]:
            canvas.rect(tap["implant"], sx1 - enclosure, sy1 - enclosure, sx2 + enclosure, sy2 + enclosure)
        canvas.rect(canvas.metal(0), sx1, sy1, sx2, sy2)
        canvas.rect(canvas.metal(1), sx1, sy1, sx2, sy2)

    # Cuts stop short of the corners, where they would crowd the crossing side's cuts
    margin = width + 0.2
    for index, (sx1, sy1, sx2, sy2) in enumerate(sides):
        if index < 2:
            sx1, sx2 = sx1 + margin, sx2 - margin
        else:
            sy1, sy2 = sy1 + margin, sy2 - margin
        canvas.cuts(kit.contact, sx1, sy1, sx2, sy2, rules["contact.size"], rules["contact.space"])
        cut = kits.cut_rules(kit, 0)
        canvas.cuts(kits.cut(kit, 0, 1), sx1, sy1, sx2, sy2, cut["size"], cut["space"])

    if net is not None:
        canvas.label(net, 1, *sides[0])
    return shape


def ring(canvas, box, kind="ntap", net=None):
    """Draw a ring around box, which must hold every shape of the devices inside, and return the
    inner box that is free for devices (box itself, or a little more where box is off the grid)."""
    kit = canvas.kit
    return tuple(kit.snap(value) for value in draw(canvas, around(kit, box, kind), kind, net).free)
