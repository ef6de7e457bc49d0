"""A row of like switches between two tied dummies, each device in a tap ring on its body."""

from collections import Counter, defaultdict
from dataclasses import dataclass, field

from hadtick.check import CheckError
from hadtick.check.arrays import best_first, difference
from hadtick.check.pairs import Ties, bounds, label, ring_kinds


@dataclass
class Device(Ties):
    """One transistor with all its fingers, from the layout (with a place) or from the schematic."""

    model: str
    # Summed over the fingers, as SPICE gives W
    width: float
    length: float
    fingers: int
    gate: object
    diffusions: tuple
    body: object
    centre: tuple = (0.0, 0.0)
    outlines: list = field(default_factory=list)
    name: str = ""

    @property
    def size(self):
        return (self.model, round(self.width, 3), round(self.length, 3), self.fingers)

    @property
    def outline(self):
        return bounds(self.outlines)


def describe(size):
    model, width, length, fingers = size
    text = f"{model} {width:g}/{length:g}"
    return text if fingers == 1 else f"{text} in {fingers} fingers"


def devices_of(transistors):
    """Join the extracted gates into devices. Gates of one size on one diffusion with the same
    gate, diffusion and body nets are the fingers of one device."""
    groups = defaultdict(list)
    for unit in transistors:
        outline = tuple(round(value, 3) for value in unit.outline)
        groups[(unit.size, unit.gate, frozenset(unit.diffusions), unit.body, outline)].append(unit)
    devices = []
    for (size, gate, _, body, _), members in groups.items():
        count = len(members)
        centre = (sum(unit.centre[0] for unit in members) / count, sum(unit.centre[1] for unit in members) / count)
        devices.append(Device(
            size[0],
            sum(unit.width for unit in members),
            size[2],
            count,
            gate,
            members[0].diffusions,
            body,
            centre=centre,
            outlines=[unit.outline for unit in members],
        ))
    return sorted(devices, key=lambda device: (device.centre[1], device.centre[0]))


def declared_devices(units):
    """The schematic's devices, from its units in the order the netlist reader gives them: the
    fingers of each multiple of an instance one after another."""
    devices = []
    index = 0
    while index < len(units):
        first = units[index]
        members = units[index:index + first.fingers]
        if len(members) != first.fingers or any(unit.name != first.name for unit in members):
            raise CheckError(f"{first.name}: cannot gather its {first.fingers} fingers from the schematic")
        devices.append(Device(first.model, first.width * first.fingers, first.length, first.fingers,
                              first.gate, first.diffusions, first.body, name=first.name))
        index += first.fingers
    return devices


def find_row(devices):
    """The devices that a line across the channels crosses, the most that any horizontal or
    vertical line through a device's centre crosses, in order along the line.

    Returns the row and the axis the row runs along (0 for x). Between lines that cross as many
    devices, a horizontal one wins, then the lower or further left one.
    """
    best = None
    for across in (1, 0):
        for device in devices:
            at = device.centre[across]
            crossed = [other for other in devices if other.outline[across] <= at <= other.outline[across + 2]]
            key = (-len(crossed), across == 0, round(at, 3))
            if best is None or key < best[0]:
                best = (key, crossed, 1 - across)
    if best is None:
        return [], 0
    _, crossed, along = best
    return sorted(crossed, key=lambda device: device.centre[along]), along


def agreement(wanted, have, names):
    """How many of a schematic device's gate and diffusion nets the labels of a layout device's nets carry."""
    first, second = (names.get(net, ()) for net in have.diffusions)
    source, drain = wanted.diffusions
    straight = int(source in first) + int(drain in second)
    crossed = int(source in second) + int(drain in first)
    return int(wanted.gate in names.get(have.gate, ())) + max(straight, crossed)


