"""Matched resistor array: strings of unit resistors as series-parallel networks, interleaved in
common-centroid rows, with a dummy at each row's ends and a substrate ring."""

from dataclasses import dataclass

from hadtick.layout.patterns import arrangement
from hadtick.layout.route import Router
from hadtick.prim import guardring


@dataclass
class Placed:
    key: tuple
    row: int
    x: float
    y: float = 0.0


def ports(strings):
    """The two ends of each string, named after it: RP and RN for string R."""
    return {name: (f"{name}P", f"{name}N") for name in strings}


def whole(count):
    return not isinstance(count, bool) and isinstance(count, int)


def check(strings, units, rows, dummy):
    if not isinstance(strings, dict) or not strings:
        raise ValueError("the array needs at least one string")
    for name, segments in strings.items():
        if not isinstance(name, str) or not name.isidentifier():
            raise ValueError(f"a string is named by a short identifier, not {name!r}")
        if name == "dummy":
            raise ValueError("the name dummy is kept for the dummies' key")
        if not isinstance(segments, (list, tuple)) or not segments:
            raise ValueError(f"string {name} has no units")
        used = {}
        for segment, branches in enumerate(segments):
            if not isinstance(branches, (list, tuple)) or not branches:
                raise ValueError(f"string {name}: segment {segment} is empty")
            for branch, entry in enumerate(branches):
                if not isinstance(entry, (list, tuple)) or len(entry) != 2:
                    raise ValueError(f"string {name}: segment {segment} lists (unit type, count) branches, "
                                     f"not {entry!r}")
                unit, count = entry
                if not isinstance(unit, str) or unit not in units:
                    raise ValueError(f"string {name} uses unit type {unit!r}, which is not drawn")
                if not whole(count) or count < 1:
                    raise ValueError(f"string {name} needs at least one {unit} unit, not {count!r}")
                if unit in used:
                    raise ValueError(f"string {name} uses unit type {unit} in two branches, "
                                     f"{used[unit]} and {(segment, branch)}")
                used[unit] = (segment, branch)
    if not whole(rows) or rows < 1:
        raise ValueError(f"the array needs at least one row, not {rows!r}")
    if dummy not in units:
        raise ValueError(f"dummy type {dummy!r} is not a unit type")


def groups(strings):
    """Each branch's key, (string, unit type, segment, branch), and its unit count."""
    return {(name, unit, segment, branch): count
            for name, segments in strings.items()
            for segment, branches in enumerate(segments)
            for branch, (unit, count) in enumerate(branches)}


def nodes(name, segments):
    """The nets between the segments of a string, its ports at the two ends."""
    start, end = ports([name])[name]
    return [start, *(f"{name}_node{index}" for index in range(1, len(segments))), end]


