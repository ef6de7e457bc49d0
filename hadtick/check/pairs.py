"""Matched MOS pairs, their dummies and the tap rings around them."""

import math
from collections import Counter, defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from hadtick.check import CheckError
from hadtick.check.arrays import best_first, difference, gap

# A side of the pair's box counts as shielded when taps beside it cover at least this share of
# its length, and tap shapes that shield this many sides without closing are an open ring.
side_share = 0.5
open_sides = 2


class Ties:
    """Whether a device with gate, diffusions and body nets is tied, and tied to its body."""

    @property
    def tied(self):
        return self.gate == self.diffusions[0] == self.diffusions[1]

    @property
    def dummy(self):
        return self.tied and self.gate == self.body


def bounds(outlines):
    """The box around (left, bottom, right, top) outlines."""
    return (min(box[0] for box in outlines), min(box[1] for box in outlines),
            max(box[2] for box in outlines), max(box[3] for box in outlines))


@dataclass
class Transistor(Ties):
    """One MOS device, from the layout (with a place) or from the schematic."""

    model: str
    width: float
    length: float
    gate: object
    # Source and drain in the schematic, either way round in the layout
    diffusions: tuple
    body: object
    centre: tuple = (0.0, 0.0)
    outline: tuple = (0.0, 0.0, 0.0, 0.0)
    name: str = ""
    # The schematic's subcircuit and instance path
    where: str = ""
    # Fingers of the schematic device this unit is one of
    fingers: int = 1

    @property
    def size(self):
        return (self.model, round(self.width, 3), round(self.length, 3))


@dataclass
class Pair:
    source: object
    body: object
    # Two (gate, drain, units) entries
    sides: list
    dummies: list = field(default_factory=list)

    @property
    def units(self):
        return [unit for *_, members in self.sides for unit in members]

    @property
    def size(self):
        return self.sides[0][2][0].size


def describe(size):
    model, width, length = size
    return f"{model} {width:g}/{length:g}"


def find_pairs(transistors, name=str):
    """Units of one size and body that share a source net and fall into exactly two sides,
    which differ in gate and in drain and hold two units or more each.

    The layout does not tell source from drain, so the schematic's devices are read the same
    way. Where two source nets could claim the same units, the one that takes more units wins,
    and between two that take as many, the first by name.
    """
    groups = defaultdict(list)
    for unit in transistors:
        if not unit.tied:
            groups[(unit.size, unit.body)].append(unit)

    candidates = []
    for (size, body), members in groups.items():
        touching = defaultdict(list)
        for unit in members:
            for net in set(unit.diffusions):
                touching[net].append(unit)
        for source, units in touching.items():
            sides = defaultdict(list)
            for unit in units:
                first, second = unit.diffusions
                sides[(unit.gate, second if first == source else first)].append(unit)
            if len(sides) != 2 or min(len(side) for side in sides.values()) < 2:
                continue
            (gate_a, drain_a), (gate_b, drain_b) = sides
            if gate_a == gate_b or drain_a == drain_b or source in (drain_a, drain_b):
                continue
            rank = (-len(units), str(size), name(body), name(source))
            candidates.append((rank, source, body, sides))

    found = []
    taken = set()
    for _, source, body, sides in sorted(candidates, key=lambda candidate: candidate[0]):
        units = [unit for side in sides.values() for unit in side]
        if any(id(unit) in taken for unit in units):
            continue
        taken.update(id(unit) for unit in units)
        ordered = sorted(sides.items(), key=lambda item: (name(item[0][0]), name(item[0][1])))
        found.append(Pair(source, body, [(gate, drain, side) for (gate, drain), side in ordered]))
    return found


def declare(transistors):
    """The schematic's pairs with their dummies, the dummies of no pair, and the devices tied
    on a net other than their body."""
    found = find_pairs(transistors)
    loose = []
    for unit in transistors:
        if not unit.dummy:
            continue
        owners = [pair for pair in found if pair.size == unit.size and pair.body == unit.body]
        if len(owners) > 1:
            raise CheckError(
                f"{unit.name}: a dummy of {describe(unit.size)} on {unit.body} that {len(owners)} pairs could own"
            )
        (owners[0].dummies if owners else loose).append(unit)
    off_body = [unit for unit in transistors if unit.tied and not unit.dummy]
    return found, loose, off_body