def check(found, names, declared, taps):
    """Match the layout's switches to the schematic's, then check their sizes, the row's end
    dummies and the ring around every device. Declared switches missing from the layout and
    layout switches missing from the schematic both count as size faults.

    Returns the figures and the notes that explain them.
    """
    figures = {"switches_checked": 0, "size_faults": 0, "dummy_mismatch": 0, "rings_found": 0, "open_rings": 0}
    notes = []
    wanted = declared_devices(declared)
    wanted_switches = [device for device in wanted if not device.tied]
    if not wanted_switches:
        raise CheckError("the schematic declares no switch, only tied devices" if wanted else
                         "the schematic declares no transistor")
    have = devices_of(found)
    have_switches = [device for device in have if not device.tied]

    def name(device):
        nets = "-".join(label(net, names) for net in device.diffusions)
        where = f"({device.centre[0]:.3f}, {device.centre[1]:.3f})"
        if device.dummy:
            return f"dummy at {where}"
        if device.tied:
            return f"device tied to {label(device.gate, names)} at {where}"
        return f"switch {label(device.gate, names)} on {nets} at {where}"

    # A schematic switch takes the layout switch whose labels agree most, then one of its size.
    # The best match of all goes first, so neither list's order decides.
    choices = []
    for number, switch in enumerate(wanted_switches):
        for index, device in enumerate(have_switches):
            rank = (-agreement(switch, device, names), device.size != switch.size, index, number)
            choices.append((rank, number, index))
    matched = best_first(choices)

    # Sizes against the schematic
    for number, switch in enumerate(wanted_switches):
        if number not in matched:
            figures["size_faults"] += 1
            notes.append(f"{switch.name} ({switch.gate} on {'-'.join(switch.diffusions)}): not found in the layout")
            continue
        device = have_switches[matched[number]]
        figures["switches_checked"] += 1
        if device.size != switch.size:
            figures["size_faults"] += 1
            notes.append(f"{name(device)} is {describe(device.size)}, where {switch.name} is {describe(switch.size)}")
    # A switch the schematic lacks, such as a second one in parallel, is a fault too
    for index, device in enumerate(have_switches):
        if index not in matched.values():
            figures["size_faults"] += 1
            notes.append(f"{name(device)}, {describe(device.size)}, is in no schematic")

    # Every switch of the row alike
    sizes = Counter(device.size for device in have_switches)
    if len(sizes) > 1:
        figures["size_faults"] += len(have_switches) - max(sizes.values())
        spread = ", ".join(f"{count} of {describe(size)}" for size, count in sorted(sizes.items()))
        notes.append(f"the switches are not alike: {spread}")

    # A dummy at each end of the row, against the schematic's dummies
    row, along = find_row(have)
    ends = [row[0], row[-1]] if len(row) > 1 else row
    end_sizes = Counter(device.size for device in ends if device.dummy)
    wanted_dummies = Counter(device.size for device in wanted if device.dummy)
    misplaced = [device for device in have if device.dummy and not any(device is end for end in ends)]
    figures["dummy_mismatch"] += difference(end_sizes, wanted_dummies) + len(misplaced)
    if row:
        notes.append(f"row of {len(row)} along {'xy'[along]}: " + ", then ".join(name(device) for device in row))
    for side, device in zip(("first", "last"), ends):
        if not device.dummy:
            notes.append(f"the row's {side} device is no dummy: {name(device)}")
    for size in sorted(set(end_sizes) | set(wanted_dummies)):
        if end_sizes[size] != wanted_dummies[size]:
            notes.append(f"{end_sizes[size]} end dummies of {describe(size)} where the schematic has {wanted_dummies[size]}")
    for device in misplaced:
        notes.append(f"{name(device)} is not at an end of the row")
    for device in have:
        if device.tied and not device.dummy:
            notes.append(f"{name(device)}, which is not its body")
    for device in wanted:
        if device.tied and not device.dummy:
            notes.append(f"{device.name} is tied to {device.gate} in the schematic, off its body {device.body}")

    # A closed ring of the body's tap type on the body around every device
    for device in have:
        kind = ring_kinds[taps.polarity(device.size)]
        rings = taps.around(device.outlines, kind, device.body)
        figures["rings_found"] += int(bool(rings.closed))
        figures["open_rings"] += int(rings.open)
        if rings.closed and not rings.open:
            continue
        state = f"in a closed {kind} ring on its body" if rings.closed else f"in no closed {kind} ring on its body"
        if rings.open:
            state += f", and its ring is open ({rings.shield} sides shielded by other taps)"
        notes.append(f"{name(device)} is {state}")
        notes.extend(f"  {note}, not the {kind} on the body {label(device.body, names)}" for note in rings.wrong)
    return figures, notes
