"""Matched poly resistor array: the R and T strings, interleaved in common-centroid rows."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hadtick.device.magic import Device, generate
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.layout.patterns import arrangement

strings = ("R", "T")
types = ("xhigh", "high")
ports = {"R": ("RP", "RN"), "T": ("TP", "TN")}


@dataclass(frozen=True)
class Unit:
    kind: str
    w: float
    l: float

    def device(self, kit):
        return Device(f"{self.kind}_{self.w:.2f}_l{self.l:g}".replace(".", "p"),
                      kit.resistor_device(self.kind, self.w),
                      {"l": self.l, "guard": 0})


@dataclass
class Params:
    units: dict
    counts: dict
    rows: int
    dummy: str

    def check(self, kit):
        for name, unit in self.units.items():
            kit.resistor_device(unit.kind, unit.w)
            if unit.l < kit.resistors[unit.kind]["lmin"]:
                raise ValueError(f"unit {name}: l = {unit.l} um is below the kit's {kit.resistors[unit.kind]['lmin']} um")
        for key, count in self.counts.items():
            if count < 1:
                raise ValueError(f"string {key[0]} needs at least one {key[1]} unit, not {count}")
        if self.rows < 1:
            raise ValueError(f"the array needs at least one row, not {self.rows}")
        if self.dummy not in self.units:
            raise ValueError(f"dummy type {self.dummy!r} is not a unit type")


def read_params(path):
    try:
        table = tomllib.loads(Path(path).read_text())
        units = {name: Unit(table["unit"][name]["kind"], float(table["unit"][name]["w"]),
                            float(table["unit"][name]["l"])) for name in types}
        counts = {(string, name): int(table["count"][f"{string.lower()}_{name}"])
                  for string in strings for name in types}
        return Params(units, counts, int(table["array"]["rows"]), table["array"]["dummy"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"can't read the array's parameters from {path}: {error}") from error


@dataclass
class Placed:
    key: tuple
    row: int
    x: float
    y: float
    half_width: float


class Router:
    """Channels of met2 tracks above and below each row, and met3 columns on the right."""

    track_pitch = 0.62
    column_pitch = 0.8

    def __init__(self, canvas):
        self.canvas = canvas
        self.pins = {}

    def connect(self, net, channel, x, pad_y):
        self.pins.setdefault(net, []).append((channel, x, pad_y))

    def plan(self, spine_x, ports_up):
        nets_by_channel = {}
        spine = {}
        for net, pins in self.pins.items():
            channels = {pin[0] for pin in pins}
            if len(channels) > 1 or net in ports_up:
                spine[net] = spine_x + len(spine) * self.column_pitch
            for channel in channels:
                nets_by_channel.setdefault(channel, []).append(net)
        self.spine = spine
        self.tracks = {}
        for channel, nets in nets_by_channel.items():
            spans = []
            for net in nets:
                xs = [pin[1] for pin in self.pins[net] if pin[0] == channel]
                if net in spine:
                    xs.append(spine[net])
                spans.append((min(xs), max(xs), net))
            ends = []
            for left, right, net in sorted(spans):
                for track, end in enumerate(ends):
                    if end + 0.5 < left:
                        ends[track] = right
                        break
                else:
                    track = len(ends)
                    ends.append(right)
                self.tracks[(channel, net)] = (track, left, right)
        return {channel: 1 + max(self.tracks[(c, n)][0] for (c, n) in self.tracks if c == channel)
                for channel in nets_by_channel}

    def draw(self, channel_base, top_y, ports_up):
        canvas = self.canvas
        rules = canvas.kit.rules
        stub = rules["via.size"] + 2 * rules["met1.via.enclosure"]
        track_width = stub
        columns = {}
        for (channel, net), (track, left, right) in self.tracks.items():
            base, direction = channel_base[channel]
            y = base + direction * (0.5 + track * self.track_pitch)
            canvas.rect("met2", left - stub / 2, y - track_width / 2, right + stub / 2, y + track_width / 2)
            for pin_channel, x, pad_y in self.pins[net]:
                if pin_channel == channel:
                    canvas.rect("met1", x - stub / 2, pad_y, x + stub / 2, y + direction * stub / 2)
                    canvas.via1(x, y)
            if net in self.spine:
                canvas.via2(self.spine[net], y)
                columns.setdefault(net, []).append(y)
        width = canvas.wide("met3", rules["via2.size"] + 2 * rules["met3.via2.enclosure"])
        for net, ys in columns.items():
            x = self.spine[net]
            high = top_y if net in ports_up else max(ys)
            canvas.rect("met3", x - width / 2, min(ys) - width / 2, x + width / 2, high + width / 2)
            if net in ports_up:
                canvas.label(net, "met3", x - width / 2, top_y - 1.0, x + width / 2, top_y + width / 2)


def build(kit, params, folder, name="resarray_timing"):
    """Generate the unit devices with Magic and draw the array into folder/NAME.gds."""
    params.check(kit)
    grid = arrangement(params.counts, params.rows)
    folder = Path(folder)
    canvas = Canvas(kit, name)
    cells = {key: canvas.import_cell(generate(kit, unit.device(kit), folder / "devices"))
             for key, unit in params.units.items()}

    gap = 1.0
    pad_inset = 1.2
    heights = {key: cell.dbbox().height() for key, cell in cells.items()}
    widths = {key: cell.dbbox().width() for key, cell in cells.items()}
    row_height = max(heights.values())

    # unit places, rows centred on x = 0
    rows = []
    for row, keys in enumerate(grid):
        entries = [("dummy", params.dummy)] + list(keys) + [("dummy", params.dummy)]
        span = sum(widths[key[1]] for key in entries) + gap * (len(entries) - 1)
        x = -span / 2
        placed = []
        for key in entries:
            half = widths[key[1]] / 2
            placed.append(Placed(key, row, x + half, 0.0, half))
            x += 2 * half + gap
        rows.append(placed)

    # chain order: xhigh units first, then high units, row by row in a snake
    router = Router(canvas)
    chains = {}
    for string in strings:
        chain = []
        for unit_type in types:
            for row, placed in enumerate(rows):
                members = [unit for unit in placed if unit.key == (string, unit_type)]
                chain += members if row % 2 == 0 else members[::-1]
        chains[string] = chain
    links = {}
    for string, chain in chains.items():
        previous = None
        for order, unit in enumerate(chain):
            if previous is not None and previous.row == unit.row:
                enter = exit_side
            else:
                enter = "top"
            exit_side = "bottom" if enter == "top" else "top"
            entry_net = ports[string][0] if order == 0 else f"{string}{order}"
            exit_net = ports[string][1] if order == len(chain) - 1 else f"{string}{order + 1}"
            links[id(unit)] = ((enter, entry_net), (exit_side, exit_net))
            previous = unit

    # channel plan, then the row pitch that fits it
    for placed in rows:
        for unit in placed:
            if unit.key[0] == "dummy":
                continue
            for side, net in links[id(unit)]:
                router.connect(net, (unit.row, side), unit.x, unit)
    half_width = max(abs(unit.x) + unit.half_width for placed in rows for unit in placed)
    spine_x = half_width + 3.0
    ports_up = {port for pair in ports.values() for port in pair}
    tracks = router.plan(spine_x, ports_up)
    # one channel height everywhere keeps the rows point-symmetric in y
    height = 1.0 + max(tracks.values()) * Router.track_pitch
    channel_height = {(row, side): height for row in range(len(rows)) for side in ("top", "bottom")}

    y = 0.0
    row_y = []
    for row in range(len(rows)):
        y -= channel_height[(row, "top")] + row_height / 2
        row_y.append(y)
        y -= row_height / 2 + channel_height[(row, "bottom")]
    shift = -(row_y[0] + row_y[-1]) / 2
    row_y = [value + shift for value in row_y]
    top_edge = row_y[0] + row_height / 2 + channel_height[(0, "top")]
    bottom_edge = row_y[-1] - row_height / 2 - channel_height[(len(rows) - 1, "bottom")]

    # units and their pads
    channel_base = {}
    for row, placed in enumerate(rows):
        channel_base[(row, "top")] = (row_y[row] + row_height / 2, 1)
        channel_base[(row, "bottom")] = (row_y[row] - row_height / 2, -1)
        for unit in placed:
            unit.y = row_y[row]
            canvas.place(cells[unit.key[1]], unit.x, unit.y)
    for net, pins in router.pins.items():
        router.pins[net] = [(channel, x, unit.y + channel_base[channel][1] * (heights[unit.key[1]] / 2 - pad_inset))
                            for channel, x, unit in pins]

    # ring, dummies tied to it, routing
    margin = 3.0
    right = spine_x + len(router.spine) * Router.column_pitch + margin
    ring = canvas.ptap_ring(-half_width - margin - 1.0, bottom_edge - margin, right + 1.0, top_edge + margin)
    for placed in rows:
        for unit in (unit for unit in placed if unit.key[0] == "dummy"):
            toward = ring[0] - 0.2 if unit.x < 0 else ring[2] + 0.2
            for sign in (1, -1):
                pad_y = unit.y + sign * (heights[unit.key[1]] / 2 - pad_inset - 0.5)
                canvas.rect("met1", unit.x, pad_y - 0.2, toward, pad_y + 0.2)
    router.draw(channel_base, top_edge + margin + 1.0, ports_up)
    canvas.label("VSS", "met1", ring[0] - 0.4, ring[1], ring[0], ring[1] + 1.0)
    return canvas.write(folder / f"{name}.gds"), grid


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the matched resistor array.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--params", default=None, help="sizing table, default hadtick/sizing/KIT_resmix.toml")
    parser.add_argument("--out", default=None, help="output folder, default build/gds/KIT")
    parser.add_argument("--name", default="resarray_timing")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        params = read_params(args.params or Path(__file__).parent.parent / "sizing" / f"{args.kit}_resmix.toml")
        path, grid = build(kit, params, args.out or f"build/gds/{args.kit}", args.name)
    except (ValueError, RuntimeError) as error:
        print(f"resarray: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    for row in grid:
        print(" ".join(f"{key[0]}{'X' if key[1] == 'xhigh' else 'H'}" for key in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