def claim_dummies(found, dummies, spacing):
    """Give each layout pair the dummies of its size and body that lie within spacing of it or
    of a dummy it already holds, and return the rest. The closest dummy and pair of all go first,
    so a dummy between two pairs joins the nearer one."""
    free = list(dummies)
    members = [list(pair.units) for pair in found]
    while True:
        best = None
        for dummy in free:
            for number, pair in enumerate(found):
                if dummy.size != pair.size or dummy.body != pair.body:
                    continue
                distance = min(gap(dummy.outline, member.outline) for member in members[number])
                if distance >= spacing:
                    continue
                key = (distance, dummy.centre[1], dummy.centre[0], number)
                if best is None or key < best[0]:
                    best = (key, dummy, number)
        if best is None:
            return free
        _, dummy, number = best
        found[number].dummies.append(dummy)
        members[number].append(dummy)
        free.remove(dummy)


def out_of_order(pair, tolerance):
    """Units whose point reflection about the pair's centre misses every unit of their side."""
    units = pair.units
    centre_x = sum(unit.centre[0] for unit in units) / len(units)
    centre_y = sum(unit.centre[1] for unit in units) / len(units)
    faults = []
    for *_, side in pair.sides:
        for unit in side:
            image = (2 * centre_x - unit.centre[0], 2 * centre_y - unit.centre[1])
            if not any(math.dist(image, other.centre) <= tolerance + 1e-9 for other in side):
                faults.append(unit)
    return faults


def label(net, names):
    return "/".join(sorted(names.get(net, ()))) or "?"


def side_map(wanted, have, names):
    """Which layout side stands for which schematic side: the one whose labels agree with more
    of the schematic's names, then the one with fewer units apart.

    Returns the layout sides in the schematic's order, the names that agree and the units apart.
    """
    choices = []
    for order in ((0, 1), (1, 0)):
        sides = [have.sides[index] for index in order]
        agree = int(wanted.source in names.get(have.source, ()))
        apart = 0
        for (gate, drain, members), (found_gate, found_drain, found) in zip(wanted.sides, sides):
            agree += int(gate in names.get(found_gate, ())) + int(drain in names.get(found_drain, ()))
            apart += abs(len(members) - len(found))
        choices.append(((-agree, apart, order), sides, agree, apart))
    _, sides, agree, apart = min(choices, key=lambda choice: choice[0])
    return sides, agree, apart


# The tap that guards each polarity's body
ring_kinds = {"p": "ntap", "n": "ptap"}


@dataclass
class Rings:
    """The tap rings around one footprint, judged against the body they guard."""

    # Notes on the closed rings of the body's tap type on the body's net
    closed: list
    # Notes on closed rings of another tap type or on another net, between the body and its guard
    wrong: list
    # Sides that tap shapes other than closed rings shield
    shield: int
    # Notes on closed rings of another type or net outside the innermost right one, as a second
    # guard ring is drawn
    outer: list = field(default_factory=list)

    @property
    def open(self):
        return bool(self.wrong) or self.shield >= open_sides


class Taps:
    """The merged tap shapes of a cell, and the rings they form around a footprint.

    A closed ring is a tap polygon whose filled outline holds every unit and dummy of the pair
    while none of them touches the tap itself, so a ring of several holes (one per unit) counts
    as well. It counts only when it is wholly of the tap type that guards the body (ntap for the
    n-well of pMOS, ptap for nMOS) and lies on the body's net. A closed ring of another type or
    net is an open ring when no right ring surrounds the body, or when it lies inside the
    innermost right one. Outside a right ring it is a second guard ring (a ptap ring around a
    pMOS circuit's ntap ring, say) and is only noted.

    An open ring is also a set of tap shapes, none of them a closed ring around the pair, that
    lie within reach of the box around the pair's units and dummies and cover at least half the
    length of two or more of its sides. Inside a closed ring only the shapes within that ring are
    looked at, so that the taps of the next circuit over do not count. A ring with a gap or with
    one side missing is open, and so are two strips on opposite sides and an L of two strips,
    while a single strip beside the pair is not a ring at all. A shape that reaches into the box
    counts only when it spans the whole box, as a ring cut open does when tap strips run between
    the units, so that the tap ring of each unit's own device is left alone.
    """

    def __init__(self, reading, reach):
        if reach <= 0:
            raise CheckError(f"the ring reach must be positive, not {reach:g} um")
        self.dbu = reading.dbu
        self.reach = reach
        self.polygons = [db.Region(polygon) for polygon in reading.flat(reading.stack["ring"]).each()]
        self.extractor = reading.extractor
        self.tap = reading.regions[reading.stack["ring"]]
        self.kinds = {kind: reading.regions[kind] for kind in ring_kinds.values()}
        self.names = reading.names
        self.models = reading.kit.transistors

    def polarity(self, size):
        """"p" or "n" for a transistor size (model, w, l)."""
        if size[0] not in self.models:
            raise CheckError(f"no polarity for the transistor model {size[0]}")
        return self.models[size[0]][0]

    def around(self, outlines, kind, body):
        """The rings around the outlines, for a body of tap kind ("ntap" or "ptap") on net body."""
        if kind not in self.kinds:
            raise CheckError(f"no ring of kind {kind!r}; the kinds are {', '.join(sorted(self.kinds))}")
        footprint = db.Region()
        for left, bottom, right, top in outlines:
            footprint.insert(db.DBox(left, bottom, right, top).to_itype(self.dbu))
        footprint.merge()
        box = footprint.bbox()

        closed = []
        for index, polygon in enumerate(self.polygons):
            if (footprint - polygon.hulls()).is_empty() and (footprint & polygon).is_empty():
                closed.append(index)

        reach = round(self.reach / self.dbu)
        near = db.Region(box.enlarged(reach, reach))
        inside = None
        if closed:
            innermost = min(closed, key=lambda index: (self.polygons[index].hulls().area(), index))
            inside = self.polygons[innermost].hulls()
        loose = db.Region()
        for index, polygon in enumerate(self.polygons):
            if index in closed or polygon.interacting(near).is_empty():
                continue
            if not polygon.overlapping(db.Region(box)).is_empty() and not box.inside(polygon.bbox()):
                continue
            if inside is not None and not (polygon - inside).is_empty():
                continue
            loose += polygon

        # Judged from the body outwards
        good, wrong, outer = [], [], []
        for index in sorted(closed, key=lambda index: (self.polygons[index].hulls().area(), index)):
            polygon = self.polygons[index]
            net = self.net(polygon)
            types = [name for name, region in self.kinds.items() if (polygon - region).is_empty()]
            note = self.note(polygon, net, types)
            if types == [kind] and net is not None and net.cluster_id == body:
                good.append(note)
            else:
                (outer if good else wrong).append(note)
        return Rings(good, wrong, shielded(loose, box, reach), outer)

    def net(self, polygon):
        piece = next(polygon.decompose_trapezoids_to_region().each()).bbox().center()
        return self.extractor.probe_net(self.tap, piece.to_dtype(self.dbu))

    def note(self, polygon, net, types):
        box = polygon.bbox()
        where = f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f})"
        kind = types[0] if len(types) == 1 else "mixed tap"
        return f"closed {kind} ring at {where} on {label(net.cluster_id, self.names) if net else '?'}"


