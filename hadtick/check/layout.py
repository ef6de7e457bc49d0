"""Layout checks of a GDS against its schematic, printed as signoff figures."""

import argparse
import re
import sys
from collections import Counter

from hadtick.check import CheckError, arrays, gds, mirrors, netlist, pairs, switches
from hadtick.kit import load


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.check.layout", description=__doc__)
    parser.add_argument("--gds", required=True, help="layout to read")
    parser.add_argument("--cell", required=True, help="top cell in the GDS and in the schematic")
    parser.add_argument("--schematic", required=True, help="SPICE netlist written by xschem")
    parser.add_argument("--extracted", default=None,
                        help="netlist extracted from the same GDS, whose poly resistors, MIM capacitors and "
                        "transistors must match the devices read")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--spacing", type=float, default=20.0,
                        help="units closer than this, edge to edge in um, form one array")
    parser.add_argument("--tolerance", type=float, default=0.01,
                        help="distance in um within which a reflected unit lands on its partner")
    parser.add_argument("--ring-reach", type=float, default=10.0,
                        help="distance in um from a pair's or a mirror's units within which tap shapes can form an open ring")
    parser.add_argument("--switch-row", action="store_true",
                        help="read the transistors as one row of like switches with a tied dummy at each end, "
                        "in place of the mirror and pair checks")
    return parser.parse_args(argv)


def run(args):
    try:
        kit = load(args.kit)
    except ValueError as error:
        raise CheckError(str(error)) from None
    schematic = netlist.read(args.schematic)
    ports = netlist.ports(schematic, args.cell, path=args.schematic)
    declared = netlist.declared_arrays(schematic, args.cell, kit, path=args.schematic)
    declared_transistors = netlist.declared_transistors(schematic, args.cell, kit, path=args.schematic)
    reading = gds.read(args.gds, args.cell, kit)
    units = gds.units_of(reading)
    transistors = pairs.transistors_of(reading)
    if args.extracted is not None:
        cross_check(units, args.extracted, kit, transistors)
    figures, notes = arrays.check(units, reading.names, declared, spacing=args.spacing, tolerance=args.tolerance)

    # Cells without transistors keep the array figures alone. A switch row is judged as a row.
    # Otherwise the mirrors go first, and the pair check sees only the transistors that no mirror
    # took, so no device is judged twice.
    if args.switch_row:
        taps = pairs.Taps(reading, args.ring_reach)
        found, found_notes = switches.check(transistors, reading.names, declared_transistors, taps)
        for name, value in found.items():
            figures[name] = figures.get(name, 0) + value
        notes += found_notes
    elif transistors or declared_transistors:
        taps = pairs.Taps(reading, args.ring_reach)
        mirror_figures, mirror_notes, transistors, declared_transistors = mirrors.check(
            transistors, reading.names, declared_transistors, taps, ports=ports, spacing=args.spacing,
            tolerance=args.tolerance)
        pair_figures, pair_notes = pairs.check(transistors, reading.names, declared_transistors, taps,
                                               spacing=args.spacing, tolerance=args.tolerance)
        for found in (pair_figures, mirror_figures):
            for name, value in found.items():
                figures[name] = figures.get(name, 0) + value
        notes += mirror_notes + pair_notes
    return figures, notes


