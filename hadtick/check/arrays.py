"""Matched arrays: clusters of units, their strings, centroid order and dummies."""

import math
from collections import Counter, defaultdict
from dataclasses import dataclass

from hadtick.check import CheckError


@dataclass
class Unit:
    """One matched device, from the layout (with a place) or from the schematic."""

    kind: str
    width: float
    length: float
    terminals: tuple
    centre: tuple = (0.0, 0.0)
    outline: tuple = (0.0, 0.0, 0.0, 0.0)
    name: str = ""
    # Both ends on the body's net: the tap ring in the layout, the third pin in the schematic
    tied: bool = False
    # A MIM capacitor, whose terminals are its top and bottom plates
    capacitor: bool = False

    @property
    def shorted(self):
        return self.terminals[0] == self.terminals[1]

    @property
    def dummy(self):
        return self.shorted and self.tied

    @property
    def size(self):
        return (self.kind, round(self.width, 3), round(self.length, 3))

    def describe(self):
        return describe(self.size)


@dataclass
class String:
    """Active units joined in series between two end nets (None for a closed loop), or
    capacitor units in parallel between a top and a bottom plate net."""

    units: list
    ends: tuple

    def sizes(self):
        return Counter(unit.size for unit in self.units)

    def content(self):
        return tuple(sorted(self.sizes().items()))


def gap(first, second):
    """Edge-to-edge distance of two outlines (left, bottom, right, top)."""
    dx = max(0.0, max(first[0], second[0]) - min(first[2], second[2]))
    dy = max(0.0, max(first[1], second[1]) - min(first[3], second[3]))
    return math.hypot(dx, dy)


