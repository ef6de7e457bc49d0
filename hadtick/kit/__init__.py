"""The process kits that Hadtick is drawn on."""

import importlib

kits = ("sky130",)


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
