"""Ratioed current mirrors: stacks of series gates, their outputs, dummies and tap rings."""

import math
from collections import Counter, defaultdict
from dataclasses import dataclass, field

from hadtick.check import CheckError
from hadtick.check.arrays import best_first, difference
from hadtick.check.pairs import bounds, claim_dummies, common_place, describe, label, place, plural, ring_kinds


@dataclass
class Stack:
    """Equal transistors in series on one gate, joined by inner nets that touch nothing else."""

    transistors: list
    # The two nets at the chain's ends, which the layout does not tell apart
    ends: tuple

    @property
    def gate(self):
        return self.transistors[0].gate

    @property
    def body(self):
        return self.transistors[0].body

    @property
    def shape(self):
        return (*self.transistors[0].size, len(self.transistors))

    @property
    def centre(self):
        count = len(self.transistors)
        return (sum(unit.centre[0] for unit in self.transistors) / count,
                sum(unit.centre[1] for unit in self.transistors) / count)

    @property
    def outline(self):
        return bounds([unit.outline for unit in self.transistors])


@dataclass
class Mirror:
    gate: object
    supply: object
    body: object
    # Output net to its stacks, which the layout calls units
    outputs: dict
    dummies: list = field(default_factory=list)

    @property
    def units(self):
        return [stack for stacks in self.outputs.values() for stack in stacks]

    @property
    def transistors(self):
        return [unit for stack in self.units for unit in stack.transistors]

    @property
    def size(self):
        return self.units[0].transistors[0].size

    @property
    def shape(self):
        return self.units[0].shape

    @property
    def centre(self):
        return centroid(self.units)


def centroid(stacks):
    return (sum(stack.centre[0] for stack in stacks) / len(stacks),
            sum(stack.centre[1] for stack in stacks) / len(stacks))


def describe_shape(shape):
    model, width, length, gates = shape
    return f"{describe((model, width, length))} x{gates}"


