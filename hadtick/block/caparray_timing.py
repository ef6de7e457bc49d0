"""The timing capacitor array: the MIM units of C_A and C_B from the kit's capacitor sizing."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hadtick import device
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.prim import caparray

names = ("CA", "CB")
sizing_folder = Path(__file__).resolve().parent.parent / "sizing"


@dataclass
class Params:
    w: float
    l: float
    units: int
    rings: int

    def check(self, kit):
        low, high = kit.mim["wmin"], kit.mim["wmax"]
        for name, value in (("w", self.w), ("l", self.l)):
            if not low <= value <= high:
                raise ValueError(f"unit {name} = {value:g} um is outside the generator's {low:g} to {high:g} um")
            if abs(value * 100 - round(value * 100)) > 1e-6:
                raise ValueError(f"unit {name} = {value} um is not on the 0.01 um grid")
        if self.w != self.l:
            # A square unit keeps w and l when it is turned
            raise ValueError(f"units are placed in four orientations, so w and l must be equal, not {self.w:g} and {self.l:g}")
        if self.units < 2 or self.units % 2:
            raise ValueError(f"each capacitor needs an even number of units, at least 2, not {self.units}")
        if self.rings < 1:
            raise ValueError(f"the array needs at least one ring of dummies, not {self.rings}")

    @property
    def side(self):
        return caparray.side(self.units)

    @property
    def places(self):
        return caparray.places(self.units, self.rings)

    @property
    def dummies(self):
        return caparray.dummies(self.units, self.rings)


def read_params(path, kit_name=None):
    try:
        table = tomllib.loads(Path(path).read_text())
        values = (table["unit"]["w"], table["unit"]["l"], table["array"]["units"], table["array"]["dummy_rings"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"can't read the array's parameters from {path}: {error}") from error
    w, l, units, rings = values
    for name, value in (("unit.w", w), ("unit.l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{path}: {name} must be a length in um, not {value!r}")
    for name, value in (("array.units", units), ("array.dummy_rings", rings)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"{path}: {name} must be a whole number, not {value!r}")
    if kit_name is not None and table.get("kit", kit_name) != kit_name:
        raise ValueError(f"{path} is for kit {table['kit']!r}, not {kit_name!r}")
    return Params(float(w), float(l), units, rings)


def build(kit, params, folder, name="caparray_timing"):
    """Draw the unit and the array into folder/NAME.gds; return the path and the grid of kinds."""
    params.check(kit)
    folder = Path(folder)
    canvas = Canvas(kit, name)
    unit = device.mim(canvas, params.w, params.l, folder / "devices", caparray.contact_cuts, caparray.contact_side)
    kinds = caparray.draw(canvas, unit, params.units, params.rings, names)
    return canvas.write(folder / f"{name}.gds"), kinds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.block.caparray_timing",
                                     description="Draw the timing capacitor array.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--params", default=None, help="sizing table, default hadtick/sizing/KIT_caparray.toml")
    parser.add_argument("--out", default=None, help="output folder, default build/gds/KIT")
    parser.add_argument("--name", default="caparray_timing")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        params = read_params(args.params or sizing_folder / f"{args.kit}_caparray.toml", kit.name)
        path, kinds = build(kit, params, args.out or f"build/gds/{args.kit}", args.name)
    except (ValueError, RuntimeError) as error:
        print(f"caparray_timing: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    for row in kinds:
        print(" ".join({"A": "A", "B": "B", "dummy": "."}[key] for key in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
