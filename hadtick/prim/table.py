"""Checks that every primitive's device table shares."""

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
