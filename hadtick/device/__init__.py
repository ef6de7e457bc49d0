"""Devices drawn by the kit's own generators, imported into a canvas with their terminals as ports."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from hadtick import kit as kits


@dataclass(frozen=True)
class Ring:
    """A device's own guard ring: the outer and inner boxes of its tap, the tap's width on the left
    and its kind (ptap or ntap)."""

    outer: object
    hole: object
    width: float
    kind: str


@dataclass
class DeviceCell:
    """A device cell in a canvas's layout. ports maps each terminal to (metal index, box in um) in
    the cell's own coordinates, and local maps a port to the pad under it on metal 0 where the
    device draws one. body is the box of the device's core (a MIM's capacitor layer, a
    transistor's diffusion), and ring the device's own guard ring, if it has one."""

    name: str
    cell: object
    ports: dict = field(default_factory=dict)
    body: object = None
    local: dict = field(default_factory=dict)
    ring: object = None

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


def pieces(kit, cell, name):
    """Boxes of the merged pieces of one layer in a cell and its children, none where it draws none."""
    layout = cell.layout()
    layer = layout.find_layer(*kit.layers[name])
    if layer is None:
        return []
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in db.Region(cell.begin_shapes_rec(layer)).merged().each()]


def top_metal_pieces(kit, cell):
    """The merged pieces of the highest metal that the cell draws, and that metal's index."""
    for index in range(len(kit.metals) - 1, -1, -1):
        found = pieces(kit, cell, kit.metals[index])
        if found:
            return index, found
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


def mim_ports(kit, cell):
    """TOP and BOTTOM of a MIM unit: its two pads on the highest metal it draws, the top plate's
    over the capacitor's body and the bottom plate's beside it. Returns the ports and the body."""
    bodies = pieces(kit, cell, kit.capacitor)
    if len(bodies) != 1:
        raise ValueError(f"{cell.name}: a MIM unit must have one body, not {len(bodies)}")
    body = bodies[0]
    index, pads = top_metal_pieces(kit, cell)
    top = [box for box in pads if box.overlaps(body)]
    bottom = [box for box in pads if not box.overlaps(body)]
    if len(top) != 1 or len(bottom) != 1:
        raise ValueError(f"{cell.name}: a MIM unit must have a top-plate pad over its body and a bottom-plate "
                         f"pad beside it on {kit.metals[index]}, not {len(top)} and {len(bottom)}")
    return {"TOP": (index, top[0]), "BOTTOM": (index, bottom[0])}, body


def check_grid(canvas, cell):
    kit = canvas.kit
    layout = canvas.layout
    step = round(kit.rules["grid"] / layout.dbu)
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            if any(value % step for value in (box.left, box.bottom, box.right, box.top)):
                raise ValueError(f"{cell.name}: the unit is off the {kit.rules['grid']} um grid about its body's centre")


def small_top_contact(canvas, cell, cuts, side):
    """Replace the top plate's pad and its cut field over the body with a square of cuts x cuts cuts
    centred on the body, its pad at least side wide.

    Magic's sky130A extraction counts metal 4 over the MIM body as overlap to the metal 3 bottom
    plate, although the MIM's own top plate shields it, so a full plate adds about 10 fF a unit
    that the model already holds. A small square contact keeps that term small, and a quarter
    turn maps it onto itself.
    """
    kit = canvas.kit
    rules = kit.rules
    body = pieces(kit, cell, kit.capacitor)[0]
    index, _ = top_metal_pieces(kit, cell)
    cut = kits.cut(kit, index - 1, index)
    for name in (kits.metal(kit, index), cut):
        shapes = cell.shapes(canvas.layer(name))
        for shape in [shape for shape in shapes.each() if shape.dbox.overlaps(body)]:
            shapes.erase(shape)

    cut_rules = kits.cut_rules(kit, index - 1)
    size, space = cut_rules["size"], cut_rules["space"]
    span = cuts * size + (cuts - 1) * space
    for row in range(cuts):
        for column in range(cuts):
            x = -span / 2 + size / 2 + column * (size + space)
            y = -span / 2 + size / 2 + row * (size + space)
            canvas.square(cut, x, y, size, cell)
    half = math.ceil((span / 2 + cut_rules["above"]) / rules["grid"] - 1e-9) * rules["grid"]
    half = max(half, side / 2)
    canvas.rect(kits.metal(kit, index), -half, -half, half, half, cell=cell)


