"""The process kits that Hadtick is drawn on."""

import importlib

kits = ("sky130",)


def load(name):
    """The kit module for a kit name, or a ValueError for a kit we do not support."""
    if name not in kits:
        raise ValueError(f"unknown kit {name!r}; Hadtick supports {', '.join(kits)}")
    return importlib.import_module(f"hadtick.kit.{name}")
