"""The comparator's input pair from the kit's pair device table."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from hadtick import device
from hadtick.block.table import check_device, entries, read_table, whole
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.layout.patterns import common_centroid
from hadtick.prim import diffpair

cell_name = "diffpair_cmp"
ports = ("INP", "INN", "DP", "DN", "S", "B")

# Gate and drain of each group's units; the dummies have every terminal on B
groups = {"A": ("INP", "DP"), "B": ("INN", "DN")}
sizing_folder = Path(__file__).resolve().parent.parent / "sizing"


@dataclass(frozen=True)
class Params:
    kit: str
    model: str
    w: float
    l: float
    nf: int
    units: int
    dummies: int

    def check(self, kit):
        check_device(kit, self, "pmos_lvt", "pair")
        if self.nf != 1:
            raise ValueError(f"the pair is wired for one finger a unit, not nf = {self.nf}")
        common_centroid(self.units)

    def row(self):
        """Unit kinds from left to right: "A", "B" or "dummy"."""
        return diffpair.order(self.units, self.dummies)


def read_params(path):
    table, kit, model, w, l = read_table(path, "pair")
    keys = ("device.nf", "pair.units", "pair.dummies")
    nf, units, dummies = entries(path, "pair", table, keys)
    for key, value in zip(keys, (nf, units, dummies)):
        if not whole(value) or value < 1:
            raise ValueError(f"{path}: {key} must be a whole number of at least 1, not {value!r}")
    return Params(kit, model, w, l, nf, units, dummies)


def default_table(kit_name):
    return sizing_folder / f"{kit_name}_diffpair.toml"


def build(kit, params, folder):
    """Draw the unit and folder/diffpair_cmp.gds."""
    params.check(kit)
    folder = Path(folder)
    canvas = Canvas(kit, cell_name)
    unit = device.mos(canvas, "pmos_lvt", params.w, params.l, folder / "devices", fingers=params.nf)
    diffpair.draw(canvas, unit, params.units, params.dummies, groups, "S", "B")
    return canvas.write(folder / f"{cell_name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.block.diffpair_cmp",
                                     description="Draw the comparator's input pair.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--params", default=None, help="device table, default hadtick/sizing/KIT_diffpair.toml")
    parser.add_argument("--out", default=None, help="output folder, default build/gds/KIT")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        params = read_params(args.params or default_table(args.kit))
        path = build(kit, params, args.out or f"build/gds/{args.kit}")
    except (ValueError, RuntimeError) as error:
        print(f"diffpair_cmp: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
