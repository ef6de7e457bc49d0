"""The timing resistor array: strings R and T = h·R from the kit's resistor mix."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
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
    """Unit types, and each string as its segments of (unit type, count) branches."""

    units: dict
    strings: dict
    rows: int
    dummy: str
    h: Fraction = Fraction(3, 4)

    @property
    def counts(self):
        return resarray.groups(self.strings)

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
        if sorted(self.strings) != sorted(strings):
            raise ValueError(f"the array holds strings {', '.join(strings)}, not {', '.join(sorted(self.strings))}")
        resarray.check(self.strings, self.units, self.rows, self.dummy)
        scaled(self.strings, self.h)


def scaled(network, h):
    """Refuse a T that isn't h times R branch by branch, in the same segments and unit types."""
    shape = {name: [[unit for unit, _ in branches] for branches in network[name]] for name in strings}
    if shape["R"] != shape["T"]:
        raise ValueError(f"strings R and T need the same segments, branches and unit types, not {shape['R']} "
                         f"and {shape['T']}")
    for segment, (r_branches, t_branches) in enumerate(zip(network["R"], network["T"])):
        for (unit, r_count), (_, t_count) in zip(r_branches, t_branches):
            if Fraction(t_count) != h * r_count:
                raise ValueError(f"segment {segment}: T has {t_count} {unit} units, not h = {h} times R's "
                                 f"{r_count}")


def read_network(table, units):
    """Each string's segments as lists of (unit type, count) branches, every field checked."""
    given = table["string"]
    if not isinstance(given, dict):
        raise ValueError("string must be a table of R and T")
    stray = sorted(set(given) - set(strings))
    if stray:
        raise ValueError(f"strings {', '.join(stray)} are not drawn; the array holds {', '.join(strings)}")
    network = {}
    for name in strings:
        if name not in given:
            raise ValueError(f"string {name} is missing")
        segments = given[name]
        if not isinstance(segments, list) or not segments:
            raise ValueError(f"string {name} must list its segments")
        network[name] = []
        used = set()
        for segment, branches in enumerate(segments):
            if not isinstance(branches, list) or not branches:
                raise ValueError(f"string {name}: segment {segment} must list its branches")
            parsed = []
            for branch in branches:
                if not isinstance(branch, dict) or set(branch) != {"unit", "count"}:
                    raise ValueError(f"string {name}: segment {segment} has a branch {branch!r}, "
                                     "not a table of unit and count")
                unit, count = branch["unit"], branch["count"]
                if not isinstance(unit, str) or unit not in units:
                    raise ValueError(f"string {name} uses unit {unit!r}, which is not a unit type")
                if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                    raise ValueError(f"string {name}: segment {segment} needs at least one {unit} unit, not {count!r}")
                if unit in used:
                    raise ValueError(f"string {name} has {unit} in two branches")
                used.add(unit)
                parsed.append((unit, count))
            network[name].append(parsed)
    return network


def read_params(path):
    """Units, the strings' networks, rows and the dummy type from a resistor mix table."""
    try:
        table = tomllib.loads(Path(path).read_text())
        if "count" in table:
            raise ValueError("the [count] table gave way to [string], which lists each string's segments")
        units = {name: Unit(entry["kind"], float(entry["w"]), float(entry["l"]), entry["tc"])
                 for name, entry in table["unit"].items()}
        given = sorted({unit.tc for unit in units.values()})
        if given != sorted(signs):
            raise ValueError(f"the mix needs unit types of each coefficient sign, not {given}")
        network = read_network(table, units)
        h = Fraction(str(table["h"]))
        params = Params(units, network, int(table["array"]["rows"]), table["array"]["dummy"], h)
        resarray.check(params.strings, params.units, params.rows, params.dummy)
        scaled(network, h)
        return params
    except (OSError, KeyError, TypeError, ValueError, AttributeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"can't read the array's parameters from {path}: {error}") from error


def build(kit, params, folder, name="resarray_timing"):
    """Draw the unit devices and the array into folder/NAME.gds; return the path and the grid."""
    params.check(kit)
    folder = Path(folder)
    canvas = Canvas(kit, name)
    units = {key: device.resistor(canvas, unit.kind, unit.w, unit.l, folder / "devices")
             for key, unit in params.units.items()}
    grid = resarray.draw(canvas, params.strings, units, params.rows, params.dummy)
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
    places = sorted({key[2:] for key in params.counts})
    letters = {place: chr(ord("A") + index) for index, place in enumerate(places)}
    for place, letter in letters.items():
        found = {key[0]: (key[1], count) for key, count in params.counts.items() if key[2:] == place}
        units = ", ".join(f"{string} {count} {unit}" for string, (unit, count) in sorted(found.items()))
        print(f"{letter}: segment {place[0]} branch {place[1]}, {units}")
    print(f"dummies d: {params.dummy}")
    for row in grid:
        print(" ".join(["d", *(f"{key[0]}{letters[key[2:]]}" for key in row), "d"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