def cluster(units, spacing):
    """Groups of units that lie within spacing of each other, edge to edge."""
    parent = list(range(len(units)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    order = sorted(range(len(units)), key=lambda index: units[index].outline[0])
    for position, index in enumerate(order):
        outline = units[index].outline
        for other in order[position + 1:]:
            if units[other].outline[0] - outline[2] > spacing:
                break
            if gap(outline, units[other].outline) < spacing:
                parent[root(other)] = root(index)

    groups = defaultdict(list)
    for index in range(len(units)):
        groups[root(index)].append(units[index])
    return sorted(groups.values(), key=lambda group: min((unit.centre[1], unit.centre[0]) for unit in group))


def strings(units, ports):
    """Split the active units into series strings, and capacitor units into capacitors.

    A string runs through nets that join exactly two units, and it ends at a port net or
    where the nets branch. A capacitor is every unit between the same top and bottom net.
    """
    found = []

    # A unit with its plates the other way round is a capacitor of its own, because its
    # bottom plate then loads the other net
    plates = defaultdict(list)
    for unit in units:
        if unit.capacitor and not unit.shorted:
            plates[unit.terminals].append(unit)
    found += [String(members, ends) for ends, members in plates.items()]

    active = [unit for unit in units if not unit.shorted and not unit.capacitor]
    attached = defaultdict(list)
    for index, unit in enumerate(active):
        for net in unit.terminals:
            attached[net].append(index)
    stops = {net for net, members in attached.items() if len(members) != 2 or net in ports}

    def walk(net, index, seen):
        path = []
        while net not in stops:
            following = [other for other in attached[net] if other != index]
            if not following or following[0] in seen:
                return path, None
            index = following[0]
            seen.add(index)
            path.append(index)
            first, second = active[index].terminals
            net = second if first == net else first
        return path, net

    seen = set()
    for index, unit in enumerate(active):
        if index in seen:
            continue
        seen.add(index)
        backward, start = walk(unit.terminals[0], index, seen)
        forward, end = walk(unit.terminals[1], index, seen)
        members = backward[::-1] + [index] + forward
        ends = (start, end) if start is not None and end is not None else None
        found.append(String([active[member] for member in members], ends))
    return found


def centre_of(units):
    active = [unit for unit in units if not unit.shorted]
    return (sum(unit.centre[0] for unit in active) / len(active),
            sum(unit.centre[1] for unit in active) / len(active))


def string_groups(active, string_of):
    """Active units by (string, size). The strings end at branch nets, so every branch of a
    network is a group of its own even where two branches share a unit size."""
    groups = defaultdict(list)
    for unit in active:
        groups[(string_of[id(unit)], unit.size)].append(unit)
    return groups


def off_centre(units, string_of, tolerance):
    """Groups of one size in one string whose mean position misses the array centre, with that miss."""
    active = [unit for unit in units if not unit.shorted]
    if not active:
        return []
    centre_x, centre_y = centre_of(active)
    found = []
    for (position, size), members in sorted(string_groups(active, string_of).items()):
        dx = sum(unit.centre[0] for unit in members) / len(members) - centre_x
        dy = sum(unit.centre[1] for unit in members) / len(members) - centre_y
        if math.hypot(dx, dy) > tolerance + 1e-9:
            found.append((position, size, dx, dy))
    return found


def out_of_order(units, string_of, tolerance):
    """Active units whose point reflection about the array centre misses a unit of their group."""
    active = [unit for unit in units if not unit.shorted]
    if not active:
        return []
    centre_x, centre_y = centre_of(active)
    groups = string_groups(active, string_of)

    faults = []
    for members in groups.values():
        for unit in members:
            image = (2 * centre_x - unit.centre[0], 2 * centre_y - unit.centre[1])
            # A small margin keeps a distance of exactly the tolerance inside it
            if not any(math.dist(image, other.centre) <= tolerance + 1e-9 for other in members):
                faults.append(unit)
    return faults


def end_names(string, names):
    if string.ends is None:
        return None
    return tuple(set(names.get(net, ())) for net in string.ends)


def pair_strings(layout_strings, layout_names, declared_strings, declared_names):
    """Pair each declared string with a layout string, by port names first, then by content."""
    pairs = []
    free = list(layout_strings)
    remaining = []
    for declared in declared_strings:
        wanted = end_names(declared, declared_names)
        match = None
        if wanted and all(wanted):
            # Names in the same order go first, so that a capacitor keeps its own plates
            for reverse in (False, True):
                for candidate in free:
                    ends = end_names(candidate, layout_names)
                    if ends is not None and ends_match(wanted, ends, reverse):
                        match = candidate
                        break
                if match is not None:
                    break
        if match is None:
            remaining.append(declared)
        else:
            free.remove(match)
            pairs.append((declared, match))

    # The closest pair of all goes first, so that neither list's order decides the pairing
    def rank(pair):
        declared, candidate = pair
        return (
            difference(candidate.sizes(), declared.sizes()),
            declared.content(),
            candidate.content(),
            string_label(declared, declared_names),
            string_label(candidate, layout_names),
        )

    while remaining and free:
        declared, match = min(
            ((declared, candidate) for declared in remaining for candidate in free), key=rank
        )
        remaining = [other for other in remaining if other is not declared]
        free = [other for other in free if other is not match]
        pairs.append((declared, match))
    pairs.extend((declared, None) for declared in remaining)
    return pairs, free


def meeting(string_list):
    """The strings, by position, that end on each net. Closed loops and capacitors have no ends here."""
    found = defaultdict(set)
    for position, string in enumerate(string_list):
        if string.ends is None or string.units[0].capacitor:
            continue
        for net in string.ends:
            found[net].add(position)
    return found


def labelled_pins(declared_names, layout_names):
    """The schematic's pins that the layout labels somewhere, the only names both sides can compare."""
    labels = set().union(*layout_names.values()) if layout_names else set()
    return set(declared_names) & labels


def pins_on(net, names, known):
    return frozenset(set(names.get(net, ())) & known)


def content_text(string):
    return " + ".join(f"{describe(size)} x{count}" for size, count in sorted(string.sizes().items()))


def networks(string_list, names, pins):
    """One line for each network of resistor strings. A chain of segments reads from the end with
    the first pin to the other, each segment giving its parallel branches; any other shape lists
    its strings with their ends."""
    nodes = meeting(string_list)
    parent = {net: net for net in nodes}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for string in string_list:
        if string.ends is not None and not string.units[0].capacitor:
            parent[root(string.ends[0])] = root(string.ends[1])
    components = defaultdict(list)
    for position, string in enumerate(string_list):
        if string.ends is not None and not string.units[0].capacitor:
            components[root(string.ends[0])].append(position)

    order = {pin: index for index, pin in enumerate(pins)}

    def name(net):
        return "/".join(sorted(names.get(net, ()))) or "?"

    def rank(net):
        return (min((order.get(label, len(order)) for label in names.get(net, ())), default=len(order) + 1),
                name(net))

    lines = []
    for members in components.values():
        segments = defaultdict(list)
        for position in members:
            segments[frozenset(string_list[position].ends)].append(position)
        touching = Counter(net for ends in segments for net in ends)
        ends = [net for net, count in touching.items() if count == 1]
        chain = (all(len(pair) == 2 for pair in segments) and all(count <= 2 for count in touching.values())
                 and len(ends) == 2)
        if not chain:
            parts = sorted(
                f"{content_text(string_list[position])} ({'-'.join(sorted(map(name, string_list[position].ends)))})"
                for position in members
            )
            count = "one string" if len(members) == 1 else f"{len(members)} strings"
            lines.append(f"network of {count} that is no chain of segments: {', '.join(parts)}")
            continue

        readings = []
        for start in ends:
            net, taken, texts = start, set(), []
            while True:
                following = [pair for pair in segments if net in pair and pair not in taken]
                if not following:
                    break
                taken.add(following[0])
                branches = sorted(content_text(string_list[position]) for position in segments[following[0]])
                texts.append(branches)
                net = next(other for other in following[0] if other != net)
            readings.append((rank(start), texts, start, net))
        _, texts, start, stop = min(readings)
        label = f"{name(start)}-{name(stop)}"
        if len(texts) == 1 and len(texts[0]) == 1:
            lines.append(f"string {label}: {texts[0][0]}")
            continue
        parts = []
        for number, branches in enumerate(texts, start=1):
            if len(branches) == 1:
                parts.append(f"segment {number} {branches[0]}")
            else:
                parts.append(f"segment {number} branches {' | '.join(branches)}")
        lines.append(f"string {label}: {', '.join(parts)}")
    return sorted(lines)


def dangling(string_list, pins, where):
    """A schematic string that ends on a net no pin and no other unit reaches is a broken
    schematic, which the layout must not be matched against."""
    for net, members in meeting(string_list).items():
        ends = sum(string_list[member].ends.count(net) for member in members)
        if ends == 1 and net not in pins:
            string = string_list[next(iter(members))]
            raise CheckError(f"{where}: the string of {content_text(string)} ends on {net}, "
                             "which reaches no pin and no other resistor")


def count_faults(pairs, extra):
    """One for each size whose count differs in a pair, and one for each size of a spare string."""
    faults = sum(len(spare.sizes()) for spare in extra)
    for wanted, found in pairs:
        have = found.sizes() if found else Counter()
        faults += sum(wanted.sizes()[size] != have[size] for size in set(wanted.sizes()) | set(have))
    return faults


def settle(pairs, extra, layout_strings, names, declared_strings, pins):
    """Swap partners between two pairs, or a partner for a spare layout string, wherever that
    lowers the faults of counts and nets together, then the units that differ. Taken by content
    alone, equal strings of two networks pair in the order they came, and a swap across the
    networks would then read as nets joined wrongly."""
    pairs = list(pairs)
    spare = list(extra)

    def cost():
        units = sum(difference(found.sizes() if found else Counter(), wanted.sizes()) for wanted, found in pairs)
        joints = junctions(pairs, layout_strings, names, declared_strings, pins)[0]
        return (count_faults(pairs, spare) + joints, units)

    best = cost()
    improved = True
    while best[0] and improved:
        improved = False
        for first in range(len(pairs)):
            for second in range(first + 1, len(pairs) + len(spare)):
                wanted, found = pairs[first]
                if second < len(pairs):
                    other_wanted, other = pairs[second]
                    pairs[first], pairs[second] = (wanted, other), (other_wanted, found)
                else:
                    other = spare[second - len(pairs)]
                    if found is None:
                        continue
                    pairs[first], spare[second - len(pairs)] = (wanted, other), found
                now = cost()
                if now < best:
                    best, improved = now, True
                elif second < len(pairs):
                    pairs[first], pairs[second] = (wanted, found), (other_wanted, other)
                else:
                    pairs[first], spare[second - len(pairs)] = (wanted, found), other
    return pairs, spare


def junctions(pairs, layout_strings, names, declared_strings, pins):
    """Nets of the schematic whose strings do not meet at one net of the layout, carrying the
    same labelled pins. Every string is taken through its pairing, so strings in parallel must
    share both ends and strings in series exactly one.

    Returns one fault for each such net, and the notes that name them.
    """
    declared_names = {pin: {pin} for pin in pins}
    known = labelled_pins(declared_names, names)
    position_of = {id(string): position for position, string in enumerate(layout_strings)}
    partner = {id(declared): position_of[id(found)] for declared, found in pairs if found is not None}
    taken = set(partner.values())
    layout_nodes = {
        net: (frozenset(members & taken), pins_on(net, names, known))
        for net, members in meeting(layout_strings).items()
    }

    faults = 0
    notes = []
    for net, members in sorted(meeting(declared_strings).items()):
        wanted = frozenset(partner[id(declared_strings[member])] for member in members
                           if id(declared_strings[member]) in partner)
        if not wanted:
            continue
        wanted_pins = pins_on(net, declared_names, known)
        if (wanted, wanted_pins) in layout_nodes.values():
            continue
        faults += 1
        where = f"pin {net}" if net in pins else f"net {net}"
        ends = []
        for position in sorted(wanted, key=lambda position: content_text(layout_strings[position])):
            string = layout_strings[position]
            labels = ["/".join(sorted(pins_on(end, names, known))) or "?" for end in string.ends or ()]
            ends.append(f"{content_text(string)} ({'-'.join(labels) or 'a closed loop'})")
        count = "one string" if len(members) == 1 else f"{len(members)} strings"
        notes.append(f"{where} of the schematic joins {count}, and no one net of the layout joins the same: "
                     f"{', '.join(ends)}")
    return faults, notes


def ends_match(wanted, ends, reverse=False):
    if reverse:
        ends = ends[::-1]
    return bool(wanted[0] & ends[0] and wanted[1] & ends[1])


def string_label(string, names):
    ends = end_names(string, names)
    if ends is None:
        return "loop"
    labels = ["/".join(sorted(end)) or "?" for end in ends]
    if not string.units[0].capacitor:
        labels.sort()
    return "-".join(labels)


def group_word(string):
    return "capacitor" if string.units[0].capacitor else "string"


def reversed_plates(wanted_string, declared_names, found_string, names):
    """A capacitor whose top plate the layout names as the schematic's bottom plate."""
    if not wanted_string.units[0].capacitor:
        return False
    wanted = end_names(wanted_string, declared_names)
    ends = end_names(found_string, names)
    if not (wanted and ends and all(wanted) and all(ends)):
        return False
    return ends_match(wanted, ends, reverse=True) and not ends_match(wanted, ends)


def compare(string_list, names, declared):
    """Groups whose unit count differs from the schematic, one fault per group and size, one
    for each capacitor drawn with its plates reversed, and one for each net of a resistor
    network that the layout does not join as the schematic does."""
    # Both sides end their strings at the pins the layout labels, because a port that meets two
    # units and carries no label reads as a net inside a string
    declared_names = {pin: {pin} for pin in declared.pins}
    declared_strings = strings(declared.units, labelled_pins(declared_names, names))
    if not declared.units[0].capacitor:
        dangling(declared_strings, set(declared.pins), f"{declared.subckt} ({declared.path})")
    pairs, extra = pair_strings(string_list, names, declared_strings, declared_names)
    if not declared.units[0].capacitor:
        pairs, extra = settle(pairs, extra, string_list, names, declared_strings, declared.pins)

    faults = 0
    notes = []
    for wanted_string, found_string in pairs:
        label = string_label(wanted_string, declared_names)
        word = group_word(wanted_string)
        wanted = wanted_string.sizes()
        found = found_string.sizes() if found_string else Counter()
        for size in sorted(set(wanted) | set(found)):
            if wanted[size] != found[size]:
                faults += 1
                notes.append(
                    f"{word} {label}: {found[size]} units of {describe(size)} "
                    f"where the schematic has {wanted[size]}"
                )
        if found_string and reversed_plates(wanted_string, declared_names, found_string, names):
            faults += 1
            notes.append(f"{word} {label}: drawn with its plates the other way round "
                         f"({string_label(found_string, names)})")
    for found_string in extra:
        for size, count in sorted(found_string.sizes().items()):
            faults += 1
            notes.append(
                f"{group_word(found_string)} {string_label(found_string, names)}: {count} units of "
                f"{describe(size)} that the schematic does not have"
            )
    if declared.units[0].capacitor:
        return faults, notes

    # Resistor networks, the layout's always and the schematic's beside it when they differ
    joint_faults, joint_notes = junctions(pairs, string_list, names, declared_strings, declared.pins)
    faults += joint_faults
    # Plain series strings say nothing that the array's line does not
    lines = []
    if faults or any(len(here) > 1 for here in meeting(string_list).values()):
        lines = networks(string_list, names, declared.pins)
    if faults:
        lines += [f"schematic {line}" for line in networks(declared_strings, declared_names, declared.pins)]
    return faults, lines + notes + joint_notes


def describe(size):
    kind, width, length = size
    return f"{kind} {width:g}x{length:g}"


def difference(have, wanted):
    """Units, size by size, that one count has beyond the other, taken both ways."""
    return sum(abs(have[size] - wanted[size]) for size in set(have) | set(wanted))


def best_first(choices):
    """Match (rank, wanted, found) choices one to one, the best rank first, so that neither
    list's order decides. Returns found by wanted."""
    matched = {}
    for _, number, index in sorted(choices):
        if number not in matched and index not in matched.values():
            matched[number] = index
    return matched


def composition(units):
    return Counter(unit.size for unit in units if not unit.shorted)


def dummy_sizes(units):
    return Counter(unit.size for unit in units if unit.dummy)


def place(units):
    left = min(unit.outline[0] for unit in units)
    bottom = min(unit.outline[1] for unit in units)
    return f"({left:.3f}, {bottom:.3f})"


def shorted_notes(units, names):
    """Layout units shorted on a net that does not reach the ring, neither dummies nor active."""
    notes = []
    for unit in units:
        if unit.shorted and not unit.dummy:
            net = "/".join(sorted(names.get(unit.terminals[0], ()))) or "an unlabelled net"
            notes.append(
                f"shorted on {net}, which does not reach the ring: {unit.describe()} "
                f"at ({unit.centre[0]:.3f}, {unit.centre[1]:.3f})"
            )
    return notes


def readable(unit):
    """A unit with exactly two terminals, each on a net."""
    where = unit.name or f"({unit.centre[0]:.3f}, {unit.centre[1]:.3f})"
    terminals = tuple(unit.terminals) if isinstance(unit.terminals, (tuple, list)) else ()
    if len(terminals) != 2 or any(net is None or net == "" for net in terminals):
        raise CheckError(f"the {unit.describe()} at {where} has terminals {unit.terminals!r}, "
                         "where it must have two nets")


def check(units, names, declared_arrays, spacing=20.0, tolerance=0.01):
    """Match the layout's clusters to the declared arrays and check each one found.

    Returns the figures and the notes that explain them.
    """
    for unit in list(units) + [unit for array in declared_arrays for unit in array.units]:
        readable(unit)

    # Resistors and capacitors cluster apart, so that one kind's dummies never join the other's array
    clusters = []
    for capacitors in (False, True):
        clusters += cluster([unit for unit in units if unit.capacitor == capacitors], spacing)
    notes = []
    figures = {"arrays_checked": 0, "centroid_faults": 0, "dummy_mismatch": 0}

    # A declared array takes a cluster of its own kind and active count, closest in content,
    # then in dummies. The closest pair of all goes first, so the schematic's order does not matter.
    contents = [(composition(members), dummy_sizes(members)) for members in clusters]
    choices = []
    for number, array in enumerate(declared_arrays):
        wanted, wanted_dummies = composition(array.units), dummy_sizes(array.units)
        for index, (have, have_dummies) in enumerate(contents):
            if clusters[index][0].capacitor != array.units[0].capacitor:
                continue
            if sum(have.values()) == sum(wanted.values()):
                rank = (difference(have, wanted), difference(have_dummies, wanted_dummies), index, array.path)
                choices.append((rank, number, index))
    matched = best_first(choices)
    free = [index for index in range(len(clusters)) if index not in matched.values()]

    def order(pair):
        return (pair[1].path, pair[1].units[0].capacitor)

    for number, array in sorted(enumerate(declared_arrays), key=order):
        capacitors = array.units[0].capacitor
        title = f"{array.subckt} ({array.path})" + (" capacitors" if capacitors else "")
        declared_dummies = dummy_sizes(array.units)
        declared_count = sum(declared_dummies.values())
        index = matched.get(number)
        if index is None:
            figures["centroid_faults"] += 1
            figures["dummy_mismatch"] += declared_count
            active = sum(composition(array.units).values())
            notes.append(f"{title}: not found in the layout (no cluster of {active} active units)")
            continue

        members = clusters[index]
        pins = labelled_pins({pin: {pin} for pin in array.pins}, names)
        string_list = strings(members, {net for net, labels in names.items() if set(labels) & pins})
        string_of = {}
        for position, string in enumerate(string_list):
            for unit in string.units:
                string_of[id(unit)] = position
        faulty = out_of_order(members, string_of, tolerance)
        group_faults, group_notes = compare(string_list, names, array)
        found_dummies = dummy_sizes(members)
        found_count = sum(found_dummies.values())

        figures["arrays_checked"] += 1
        figures["centroid_faults"] += len(faulty) + group_faults
        figures["dummy_mismatch"] += difference(found_dummies, declared_dummies)

        notes.append(
            f"{title}: {len(members)} units at {place(members)}, "
            f"{sum(composition(members).values())} active in {len(string_list)} "
            f"{'capacitors' if capacitors else 'strings'}, "
            f"{found_count} dummies (schematic {declared_count}), "
            f"{len(faulty)} out of order"
        )
        for size in sorted(set(found_dummies) | set(declared_dummies)):
            if found_dummies[size] != declared_dummies[size]:
                notes.append(
                    f"  {found_dummies[size]} dummies of {describe(size)} "
                    f"where the schematic has {declared_dummies[size]}"
                )
        off_body = {unit.name: unit.terminals[0] for unit in array.units if unit.shorted and not unit.dummy}
        place_of_dummies = "no pin of the subcircuit" if capacitors else "off its body pin"
        for name, net in off_body.items():
            notes.append(f"  {name} is shorted on {net} in the schematic, {place_of_dummies}")
        notes.extend(f"  {note}" for note in shorted_notes(members, names))
        for unit in faulty:
            group = string_list[string_of[id(unit)]]
            notes.append(
                f"  out of order: {unit.describe()} of {group_word(group)} {string_label(group, names)} "
                f"at ({unit.centre[0]:.3f}, {unit.centre[1]:.3f})"
            )
        for position, size, dx, dy in off_centre(members, string_of, tolerance):
            group = string_list[position]
            notes.append(
                f"  centroid of {describe(size)} in {group_word(group)} {string_label(group, names)} "
                f"lies ({dx:.3f}, {dy:.3f}) from the array centre"
            )
        notes.extend(f"  {note}" for note in group_notes)

    # Dummies in a cluster that no declared array claims are dummies the schematic lacks
    for index in free:
        members = clusters[index]
        dummies = sum(contents[index][1].values())
        shorted = shorted_notes(members, names)
        figures["dummy_mismatch"] += dummies
        if len(members) >= 2 or dummies or shorted:
            notes.append(
                f"undeclared cluster of {len(members)} units ({dummies} dummies) "
                f"at {place(members)}, not checked"
            )
            notes.extend(f"  {note}" for note in shorted)
    return figures, notes
