"""Devices drawn by the kit's own generators, imported into a canvas with their terminals as ports."""

from dataclasses import dataclass, field

import klayout.db as db

from hadtick import kit as kits


@dataclass
class DeviceCell:
    """A device cell in a canvas's layout. ports maps each terminal to (metal index, box in um) in
    the cell's own coordinates."""

    name: str
    cell: object
    ports: dict = field(default_factory=dict)

    @property
    def box(self):
        return self.cell.dbbox()


def variant_name(*parts):
    text = "_".join(f"{part:g}" if isinstance(part, float) else str(part) for part in parts)
    return text.replace(".", "p").replace("-", "m")


def generated(kit, name, model, params, folder):
    """The GDS of one device variant from the kit's generator."""
    generator = getattr(kit, "generator", None)
    if generator == "magic":
        from hadtick.device import magic

        return magic.generate(kit, magic.Device(name, model, params), folder)
    if generator == "pcell":
        from hadtick.device import pcell

        return pcell.generate(kit, pcell.Device(name, model, params), folder)
    raise ValueError(f"{kit.name} names no device generator")


def top_metal_pieces(kit, cell):
    """The merged pieces of the highest metal that the cell draws, and that metal's index."""
    layout = cell.layout()
    for index in range(len(kit.metals) - 1, -1, -1):
        number, datatype = kit.layers[kit.metals[index]]
        layer = layout.find_layer(number, datatype)
        if layer is None:
            continue
        region = db.Region(cell.begin_shapes_rec(layer)).merged()
        if not region.is_empty():
            return index, [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    raise ValueError(f"{cell.name} draws no metal")


def resistor_ports(kit, cell):
    """P and M of a two-terminal resistor: the metal pads at its two ends, P at the far end along
    the body (top for a vertical body, right for a horizontal one)."""
    index, pieces = top_metal_pieces(kit, cell)
    if len(pieces) != 2:
        raise ValueError(f"{cell.name}: a resistor must have two pads on {kit.metals[index]}, not {len(pieces)}")
    first, second = pieces
    vertical = abs(first.center().y - second.center().y) >= abs(first.center().x - second.center().x)
    key = (lambda box: box.center().y) if vertical else (lambda box: box.center().x)
    low, high = sorted(pieces, key=key)
    return {"P": (index, high), "M": (index, low)}


def resistor(canvas, kind, width, length, folder):
    """A poly resistor of the kit's kind, body width by length in um, imported into the canvas."""
    kit = canvas.kit
    if kind not in kit.resistors:
        raise ValueError(f"{kit.name} has no resistor {kind!r}; it has {', '.join(kit.resistors)}")
    if length < kit.resistors[kind]["lmin"] - 1e-9:
        raise ValueError(f"{kind}: l = {length} um is below the kit's {kit.resistors[kind]['lmin']} um")
    model = kit.resistor_device(kind, width)
    name = variant_name(kind, float(width), f"l{length:g}")
    if kit.generator == "magic":
        params = {"l": length, "guard": 0}
    else:
        params = {"w": width, "l": length, "b": 0}
    cell = canvas.import_cell(generated(kit, name, model, params, folder))
    return DeviceCell(name, cell, resistor_ports(kit, cell))


def role_resistor(canvas, role, width, length, folder):
    """A resistor by its role (resistor.negative or resistor.positive)."""
    return resistor(canvas, kits.device(canvas.kit, role), width, length, folder)
