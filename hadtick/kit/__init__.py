"""The process kits that Hadtick is drawn on, and the questions that every kit module answers."""

import importlib

kits = ("sky130", "sg13g2")


def spiceinit(kit):
    """The kit's ngspice start-up lines, with one thread a run."""
    try:
        return kit.spinit.read_text() + "set num_threads=1\n"
    except OSError as error:
        raise ValueError(f"no ngspice start-up file for {kit.name} at {kit.spinit}") from error


def load(name):
    """The kit module for a kit name, or a ValueError for a kit we do not support."""
    if name not in kits:
        raise ValueError(f"unknown kit {name!r}; Hadtick supports {', '.join(kits)}")
    return importlib.import_module(f"hadtick.kit.{name}")


def metal(kit, index):
    """The layer of a metal by its place in the stack, 0 being the one that contacts land on."""
    if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < len(kit.metals):
        raise ValueError(f"{kit.name} has metals 0 to {len(kit.metals) - 1}, not {index!r}")
    return kit.metals[index]


def cut(kit, lower, upper):
    """The cut layer between two neighbouring metals."""
    metal(kit, lower)
    metal(kit, upper)
    if upper != lower + 1:
        raise ValueError(f"no single cut joins metals {lower} and {upper} of {kit.name}")
    return kit.cuts[lower]


def metal_rules(kit, index):
    """Width, space and area of a metal, in um and um²."""
    metal(kit, index)
    return dict(kit.metal_rules_table[index])


def cut_rules(kit, lower):
    """Size and space of the cut above metal lower, and the enclosures by the metals below and above."""
    cut(kit, lower, lower + 1)
    return dict(kit.cut_rules_table[lower])


def device(kit, role):
    """The kit's model for a role (resistor.negative, resistor.positive, mim, nmos, pmos)."""
    try:
        return kit.roles[role]
    except KeyError:
        raise ValueError(f"{kit.name} has no device for the role {role!r}; it has {', '.join(kit.roles)}") from None


def tap(kit, kind):
    """The tap layer, its implant and its well for a ptap or an ntap."""
    try:
        return kit.taps[kind]
    except KeyError:
        raise ValueError(f"a tap is one of {', '.join(kit.taps)}, not {kind!r}") from None
