"""Poly resistor, MIM capacitor and MOS devices and their nets, read from a GDS."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hadtick.check import CheckError
from hadtick.check.arrays import Unit

# Layers that connect where they touch, conductors through their cuts. The heads are poly
# without the resistor body layer, so the body keeps the two ends of a unit apart. A via3 on capm
# lands on the top plate and one off it on met3, so capm and met3 meet only through the
# capacitor. The bulk is a box over the whole cell, so the substrate is what the n-wells leave
# of it.
stacks = {
    "sky130": {
        "derived": {
            "heads": ("poly", "not", "polyres"),
            "via3.top": ("via3", "and", "capm"),
            "via3.bottom": ("via3", "not", "capm"),
            "gate": ("heads", "and", "diff"),
            "sd": ("diff", "not", "poly"),
            "ntap": ("tap", "and", "nsdm"),
            "ptap": ("tap", "and", "psdm"),
            "substrate": ("bulk", "not", "nwell"),
        },
        "connections": [
            ("heads", "licon"), ("tap", "licon"), ("sd", "licon"), ("tap", "ntap"), ("tap", "ptap"),
            ("ntap", "nwell"), ("ptap", "substrate"),
            ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
            ("met3", "via3.bottom"), ("capm", "via3.top"), ("via3.top", "met4"), ("via3.bottom", "met4"),
            ("met4", "via4"), ("via4", "met5"),
        ],
        "texts": {
            "li1": ("li1.label", "li1.pin"),
            "met1": ("met1.label", "met1.pin"),
            "met2": ("met2.label", "met2.pin"),
            "met3": ("met3.label", "met3.pin"),
            "met4": ("met4.label", "met4.pin"),
            "met5": ("met5.label", "met5.pin"),
        },
        "contact": "licon",
        "ring": "tap",
        "source_drain": "sd",
        "poly": "poly",
        "body": "polyres",
        "well": "nwell",
        "select": {"p": "psdm", "n": "nsdm"},
        "n_select_drawn": True,
        # The first implant that covers a body names its kind
        "implants": ((("urpm",), "res_xhigh_po"), (("rpm",), "res_high_po")),
        "bare": "res_generic_po",
        "plate": "capm",
        "plate_contact": "via3.top",
        "bottom": "met3",
    },
    # Taps and source/drain are both Activ, told apart by pSD and the well. Activ under GatPoly
    # is left out of every conductor, so the two sides of a gate stay apart. The MIM sits under
    # TopMetal1, which reaches its top plate through Vmim, and its bottom plate is Metal5.
    "sg13g2": {
        "derived": {
            "heads": ("GatPoly", "not", "PolyRes"),
            "gate": ("heads", "and", "Activ"),
            "sd": ("Activ", "not", "GatPoly"),
            "pactiv": ("sd", "and", "pSD"),
            "ptap": ("pactiv", "not", "NWell"),
            "wellactiv": ("sd", "and", "NWell"),
            "ntap": ("wellactiv", "not", "pSD"),
            "tap": ("ptap", "or", "ntap"),
            "substrate": ("bulk", "not", "NWell"),
        },
        "connections": [
            ("heads", "Cont"), ("sd", "Cont"), ("sd", "tap"), ("tap", "ptap"), ("tap", "ntap"),
            ("ntap", "NWell"), ("ptap", "substrate"),
            ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"),
            ("Metal3", "Via3"), ("Via3", "Metal4"), ("Metal4", "Via4"), ("Via4", "Metal5"),
            ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"), ("MIM", "Vmim"), ("Vmim", "TopMetal1"),
        ],
        "texts": {
            "Metal1": ("Metal1.text", "Metal1.pin"),
            "Metal2": ("Metal2.text", "Metal2.pin"),
            "Metal3": ("Metal3.text", "Metal3.pin"),
            "Metal4": ("Metal4.text", "Metal4.pin"),
            "Metal5": ("Metal5.text", "Metal5.pin"),
            "TopMetal1": ("TopMetal1.text", "TopMetal1.pin"),
        },
        "contact": "Cont",
        "ring": "tap",
        "source_drain": "sd",
        "poly": "GatPoly",
        "body": "PolyRes",
        "well": "NWell",
        # An n gate is one outside the well without pSD, and nSD need not be drawn over it
        "select": {"p": "pSD", "n": "nSD"},
        "n_select_drawn": False,
        # The layers over a body must be exactly those of one kind, as the PCells draw them
        "implants": ((("nSD", "pSD", "SalBlock"), "rhigh"), (("pSD", "SalBlock"), "rppd")),
        "exact_implants": True,
        "bare": "rsil",
        "plate": "MIM",
        "plate_contact": "Vmim",
        "bottom": "Metal5",
    },
}

operations = {
    "and": lambda first, second: first & second,
    "not": lambda first, second: first - second,
    "or": lambda first, second: first + second,
}


def load(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"GDS {path} cannot be read: {str(error).splitlines()[0]}") from None
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"GDS {path} has no cell {cell}")
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


@dataclass
class Reading:
    """A flattened cell with its connectivity, its transistors and the text names of its nets."""

    kit: object
    stack: dict
    layout: object
    top: object
    extractor: object
    regions: dict
    names: dict

    @property
    def dbu(self):
        return self.layout.dbu

    def flat(self, name):
        derived = self.stack["derived"]
        if name in derived:
            first, operation, second = derived[name]
            return operations[operation](self.flat(first), self.flat(second)).merged()
        if name == "bulk":
            return db.Region(self.top.bbox().enlarged(1, 1))
        number, datatype = self.kit.layers[name]
        found = self.layout.find_layer(number, datatype)
        if found is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(found)).merged()


def read(path, cell, kit):
    """Flatten a cell, extract its nets and transistors, and name the nets from their labels."""
    if kit.name not in stacks:
        raise CheckError(f"no layer stack for kit {kit.name}")
    stack = stacks[kit.name]
    layout, top = load(path, cell)
    bulk = layout.insert_layer(db.LayerInfo("bulk"))
    if not top.bbox().empty():
        top.shapes(bulk).insert(top.bbox().enlarged(1, 1))

    def index(name):
        if name == "bulk":
            return bulk
        number, datatype = kit.layers[name]
        return layout.find_layer(number, datatype)

    # Connectivity
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    derived = stack["derived"]
    conductors = {name for pair in stack["connections"] for name in pair}
    operands = {name for first, _, second in derived.values() for name in (first, second)}
    drawn = ((conductors | operands) - set(derived)) | {stack["well"], *stack["select"].values(), *kit.gate_markers}
    for name in sorted(drawn):
        found = index(name)
        regions[name] = extractor.make_layer(found, name) if found is not None else extractor.make_layer(name)
    for name, (first, operation, second) in derived.items():
        regions[name] = operations[operation](regions[first], regions[second])
        extractor.register(regions[name], name)
    extract_transistors(extractor, regions, kit, stack, layout.dbu)
    for name in conductors:
        extractor.connect(regions[name])
    for first, second in stack["connections"]:
        extractor.connect(regions[first], regions[second])
    extractor.extract_netlist()

    # Net names from texts over their drawing layer
    names = {}
    for drawing, text_layers in stack["texts"].items():
        for text_layer in text_layers:
            found = index(text_layer)
            if found is None:
                continue
            for shape in top.shapes(found).each():
                if not shape.is_text():
                    continue
                net = extractor.probe_net(regions[drawing], shape.text.trans.disp.to_dtype(layout.dbu))
                if net is not None:
                    names.setdefault(net.cluster_id, set()).add(shape.text.string)
    return Reading(kit, stack, layout, top, extractor, regions, names)


def extract_transistors(extractor, regions, kit, stack, dbu):
    """One device class per transistor model, each on the gates of its polarity and markers.

    A gate of no model, or one that a well, an implant or a marker covers only in part, is an
    error rather than a device left out.
    """
    gates = regions["gate"]
    well = regions[stack["well"]]
    select = {kind: regions[name] for kind, name in stack["select"].items()}
    polarity = {
        "p": gates & select["p"] & well,
        "n": ((gates & select["n"]) if stack["n_select_drawn"] else (gates - select["p"])) - well,
    }
    for name in (stack["well"], stack["select"]["p"], stack["select"]["n"], *kit.gate_markers):
        split = gates.overlapping(regions[name]) - gates.inside(regions[name])
        if not split.is_empty():
            raise CheckError(f"the gate at {place(split, dbu)} is only partly under {name}")
    both = polarity["p"] & select["n"]
    if not both.is_empty():
        raise CheckError(f"the gate at {place(both, dbu)} is under both implants")

    wells = {"p": well, "n": regions["substrate"]}
    claimed = db.Region()
    for model, (kind, markers) in kit.transistors.items():
        region = polarity[kind]
        for marker in kit.gate_markers:
            region = region & regions[marker] if marker in markers else region - regions[marker]
        claimed += region
        extractor.register(region, model)
        device = db.DeviceExtractorMOS4Transistor(model)
        extractor.extract_devices(device, {"SD": regions[stack["source_drain"]], "G": region,
                                           "P": regions["heads"], "W": wells[kind]})
    left = gates - claimed
    if not left.is_empty():
        raise CheckError(f"the gate at {place(left, dbu)} is no transistor that the check reads "
                         f"({', '.join(kit.transistors)})")


def place(region, dbu):
    box = next(region.each()).bbox() if not region.is_empty() else db.Box()
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def read_units(path, cell, kit):
    """The poly resistor and MIM units of a cell, with their terminal nets, and the text names
    of each net."""
    reading = read(path, cell, kit)
    return units_of(reading), reading.names


def units_of(reading):
    stack = reading.stack
    extractor, regions, dbu = reading.extractor, reading.regions, reading.dbu
    flat = reading.flat
    heads = flat(stack["poly"]) - flat(stack["body"])
    bodies = flat(stack["body"])
    implants = sorted({layer for layers, _ in stack["implants"] for layer in layers})
    inside = {layer: boxes_of(bodies.inside(flat(layer))) for layer in implants}
    under = {layer: boxes_of(bodies.overlapping(flat(layer))) for layer in implants}

    units = []
    for polygon in bodies.each():
        box = polygon.bbox()
        kind = body_kind(box, inside, under, stack, dbu)
        units.append(read_unit(box, kind, extractor, regions, heads, stack, dbu))

    bottoms = flat(stack["bottom"])
    for polygon in flat(stack["plate"]).each():
        units.append(read_capacitor(polygon, reading.kit.mim["device"], bottoms, extractor, regions, stack, dbu))
    return units


def boxes_of(region):
    return {polygon.bbox() for polygon in region.each()}


def body_kind(box, inside, under, stack, dbu):
    """The resistor kind that the layers over a body name.

    SKY130 takes the first implant that covers the body. Where the stack asks for exact
    implants, the layers must cover the body whole and be exactly those of one kind, so that a
    body that is partly under an implant or under a mix no kind has is an error.
    """
    covered = {layer for layer, boxes in inside.items() if box in boxes}
    if not stack.get("exact_implants"):
        return next((kind for layers, kind in stack["implants"] if set(layers) <= covered), stack["bare"])

    where = f"the resistor body at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"
    partly = sorted(layer for layer, boxes in under.items() if box in boxes and layer not in covered)
    if partly:
        raise CheckError(f"{where} is only partly under {', '.join(partly)}")
    if not covered:
        return stack["bare"]
    kind = next((kind for layers, kind in stack["implants"] if set(layers) == covered), None)
    if kind is None:
        raise CheckError(f"{where} is under {', '.join(sorted(covered))}, which is no resistor of the kit")
    return kind


def read_unit(box, kind, extractor, regions, heads, stack, dbu):
    centre = ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)
    middle = box.center()
    where = f"unit at ({centre[0]:.3f}, {centre[1]:.3f})"

    # Current flows between the two heads, along y for a vertical bar
    vertical = [db.Point(middle.x, box.top + 1), db.Point(middle.x, box.bottom - 1)]
    horizontal = [db.Point(box.right + 1, middle.y), db.Point(box.left - 1, middle.y)]
    probes = vertical
    if not all(point_in(heads, point) for point in vertical):
        probes = horizontal
    outline = db.Box(box)
    terminals = []
    for point in probes:
        if not point_in(heads, point):
            raise CheckError(f"{where}: no poly head at one end of the body")
        net = extractor.probe_net(regions["heads"], point.to_dtype(dbu))
        if net is None:
            raise CheckError(f"{where}: the head at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) has no net")
        contacts = extractor.shapes_of_net(net, regions[stack["contact"]], True)
        if contacts.is_empty():
            raise CheckError(
                f"{where}: the head at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) is not contacted"
            )
        terminals.append(net.cluster_id)

        # The outline takes the head in, clipped to the width of the body
        head = heads.interacting(near(point))
        band = db.Box(box.left, head.bbox().bottom, box.right, head.bbox().top)
        if probes is horizontal:
            band = db.Box(head.bbox().left, box.bottom, head.bbox().right, box.top)
        outline += band

    # A shorted unit has both ends on the last net probed, and it is a dummy only when that
    # net reaches the ring
    ring = extractor.shapes_of_net(net, regions[stack["ring"]], True)
    tied = terminals[0] == terminals[1] and not ring.is_empty()

    if probes is vertical:
        width, length = box.width(), box.height()
    else:
        width, length = box.height(), box.width()
    return Unit(
        kind,
        width * dbu,
        length * dbu,
        tuple(terminals),
        centre=centre,
        outline=(outline.left * dbu, outline.bottom * dbu, outline.right * dbu, outline.top * dbu),
        tied=tied,
    )


def read_capacitor(polygon, kind, bottoms, extractor, regions, stack, dbu):
    box = polygon.bbox()
    centre = ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)
    where = f"MIM unit at ({centre[0]:.3f}, {centre[1]:.3f})"
    if not polygon.is_box():
        raise CheckError(f"{where}: the {stack['plate']} shape is not a rectangle")
    plate = db.Region(polygon)
    if not (plate - bottoms).is_empty():
        raise CheckError(f"{where}: the {stack['plate']} shape is not wholly over {stack['bottom']}")

    # Plate nets
    middle = box.center().to_dtype(dbu)
    top = extractor.probe_net(regions[stack["plate"]], middle)
    bottom = extractor.probe_net(regions[stack["bottom"]], middle)
    if top is None or bottom is None:
        raise CheckError(f"{where}: a plate has no net")
    if extractor.shapes_of_net(top, regions[stack["plate_contact"]], True).is_empty():
        raise CheckError(f"{where}: the top plate is not contacted")

    # Both plates on one net make a dummy only when that net reaches the ring
    ring = extractor.shapes_of_net(top, regions[stack["ring"]], True)
    tied = top.cluster_id == bottom.cluster_id and not ring.is_empty()

    # The width is taken along x, as Magic extracts w even for a unit turned by 90 degrees
    return Unit(
        kind,
        box.width() * dbu,
        box.height() * dbu,
        (top.cluster_id, bottom.cluster_id),
        centre=centre,
        outline=(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
        tied=tied,
        capacitor=True,
    )


def near(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def point_in(region, point):
    return not region.interacting(near(point)).is_empty()
