"""The integrators' reset switch with its twin, and the comparator's input-swap switches, from the
kit's switch device table."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from hadtick import device
from hadtick.block.table import check_device, entries, read_table, whole
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.prim import switch

cells = ("switch_twin", "switch_swap")
ports = {
    "switch_twin": ("D", "G", "DT", "VDD", "VSS"),
    "switch_swap": ("A", "B", "P", "N", "S", "SB", "VSS"),
}

# Nets of the switches between the end dummies, left to right: left diffusion, gate, right diffusion
slots = {
    "switch_twin": (("VSS", "G", "D"), ("VSS", "VDD", "DT")),
    "switch_swap": (("A", "S", "P"), ("A", "SB", "N"), ("B", "SB", "P"), ("B", "S", "N")),
}

# Tracks of the swap switches from the row outwards. A and B share the first track and have the
# same shape two slots apart, as do P and N one slot apart, and each of P and N crosses the
# other's track once. The gates have the channel below to themselves, which keeps their coupling
# into A, B, P and N small.
above = (("A", "B"), ("P",), ("N",))
below = (("SB",), ("S",))
sizing_folder = Path(__file__).resolve().parent.parent / "sizing"


@dataclass(frozen=True)
class Params:
    kit: str
    model: str
    w: float
    l: float
    nf: int

    def check(self, kit):
        check_device(kit, self, "nmos", "switch")
        if self.nf != 1:
            raise ValueError(f"the switch cells are wired for one finger, not nf = {self.nf}")


def read_params(path):
    table, kit, model, w, l = read_table(path, "switch")
    nf, = entries(path, "switch", table, ("device.nf",))
    if not whole(nf):
        raise ValueError(f"{path}: device.nf must be a whole number, not {nf!r}")
    return Params(kit, model, w, l, nf)


def default_table(kit_name):
    return sizing_folder / f"{kit_name}_switch.toml"


def build(kit, params, folder, names=cells):
    """Draw the device and each cell into folder/NAME.gds."""
    params.check(kit)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise ValueError(f"no switch cell {', '.join(unknown)}; the cells are {', '.join(cells)}")
    folder = Path(folder)
    paths = []
    for name in names:
        canvas = Canvas(kit, name)
        unit = device.mos(canvas, "nmos", params.w, params.l, folder / "devices", guard=True)
        if name == "switch_twin":
            switch.draw_twin(canvas, unit, slots[name], "VSS")
        else:
            switch.draw_swap(canvas, unit, slots[name], above, below, "VSS")
        paths.append(canvas.write(folder / f"{name}.gds"))
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.block.switch_cells",
                                     description="Draw the reset switch with its twin, and the input-swap switches.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--params", default=None, help="device table, default hadtick/sizing/KIT_switch.toml")
    parser.add_argument("--out", default=None, help="output folder, default build/gds/KIT")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        params = read_params(args.params or default_table(args.kit))
        paths = build(kit, params, args.out or f"build/gds/{args.kit}")
    except (ValueError, RuntimeError) as error:
        print(f"switch_cells: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
