"""The timing resistor array: strings R and T = h·R from the kit's resistor mix."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hadtick import device
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.prim import resarray

strings = ("R", "T")
signs = ("negative", "positive")
sizing_folder = Path(__file__).resolve().parent.parent / "sizing"


@dataclass(frozen=True)
class Unit:
    kind: str
    w: float
    l: float
    tc: str = "negative"


@dataclass
class Params:
    units: dict
    counts: dict
    rows: int
    dummy: str

    def order(self):
        """Unit type names, the negative coefficient first."""
        return sorted(self.units, key=lambda name: signs.index(self.units[name].tc))

    def runs(self):
        return {string: [(name, self.counts[(string, name)]) for name in self.order()] for string in strings}

    def check(self, kit):
        for name, unit in self.units.items():
            if unit.kind not in kit.resistors:
                raise ValueError(f"unit {name}: {kit.name} has no resistor {unit.kind!r}")
            kit.resistor_device(unit.kind, unit.w)
            if unit.l < kit.resistors[unit.kind]["lmin"] - 1e-9:
                raise ValueError(f"unit {name}: l = {unit.l} um is below the kit's {kit.resistors[unit.kind]['lmin']} um")
            if unit.tc != kit.resistors[unit.kind]["tc"]:
                raise ValueError(f"unit {name}: {unit.kind} has a {kit.resistors[unit.kind]['tc']} coefficient, "
                                 f"not {unit.tc}")
        for key, count in self.counts.items():
            if count < 1:
                raise ValueError(f"string {key[0]} needs at least one {key[1]} unit, not {count}")
        if self.rows < 1:
            raise ValueError(f"the array needs at least one row, not {self.rows}")
        if self.dummy not in self.units:
            raise ValueError(f"dummy type {self.dummy!r} is not a unit type")


def read_params(path):
    """Units, counts, rows and the dummy type from a resistor mix table."""
    try:
        table = tomllib.loads(Path(path).read_text())
        units = {name: Unit(entry["kind"], float(entry["w"]), float(entry["l"]), entry["tc"])
                 for name, entry in table["unit"].items()}
        if sorted(unit.tc for unit in units.values()) != sorted(signs):
            raise ValueError("the mix needs one unit type of each coefficient sign, "
                             f"not {sorted(unit.tc for unit in units.values())}")
        counts = {(string, name): int(table["count"][f"{string.lower()}_{name}"])
                  for string in strings for name in units}
        known = {f"{string.lower()}_{name}" for string in strings for name in units}
        stray = sorted(set(table["count"]) - known)
        if stray:
            raise ValueError(f"counts {', '.join(stray)} name no unit type")
        return Params(units, counts, int(table["array"]["rows"]), table["array"]["dummy"])
    except (OSError, KeyError, TypeError, ValueError, AttributeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"can't read the array's parameters from {path}: {error}") from error


def build(kit, params, folder, name="resarray_timing"):
    """Draw the unit devices and the array into folder/NAME.gds; return the path and the grid."""
    params.check(kit)
    folder = Path(folder)
    canvas = Canvas(kit, name)
    units = {key: device.resistor(canvas, unit.kind, unit.w, unit.l, folder / "devices")
             for key, unit in params.units.items()}
    grid = resarray.draw(canvas, params.runs(), units, params.rows, params.dummy)
    return canvas.write(folder / f"{name}.gds"), grid


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.block.timing_array",
                                     description="Draw the timing resistor array.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--params", default=None, help="sizing table, default hadtick/sizing/KIT_resmix.toml")
    parser.add_argument("--out", default=None, help="output folder, default build/gds/KIT")
    parser.add_argument("--name", default="resarray_timing")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        params = read_params(args.params or sizing_folder / f"{args.kit}_resmix.toml")
        path, grid = build(kit, params, args.out or f"build/gds/{args.kit}", args.name)
    except (ValueError, RuntimeError) as error:
        print(f"timing_array: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    names = list(params.units)
    first = next((index for index in range(min(map(len, names))) if len({name[index] for name in names}) > 1), 0)
    short = {name: name[first].upper() for name in names}
    for row in grid:
        print(" ".join(f"{key[0]}{short[key[1]]}" for key in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