def shielded(taps, box, reach):
    """How many sides of box have taps beside them, within reach, along half their length or more."""
    strips = (
        (db.Box(box.left - reach, box.bottom, box.left, box.top), 1),
        (db.Box(box.right, box.bottom, box.right + reach, box.top), 1),
        (db.Box(box.left, box.bottom - reach, box.right, box.bottom), 0),
        (db.Box(box.left, box.top, box.right, box.top + reach), 0),
    )
    count = 0
    for strip, axis in strips:
        spans = []
        for polygon in (taps & db.Region(strip)).each():
            piece = polygon.bbox()
            spans.append((piece.left, piece.right) if axis == 0 else (piece.bottom, piece.top))
        covered = 0
        reached = None
        for start, end in sorted(spans):
            if reached is not None and start < reached:
                start = reached
            if end > start:
                covered += end - start
                reached = end
        length = strip.width() if axis == 0 else strip.height()
        if covered >= side_share * length:
            count += 1
    return count


def check(found, names, declared, taps, spacing=20.0, tolerance=0.01):
    """Match the layout's pairs to the schematic's and check each one found.

    Returns the figures and the notes that explain them.
    """
    figures = {"pairs_checked": 0, "centroid_faults": 0, "dummy_mismatch": 0, "rings_found": 0, "open_rings": 0}
    notes = []
    wanted_pairs, wanted_loose, off_body = declare(declared)
    have_pairs = find_pairs(found, name=lambda net: label(net, names))
    have_loose = claim_dummies(have_pairs, [unit for unit in found if unit.dummy], spacing)

    # A declared pair takes a layout pair of its size, the one whose labels agree most, then the
    # closest in units and dummies. The best match of all goes first, so neither list's order decides.
    choices = []
    for number, wanted in enumerate(wanted_pairs):
        for index, have in enumerate(have_pairs):
            if have.size != wanted.size:
                continue
            _, agree, apart = side_map(wanted, have, names)
            rank = (-agree, apart, abs(len(have.dummies) - len(wanted.dummies)), index, number)
            choices.append((rank, number, index))
    matched = best_first(choices)

    for number, wanted in enumerate(wanted_pairs):
        title = f"{common_place(wanted.units)} pair {describe(wanted.size)}"
        index = matched.get(number)
        if index is None:
            figures["centroid_faults"] += 1
            figures["dummy_mismatch"] += len(wanted.dummies)
            notes.append(f"{title}: not found in the layout (no pair of {len(wanted.units)} units of this size)")
            continue

        have = have_pairs[index]
        sides, _, apart = side_map(wanted, have, names)
        faulty = out_of_order(have, tolerance)
        kind = ring_kinds[taps.polarity(have.size)]
        rings = taps.around([unit.outline for unit in have.units + have.dummies], kind, have.body)
        closed, shield = rings.closed, rings.shield
        dummies_apart = abs(len(have.dummies) - len(wanted.dummies))
        is_open = rings.open

        figures["pairs_checked"] += 1
        figures["centroid_faults"] += len(faulty) + apart
        figures["dummy_mismatch"] += dummies_apart
        figures["rings_found"] += len(closed)
        figures["open_rings"] += int(is_open)

        counts = " and ".join(
            f"{label(gate, names)}-{label(drain, names)} {len(members)} (schematic {len(wanted_side[2])})"
            for (gate, drain, members), wanted_side in zip(sides, wanted.sides)
        )
        notes.append(
            f"{title}: {len(have.units)} units at {place(have.units)} with source {label(have.source, names)}, "
            f"sides {counts}, {len(have.dummies)} dummies (schematic {len(wanted.dummies)}), "
            f"{len(faulty)} out of order, {plural(len(closed), 'closed ring')}, "
            f"{'an open ring' if is_open else 'no open ring'} ({shield} sides shielded by other taps)"
        )
        notes.extend(f"  {note}" for note in closed)
        notes.extend(f"  {note}, not the {kind} on the body {label(have.body, names)}" for note in rings.wrong)
        notes.extend(f"  {note}, a second ring outside the {kind} on the body" for note in rings.outer)
        for unit in faulty:
            side = next(entry for entry in have.sides if unit in entry[2])
            notes.append(
                f"  out of order: {label(side[0], names)}-{label(side[1], names)} unit "
                f"at ({unit.centre[0]:.3f}, {unit.centre[1]:.3f})"
            )

    # Dummies of no pair, found against declared, and the layout's pairs that no schematic pair took
    for index, have in enumerate(have_pairs):
        if index in matched.values():
            continue
        have_loose += have.dummies
        notes.append(
            f"undeclared pair of {len(have.units)} units of {describe(have.size)} at {place(have.units)} "
            f"with source {label(have.source, names)}, not checked"
        )
    found_sizes = Counter(unit.size for unit in have_loose)
    wanted_sizes = Counter(unit.size for unit in wanted_loose)
    figures["dummy_mismatch"] += difference(found_sizes, wanted_sizes)
    for size in sorted(set(found_sizes) | set(wanted_sizes)):
        if found_sizes[size] != wanted_sizes[size]:
            notes.append(
                f"{found_sizes[size]} dummies of {describe(size)} outside every pair where the schematic "
                f"has {wanted_sizes[size]}"
            )
    for unit in off_body:
        notes.append(f"{unit.name} is tied to {unit.gate} in the schematic, off its body {unit.body}")
    for unit in found:
        if unit.tied and not unit.dummy:
            notes.append(
                f"tied to {label(unit.gate, names)}, which is not its body: {describe(unit.size)} "
                f"at ({unit.centre[0]:.3f}, {unit.centre[1]:.3f})"
            )
    return figures, notes


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def common_place(units):
    places = sorted({unit.where for unit in units})
    return places[0] if len(places) == 1 else "several subcircuits"