def draw(canvas, strings, units, rows, dummy, ring_net="VSS", gap=1.0, margin=3.0):
    """Draw the array into the canvas's top cell and return its grid of group keys.

    strings maps each string's name to its segments, from port NAMEP to NAMEN. A segment lists
    its branches in parallel, (unit type, count) each, whose units are chained in series; a
    segment of one branch is a plain series group. Every branch is one group of the
    common-centroid arrangement, keyed (string, unit type, segment, branch), and the dummies
    are keyed ("dummy", type). units maps each unit type to a DeviceCell whose ports P and M are
    the pads at its top and bottom ends. Every unit sits upright in rows as tall as the tallest.
    """
    check(strings, units, rows, dummy)
    grid = arrangement(groups(strings), rows)
    heights = {key: unit.box.height() for key, unit in units.items()}
    widths = {key: unit.box.width() for key, unit in units.items()}
    row_height = max(heights.values())

    # unit places, rows centred on x = 0
    placed_rows = []
    for row, keys in enumerate(grid):
        entries = [("dummy", dummy)] + list(keys) + [("dummy", dummy)]
        span = sum(widths[key[1]] for key in entries) + gap * (len(entries) - 1)
        x = -span / 2
        placed = []
        for key in entries:
            placed.append(Placed(key, row, x + widths[key[1]] / 2))
            x += widths[key[1]] + gap
        placed_rows.append(placed)

    # chains: each branch row by row in a snake, from its segment's first node to the next
    ends = ports(strings)
    links = {}
    for name, segments in strings.items():
        joints = nodes(name, segments)
        for segment, branches in enumerate(segments):
            for branch, (unit_type, _) in enumerate(branches):
                key = (name, unit_type, segment, branch)
                chain = []
                for row, placed in enumerate(placed_rows):
                    members = [unit for unit in placed if unit.key == key]
                    chain += members if row % 2 == 0 else members[::-1]
                previous = None
                for order, unit in enumerate(chain):
                    enter = exit_side if previous is not None and previous.row == unit.row else "top"
                    exit_side = "bottom" if enter == "top" else "top"
                    entry_net = joints[segment] if order == 0 else f"{name}_{segment}_{branch}_{order}"
                    exit_net = joints[segment + 1] if order == len(chain) - 1 else \
                        f"{name}_{segment}_{branch}_{order + 1}"
                    links[id(unit)] = ((enter, entry_net), (exit_side, exit_net))
                    previous = unit

    # channel plan, then the row pitch that fits it
    router = Router(canvas)
    for placed in placed_rows:
        for unit in placed:
            if unit.key[0] != "dummy":
                for side, net in links[id(unit)]:
                    router.connect(net, (unit.row, side), unit.x, unit)
    half_width = max(abs(unit.x) + widths[unit.key[1]] / 2 for placed in placed_rows for unit in placed)
    spine_x = half_width + margin
    ports_up = {port for pair in ends.values() for port in pair}
    tracks = router.plan(spine_x, ports_up)
    # one channel height everywhere keeps the rows point-symmetric in y
    channel = router.channel_height(max(tracks.values()))

    y = 0.0
    row_y = []
    for _ in placed_rows:
        y -= channel + row_height / 2
        row_y.append(y)
        y -= row_height / 2 + channel
    shift = -(row_y[0] + row_y[-1]) / 2
    row_y = [value + shift for value in row_y]
    top_edge = row_y[0] + row_height / 2 + channel
    bottom_edge = row_y[-1] - row_height / 2 - channel

    # units, and each pin on its pad
    channel_base = {}
    for row, placed in enumerate(placed_rows):
        channel_base[(row, "top")] = (row_y[row] + row_height / 2, 1)
        channel_base[(row, "bottom")] = (row_y[row] - row_height / 2, -1)
        for unit in placed:
            unit.y = row_y[row]
            canvas.place(units[unit.key[1]].cell, unit.x, unit.y)

    def pad(unit, terminal):
        metal, box = units[unit.key[1]].ports[terminal]
        return metal, unit.y + box.center().y

    for net, pins in router.pins.items():
        router.pins[net] = [(channel, x, pad(unit, "P" if channel[1] == "top" else "M")) for channel, x, unit in pins]

    # ring, dummies tied to it, routing
    right = router.right_edge(spine_x) + margin
    ring = canvas.ptap_ring(-half_width - margin - 1.0, bottom_edge - margin, right + 1.0, top_edge + margin)
    overlap = guardring.tap_width(canvas.kit) / 2
    for placed in placed_rows:
        for unit in (unit for unit in placed if unit.key[0] == "dummy"):
            toward = ring[0] - overlap if unit.x < 0 else ring[2] + overlap
            for terminal in ("P", "M"):
                metal, box = units[unit.key[1]].ports[terminal]
                low, high = unit.y + box.bottom, unit.y + box.top
                canvas.rect(canvas.metal(metal), unit.x, low, toward, high)
    router.draw(channel_base, top_edge + margin + 1.0, ports_up)
    width = guardring.tap_width(canvas.kit)
    canvas.label(ring_net, 1, ring[0] - width, ring[1], ring[0], ring[1] + 1.0)
    return grid
