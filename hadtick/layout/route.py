"""Channel routing: stubs on metal 1, tracks on metal 2 in channels beside device rows, and metal 3
columns that join the channels and carry the ports."""

import math

from hadtick import kit as kits

stub_metal, track_metal, column_metal = 1, 2, 3


def up(kit, value):
    step = kit.rules["grid"]
    return kit.snap(math.ceil(value / step - 1e-6) * step)


class Router:
    def __init__(self, canvas):
        self.canvas = canvas
        self.pins = {}
        kit = canvas.kit
        self.stub = canvas.land(stub_metal, track_metal)[0]
        track_land = max(canvas.land(stub_metal, track_metal)[1], canvas.land(track_metal, column_metal)[0])
        self.track_width = canvas.land(stub_metal, track_metal)[1]
        self.track_pitch = up(kit, track_land + kits.metal_rules(kit, track_metal)["space"])
        self.column_width = canvas.land(track_metal, column_metal)[1]
        column_land = max(self.column_width, track_land)
        self.column_pitch = up(kit, column_land + max(kits.metal_rules(kit, column_metal)["space"],
                                                      kits.metal_rules(kit, track_metal)["space"]))

    def connect(self, net, channel, x, pad):
        """A pin of net in a channel at x, landing on pad (metal index, y) of a device."""
        self.pins.setdefault(net, []).append((channel, x, pad))

    def plan(self, spine_x, ports_up):
        """Tracks for every net in every channel, and a column right of spine_x for each net that
        spans channels or leaves as a port. Returns the number of tracks of each channel."""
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
                    if end + self.track_pitch < left:
                        ends[track] = right
                        break
                else:
                    track = len(ends)
                    ends.append(right)
                self.tracks[(channel, net)] = (track, left, right)
        return {channel: 1 + max(self.tracks[(c, n)][0] for (c, n) in self.tracks if c == channel)
                for channel in nets_by_channel}

    def channel_height(self, tracks):
        return (tracks + 1) * self.track_pitch

    def draw(self, channel_base, top_y, ports_up):
        """channel_base maps a channel to (y of the row's edge, +1 upwards or -1 downwards)."""
        canvas = self.canvas
        stub_layer, track_layer, column_layer = (canvas.metal(index) for index in (stub_metal, track_metal,
                                                                                   column_metal))
        columns = {}
        for (channel, net), (track, left, right) in self.tracks.items():
            base, direction = channel_base[channel]
            y = base + direction * (track + 1) * self.track_pitch
            half = self.track_width / 2
            canvas.rect(track_layer, left - half, y - half, right + half, y + half)
            for pin_channel, x, (metal, pad_y) in self.pins[net]:
                if pin_channel != channel:
                    continue
                if metal < stub_metal:
                    canvas.via(x, pad_y, metal, stub_metal)
                canvas.rect(stub_layer, x - self.stub / 2, pad_y, x + self.stub / 2, y + direction * self.stub / 2)
                canvas.via(x, y, stub_metal, track_metal)
            if net in self.spine:
                canvas.via(self.spine[net], y, track_metal, column_metal)
                columns.setdefault(net, []).append(y)
        width = self.column_width
        for net, ys in columns.items():
            x = self.spine[net]
            high = top_y if net in ports_up else max(ys)
            canvas.rect(column_layer, x - width / 2, min(ys) - width / 2, x + width / 2, high + width / 2)
            if net in ports_up:
                canvas.label(net, column_layer, x - width / 2, top_y - 3 * width, x + width / 2, top_y + width / 2)

    def right_edge(self, spine_x):
        return spine_x + len(self.spine) * self.column_pitch