def place(units):
    left = min(unit.outline[0] for unit in units)
    bottom = min(unit.outline[1] for unit in units)
    return f"({left:.3f}, {bottom:.3f})"


def transistors_of(reading):
    """Every transistor the extractor found, with its terminal nets, gate centre and the
    outline of its diffusion."""
    dbu = reading.dbu
    diffusion = reading.flat(reading.kit.diffusion)
    found = []
    for circuit in reading.extractor.netlist().each_circuit():
        for device in circuit.each_device():
            nets = {}
            for terminal in ("S", "G", "D", "B"):
                net = device.net_for_terminal(terminal)
                if net is None:
                    raise CheckError(f"a {device.device_class().name} has no net on its {terminal} terminal")
                nets[terminal] = net.cluster_id
            gate = db.Box()
            for region in reading.extractor.shapes_of_terminal(device.terminal_ref("G")).values():
                gate += region.bbox()
            if gate.empty():
                raise CheckError(f"a {device.device_class().name} has no gate shape")
            outline = db.Box(gate)
            for polygon in diffusion.interacting(db.Region(gate)).each():
                outline += polygon.bbox()
            centre = gate.center()
            found.append(Transistor(
                device.device_class().name,
                device.parameter("W"),
                device.parameter("L"),
                nets["G"],
                (nets["S"], nets["D"]),
                nets["B"],
                centre=(centre.x * dbu, centre.y * dbu),
                outline=(outline.left * dbu, outline.bottom * dbu, outline.right * dbu, outline.top * dbu),
            ))
    return found
