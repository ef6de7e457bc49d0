"""Checks that every primitive's device table shares."""

import tomllib
from pathlib import Path

roles = {"nmos": "core nfet", "pmos": "core pfet", "pmos_lvt": "low-threshold pfet"}


def check_device(kit, params, role, what):
    """The table's kit, and its model, w and l against the kit's device for role (nmos, pmos_lvt)."""
    device = getattr(kit, role)
    if params.kit != kit.name:
        raise ValueError(f"the {what} table is for kit {params.kit!r}, not {kit.name!r}")
    if params.model != device["device"]:
        raise ValueError(f"model {params.model!r} is not the kit's {roles[role]} {device['device']}")
    for key, least in (("w", device["wmin"]), ("l", device["lmin"])):
        value = getattr(params, key)
        if value < least - 1e-9:
            raise ValueError(f"{key} = {value} um is below the kit's {least} um")
        steps = value / kit.rules["grid"]
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"{key} = {value} um is off the {kit.rules['grid']} um grid")


def whole(value):
    return not isinstance(value, bool) and isinstance(value, int)


def read_table(path, what):
    """The TOML table at path, and its kit, device model, w and l, each of the right type."""
    try:
        table = tomllib.loads(Path(path).read_text())
        device = table["device"]
        kit, model, w, l = table["kit"], device["model"], device["w"], device["l"]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"can't read the {what} parameters from {path}: {error}") from error
    for key, value in (("kit", kit), ("device.model", model)):
        if not isinstance(value, str):
            raise ValueError(f"{path}: {key} must be a name, not {value!r}")
    for key, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{path}: device.{key} must be a positive length in um, not {value!r}")
    return table, kit, model, float(w), float(l)


def entries(path, what, table, keys):
    """Values of table at dotted keys, or the reader's error for the first one missing."""
    values = []
    try:
        for key in keys:
            section, name = key.split(".")
            values.append(table[section][name])
    except (KeyError, TypeError) as error:
        raise ValueError(f"can't read the {what} parameters from {path}: {error}") from error
    return values