def mim(canvas, w, l, folder, contact_cuts=None, contact_side=0.0):
    """A MIM capacitor unit of body w by l um with ports TOP and BOTTOM, centred on its body.

    With contact_cuts, the top plate's pad is a square of that many cuts a side, at least
    contact_side wide, in place of the generator's full plate.
    """
    kit = canvas.kit
    model = kits.device(kit, "mim")
    if kit.generator != "magic":
        raise ValueError(f"{kit.name}: the MIM unit from the {kit.generator} generator is not drawn yet")
    name = f"mim_{w:.2f}x{l:.2f}".replace(".", "p")
    if contact_cuts:
        name += f"_contact{contact_cuts}"
    path = Path(generated(kit, name, model, {"w": f"{w:g}", "l": f"{l:g}"}, folder))
    fresh = path not in canvas.imported
    cell = canvas.import_cell(path)
    if fresh:
        body = pieces(kit, cell, kit.capacitor)
        if len(body) != 1:
            raise ValueError(f"{name}: a MIM unit must have one body, not {len(body)}")
        if round(body[0].width(), 3) != w or round(body[0].height(), 3) != l:
            raise ValueError(f"{name}: the generator drew {body[0].width():g} x {body[0].height():g} um, "
                             f"not {w:g} x {l:g}")
        centre = body[0].center()
        cell.transform(db.DTrans(-centre.x, -centre.y))
        # Magic warns of a redefined boundary for every unit it flattens, so the unit's own goes
        cell.shapes(canvas.layer("boundary")).clear()
        check_grid(canvas, cell)
        if contact_cuts:
            small_top_contact(canvas, cell, contact_cuts, contact_side)
    ports, body = mim_ports(kit, cell)
    return DeviceCell(name, cell, ports, body)


def polarity(role):
    """n or p for a transistor role (nmos, pmos, pmos_lvt)."""
    for prefix in ("n", "p"):
        if role.startswith(f"{prefix}mos"):
            return prefix
    raise ValueError(f"{role!r} is not a transistor role")


def ring_of(kit, cell, kind):
    """The device's own closed ring on the tap layer of kind."""
    layout = cell.layout()
    layer = layout.find_layer(*kit.layers[kits.tap(kit, kind)["layer"]])
    tap = db.Region(cell.begin_shapes_rec(layer)).merged() if layer is not None else db.Region()
    outer = tap.bbox()
    holes = db.Region(outer) - tap
    if tap.count() != 1 or holes.count() != 1:
        raise ValueError(f"{cell.name}: the device has no closed guard ring")
    inner = holes.bbox()
    return Ring(outer.to_dtype(layout.dbu), inner.to_dtype(layout.dbu), (inner.left - outer.left) * layout.dbu, kind)


def mos_ports(kit, cell, fingers, ring=None):
    """The pads of a transistor of fingers gates, in its own frame with the gates upright.

    The diffusion contacts are SD0 to SDn from the left, so finger k lies between SDk and SDk+1,
    and GTk and GBk are its gate contacts above and below the diffusion. Each is a pad on the
    highest metal that the device draws inside its ring. Returns the ports, the metal-0 pad
    under each port, and the diffusion's box.
    """
    hole = ring.hole if ring is not None else None

    def inside(boxes):
        return [box for box in boxes if hole is None or box.inside(hole)]

    diffusions = inside(pieces(kit, cell, kit.diffusion))
    if len(diffusions) != 1:
        raise ValueError(f"{cell.name}: a transistor must have one diffusion, not {len(diffusions)}")
    body = diffusions[0]
    index, pads = top_metal_pieces(kit, cell)
    pads = inside(pads)

    def along(boxes):
        return sorted(boxes, key=lambda box: box.center().x)

    contacts = along(box for box in pads if body.bottom <= box.center().y <= body.top)
    above = along(box for box in pads if box.center().y > body.top)
    below = along(box for box in pads if box.center().y < body.bottom)
    if len(contacts) != fingers + 1 or len(above) != fingers or len(below) != fingers:
        raise ValueError(f"{cell.name}: the generated device has {len(contacts)} diffusion contacts and "
                         f"{len(above)} + {len(below)} gate contacts, not {fingers + 1} and {fingers} on each side")
    ports = {f"SD{k}": (index, box) for k, box in enumerate(contacts)}
    ports.update({f"GT{k}": (index, box) for k, box in enumerate(above)})
    ports.update({f"GB{k}": (index, box) for k, box in enumerate(below)})

    local = {}
    if index > 0:
        lower = inside(pieces(kit, cell, kits.metal(kit, 0)))
        for name, (_, box) in ports.items():
            under = [piece for piece in lower if piece.overlaps(box)]
            if len(under) != 1:
                raise ValueError(f"{cell.name}: {len(under)} pads on {kit.metals[0]} under {name}, not one")
            local[name] = (0, under[0])
    return ports, local, body


def mos(canvas, role, w, l, folder, fingers=1, guard=False):
    """A transistor of a role (nmos, pmos, pmos_lvt), w and l in um a finger, with gate contacts
    above and below every finger, and with guard its own tap ring, imported into the canvas."""
    kit = canvas.kit
    model = kits.device(kit, role)
    kind = "ptap" if polarity(role) == "n" else "ntap"
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"a transistor has a whole number of fingers, at least 1, not {fingers!r}")
    if kit.generator != "magic":
        raise ValueError(f"{kit.name}: transistors from the {kit.generator} generator are not drawn yet")
    parts = [role, f"w{w:g}", f"l{l:g}"] + ([f"nf{fingers}"] if fingers > 1 else []) + (["ring"] if guard else [])
    name = variant_name(*parts)
    params = {"w": w, "l": l, "nf": fingers, "guard": 1 if guard else 0, "topc": 1, "botc": 1}
    cell = canvas.import_cell(generated(kit, name, model, params, folder))
    ring = ring_of(kit, cell, kind) if guard else None
    ports, local, body = mos_ports(kit, cell, fingers, ring)
    return DeviceCell(name, cell, ports, body, local, ring)