def cross_check(units, path, kit, transistors=()):
    """The extractor's poly resistors, by model and length (SKY130) or by model, w and l (a kit
    whose resistor width is a parameter), and its MIM capacitors and transistors, by model, w
    and l, must be the devices this check read.

    Returns the count of each (model, length) and (model, w, l) matched.
    """
    try:
        text = open(path, encoding="utf-8").read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"can't read the extracted netlist {path}: {error}") from None
    capacitor = kit.mim["device"]
    models = set(getattr(kit, "transistors", {}))
    pattern = getattr(kit, "transistor_pattern", None)
    fixed, generic = netlist.resistor_models(kit)
    suffix = getattr(kit, "extracted_suffix", "")
    subckts = {words[1].lower() for words in map(str.split, text.splitlines())
               if len(words) > 1 and words[0].lower() == ".subckt"}
    found = Counter()
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("*"):
            continue
        if fixed:
            match = re.match(r"^[xX]\S*\s.*?\s(sky130_fd_pr__res_(?:x?high)_po_(\d+p\d+))\s+l=([\d.]+)", line)
            if match:
                found[(match[1], round(float(match[3]), 3))] += 1
                continue
            if re.search(r"sky130_fd_pr__res_\w*po", line):
                raise CheckError(f"{path}:{number}: cannot read the poly resistor in {line.strip()[:80]!r}")
        elif resistor_line(line, generic, kit):
            # A PCell keeps its model's name as a cell, which Magic writes as a subcircuit
            # when the netlist is not flattened
            if resistor_model(line).lower() in subckts:
                raise CheckError(f"{path}:{number}: {resistor_model(line)} is a subcircuit of the netlist, "
                                 "which must be flat for the cross check")
            size = resistor_size(line, generic, suffix)
            if size is None:
                raise CheckError(f"{path}:{number}: cannot read the poly resistor in {line.strip()[:80]!r}")
            found[size] += 1
            continue
        if re.search(r"cap_mim", line) or capacitor in line.split():
            size = mim_size(line, capacitor, suffix)
            if size is None:
                raise CheckError(f"{path}:{number}: cannot read the MIM capacitor in {line.strip()[:80]!r}")
            found[(capacitor, *size)] += 1
        elif pattern and re.search(pattern, line):
            size = transistor_size(line, models, suffix)
            if size is None:
                raise CheckError(f"{path}:{number}: cannot read the transistor in {line.strip()[:80]!r}")
            found[size] += 1
    read = Counter()
    for unit in units:
        if unit.capacitor:
            read[(unit.kind, round(unit.width, 3), round(unit.length, 3))] += 1
        elif fixed:
            read[(kit.resistor_device(unit.kind, unit.width), round(unit.length, 3))] += 1
        else:
            read[(kit.resistor_device(unit.kind, unit.width), round(unit.width, 3), round(unit.length, 3))] += 1
    for transistor in transistors:
        read[transistor.size] += 1
    if found != read:
        raise CheckError(f"the GDS reads as {dict(read)} devices but {path} holds {dict(found)}")
    return found


decimal = r"\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def resistor_line(line, generic, kit):
    """Whether a line is a device of the kit's resistor models, or of a model that looks like
    one (kit.resistor_pattern), by the word that stands as its model."""
    model = resistor_model(line)
    if not model:
        return False
    if model.lower() in generic:
        return True
    return netlist.unreadable_model(kit, model, "resistor_pattern")


def resistor_model(line):
    """The last word before the parameters of an X line, or an empty string."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return ""
    positional = [word for word in words[1:] if "=" not in word]
    return positional[-1] if positional else ""


def resistor_size(line, generic, suffix):
    """(model, w, l) of a resistor whose width is a parameter, as Magic writes it
    (X0 P M SUB rhigh l=10u w=1u b=0 postsim=1), or None. Lengths carry the kit's suffix."""
    words = line.split()
    if len(words) < 7 or words[4].lower() not in generic or any("=" in word for word in words[1:5]):
        return None
    values = {}
    for word in words[5:]:
        match = re.fullmatch(rf"(w|l|b|m|postsim)=({decimal})([a-z]*)", word)
        if match is None or match[1] in values or match[3] != (suffix if match[1] in ("w", "l") else ""):
            return None
        values[match[1]] = float(match[2])
    if "w" not in values or "l" not in values or values.get("b", 0) != 0 or values.get("m", 1) != 1:
        return None
    return words[4], round(values["w"], 3), round(values["l"], 3)


def mim_size(line, model, suffix=""):
    """(w, l) of a MIM as Magic writes it (X0 TOP BOTTOM model l=12 w=8), or None. Lengths
    carry the kit's suffix."""
    words = line.split()
    if len(words) != 6 or words[0][0] not in "xX" or words[3] != model:
        return None
    values = {}
    for word in words[4:]:
        match = re.fullmatch(rf"([wl])=({decimal}){re.escape(suffix)}", word)
        if match is None or match[1] in values:
            return None
        values[match[1]] = round(float(match[2]), 3)
    return values["w"], values["l"]


def transistor_size(line, models, suffix=""):
    """(model, w, l) of a transistor as Magic writes it (X0 D G S B model ad=.. pd=.. as=.. ps=..
    w=8 l=5), or None. Where lengths carry a suffix (w=1u), areas carry p for square um."""
    words = line.split()
    if len(words) < 8 or words[0][0] not in "xX" or words[5] not in models:
        return None
    units = {"ad": "p", "as": "p", "pd": suffix, "ps": suffix, "w": suffix, "l": suffix} if suffix else {}
    values = {}
    for word in words[6:]:
        match = re.fullmatch(rf"(ad|pd|as|ps|w|l)=({decimal})([a-z]?)", word)
        if match is None or match[1] in values or match[3] != units.get(match[1], ""):
            return None
        values[match[1]] = round(float(match[2]), 3)
    if "w" not in values or "l" not in values:
        return None
    return words[5], values["w"], values["l"]


def main(argv=None):
    args = parse(argv)
    try:
        figures, notes = run(args)
    except CheckError as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