def stacks_of(transistors, ports=()):
    """Series chains of transistors of one size, gate and body. A net joins two of them when it
    is a diffusion of exactly those two and no gate, body or port, so tied devices stand alone
    and drop out. A chain that closes on itself has no ends and is no stack."""
    holders = defaultdict(list)
    elsewhere = set(ports)
    for index, unit in enumerate(transistors):
        for net in unit.diffusions:
            holders[net].append(index)
        elsewhere.update((unit.gate, unit.body))

    def inner(net):
        members = holders[net]
        if len(members) != 2 or net in elsewhere or members[0] == members[1]:
            return False
        first, second = (transistors[index] for index in members)
        return first.size == second.size and first.gate == second.gate and first.body == second.body

    parent = list(range(len(transistors)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    links = {net for net in holders if inner(net)}
    for net in links:
        first, second = holders[net]
        parent[root(first)] = root(second)

    chains = defaultdict(list)
    for index, unit in enumerate(transistors):
        if not unit.tied:
            chains[root(index)].append(index)
    stacks = []
    for members in chains.values():
        ends = [net for index in members for net in transistors[index].diffusions if net not in links]
        if len(ends) != 2:
            continue
        stacks.append(Stack(ordered(members, transistors, holders, links, ends[0]), tuple(ends)))
    return stacks


def ordered(members, transistors, holders, links, start):
    """The chain's transistors from the end on net start to the other end."""
    left = set(members)
    index = next(index for index in members if start in transistors[index].diffusions)
    chain = []
    while True:
        chain.append(transistors[index])
        left.discard(index)
        following = [other for net in transistors[index].diffusions if net in links
                     for other in holders[net] if other in left]
        if not following:
            return chain
        index = following[0]


def find_mirrors(stacks, name=str):
    """Stacks of one shape, gate and body that share one end, the supply, and reach two or more
    nets at the other end, the outputs.

    Where two supply nets could claim the same stacks, the one that takes more stacks wins, and
    between two that take as many, the first by name and then by place.
    """
    groups = defaultdict(list)
    for stack in stacks:
        if stack.ends[0] != stack.ends[1]:
            groups[(stack.shape, stack.gate, stack.body)].append(stack)

    candidates = []
    for (shape, gate, body), members in groups.items():
        touching = defaultdict(list)
        for stack in members:
            for net in stack.ends:
                touching[net].append(stack)
        for supply, units in touching.items():
            outputs = defaultdict(list)
            for stack in units:
                first, second = stack.ends
                outputs[second if first == supply else first].append(stack)
            if len(outputs) < 2:
                continue
            corner = min(stack.centre for stack in units)
            rank = (-len(units), str(shape), name(gate), name(body), name(supply), corner)
            candidates.append((rank, gate, supply, body, outputs))

    found = []
    taken = set()
    for _, gate, supply, body, outputs in sorted(candidates, key=lambda candidate: candidate[0]):
        units = [stack for stacks in outputs.values() for stack in stacks]
        if any(id(stack) in taken for stack in units):
            continue
        taken.update(id(stack) for stack in units)
        ordered_outputs = sorted(outputs.items(), key=lambda item: (name(item[0]), centroid(item[1])))
        found.append(Mirror(gate, supply, body, dict(ordered_outputs)))
    return found


def declare(transistors, ports=()):
    """The schematic's mirrors, each with the tied devices of its size and body as dummies."""
    found = find_mirrors(stacks_of(transistors, ports))
    for unit in transistors:
        if not unit.tied:
            continue
        owners = [mirror for mirror in found if mirror.size == unit.size and mirror.body == unit.body]
        if len(owners) > 1:
            raise CheckError(
                f"{unit.name}: a dummy of {describe(unit.size)} on {unit.body} that {len(owners)} mirrors could own"
            )
        if owners:
            owners[0].dummies.append(unit)
    return found


def output_map(wanted, have, names):
    """Which layout output stands for which schematic output: the pairs whose labels agree
    first, then those closest in units, then by name and place, so neither list's order decides.

    Returns (schematic output, layout output) pairs, with None for an output of no partner, the
    names that agree and the units apart.
    """
    choices = []
    for output, members in wanted.outputs.items():
        for net, stacks in have.outputs.items():
            agree = int(output in names.get(net, ()))
            rank = (-agree, abs(len(members) - len(stacks)), output, label(net, names), centroid(stacks))
            choices.append((rank, output, net))
    taken = best_first(choices)
    used = set(taken.values())

    matched = [(output, taken.get(output)) for output in wanted.outputs]
    matched += [(None, net) for net in have.outputs if net not in used]
    agree = int(wanted.gate in names.get(have.gate, ())) + int(wanted.supply in names.get(have.supply, ()))
    apart = 0
    for output, net in matched:
        wanted_count = len(wanted.outputs[output]) if output is not None else 0
        have_count = len(have.outputs[net]) if net is not None else 0
        apart += abs(wanted_count - have_count)
        if output is not None and net is not None:
            agree += int(output in names.get(net, ()))
    return matched, agree, apart


def out_of_order(mirror, tolerance):
    """Units whose point reflection about the mirror's centre misses every unit of their output."""
    centre_x, centre_y = mirror.centre
    faults = []
    for net, stacks in mirror.outputs.items():
        for stack in stacks:
            image = (2 * centre_x - stack.centre[0], 2 * centre_y - stack.centre[1])
            if not any(math.dist(image, other.centre) <= tolerance + 1e-9 for other in stacks):
                faults.append((net, stack))
    return faults


def off_centre(mirror, tolerance):
    """Outputs whose centroid lies further than tolerance from the mirror's centre."""
    centre = mirror.centre
    return [(net, centroid(stacks)) for net, stacks in mirror.outputs.items()
            if math.dist(centroid(stacks), centre) > tolerance + 1e-9]


def dummy_kinds(dummies):
    """Dummies by size and by tie, on the body or on another net."""
    return Counter((unit.size, unit.dummy) for unit in dummies)


def point(where):
    # Adding zero turns a -0.0 into 0.0
    return f"({where[0] + 0.0:.3f}, {where[1] + 0.0:.3f})"


def tie(on_body):
    return "on the body" if on_body else "off the body"


def check(found, names, declared, taps, ports=(), spacing=20.0, tolerance=0.01):
    """Match the layout's mirrors to the schematic's and check each one found. A labelled net in
    the layout and a port of the schematic's top cell (ports) are never inside a stack.

    Returns the figures, the notes that explain them, and the layout's and the schematic's
    transistors that no mirror took, for the pair check.
    """
    figures = {"mirrors_checked": 0, "centroid_faults": 0, "dummy_mismatch": 0, "rings_found": 0, "open_rings": 0}
    notes = []
    wanted_mirrors = declare(declared, ports)
    have_mirrors = find_mirrors(stacks_of(found, names), name=lambda net: label(net, names))
    claim_dummies(have_mirrors, [unit for unit in found if unit.tied], spacing)

    # A declared mirror takes a layout mirror of its shape, the one whose labels agree most, then
    # the closest in units and dummies. The best match of all goes first.
    choices = []
    for number, wanted in enumerate(wanted_mirrors):
        for index, have in enumerate(have_mirrors):
            if have.shape != wanted.shape:
                continue
            _, agree, apart = output_map(wanted, have, names)
            dummies_apart = difference(dummy_kinds(have.dummies), dummy_kinds(wanted.dummies))
            rank = (-agree, apart, dummies_apart, index, number)
            choices.append((rank, number, index))
    matched = best_first(choices)

    for number, wanted in enumerate(wanted_mirrors):
        title = f"{common_place(wanted.transistors)} mirror {describe_shape(wanted.shape)} on {wanted.gate}"
        index = matched.get(number)
        if index is None:
            figures["centroid_faults"] += 1
            figures["dummy_mismatch"] += len(wanted.dummies)
            notes.append(f"{title}: not found in the layout (no mirror of {len(wanted.units)} units of this shape)")
            continue

        have = have_mirrors[index]
        pairing, _, apart = output_map(wanted, have, names)
        faulty = out_of_order(have, tolerance)
        shifted = off_centre(have, tolerance)
        have_kinds, wanted_kinds = dummy_kinds(have.dummies), dummy_kinds(wanted.dummies)
        dummies_apart = difference(have_kinds, wanted_kinds)
        kind = ring_kinds[taps.polarity(have.size)]
        rings = taps.around([unit.outline for unit in have.units + have.dummies], kind, have.body)

        figures["mirrors_checked"] += 1
        figures["centroid_faults"] += len(faulty) + len(shifted) + apart
        figures["dummy_mismatch"] += dummies_apart
        figures["rings_found"] += len(rings.closed)
        figures["open_rings"] += int(rings.open)

        counts = ", ".join(
            f"{label(net, names) if net is not None else 'none'} "
            f"{len(have.outputs[net]) if net is not None else 0} "
            f"(schematic {output if output is not None else 'none'} "
            f"{len(wanted.outputs[output]) if output is not None else 0})"
            for output, net in pairing
        )
        notes.append(
            f"{title}: {len(have.units)} units at {place(have.units)} on {label(have.gate, names)} "
            f"from {label(have.supply, names)}, outputs {counts}, {len(have.dummies)} dummies "
            f"(schematic {len(wanted.dummies)}), {len(faulty)} out of order, {len(shifted)} off centre, "
            f"{plural(len(rings.closed), 'closed ring')}, "
            f"{'an open ring' if rings.open else 'no open ring'} ({rings.shield} sides shielded by other taps)"
        )
        notes.extend(f"  {note}" for note in rings.closed)
        notes.extend(f"  {note}, not the {kind} on the body {label(have.body, names)}" for note in rings.wrong)
        notes.extend(f"  {note}, a second ring outside the {kind} on the body" for note in rings.outer)
        for net, stack in faulty:
            notes.append(f"  out of order: {label(net, names)} unit at {point(stack.centre)}")
        for net, where in shifted:
            notes.append(f"  off centre: {label(net, names)} centroid at {point(where)}, "
                         f"mirror centre {point(have.centre)}")
        for size, on_body in sorted(set(have_kinds) | set(wanted_kinds)):
            if have_kinds[(size, on_body)] != wanted_kinds[(size, on_body)]:
                notes.append(f"  {have_kinds[(size, on_body)]} dummies of {describe(size)} {tie(on_body)} where "
                             f"the schematic has {wanted_kinds[(size, on_body)]}")

    # An undeclared mirror's dummies go back to the pair check, which weighs them against the
    # schematic's dummies of no pair
    taken = set()
    for index, have in enumerate(have_mirrors):
        taken.update(id(unit) for unit in have.transistors)
        if index in matched.values():
            taken.update(id(unit) for unit in have.dummies)
            continue
        notes.append(
            f"undeclared mirror of {len(have.units)} units of {describe_shape(have.shape)} at {place(have.units)} "
            f"on {label(have.gate, names)}, not checked"
        )
    left = [unit for unit in found if id(unit) not in taken]
    claimed = {id(unit) for wanted in wanted_mirrors for unit in wanted.transistors + wanted.dummies}
    left_declared = [unit for unit in declared if id(unit) not in claimed]
    return figures, notes, left, left_declared
