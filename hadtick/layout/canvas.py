"""Placement, wiring and port labels with klayout.db, in um."""

from pathlib import Path

import klayout.db as db

from hadtick import kit as kits


class Canvas:
    def __init__(self, kit, name):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.imported = {}

    def layer(self, name):
        number, datatype = self.kit.layers[name]
        return self.layout.layer(number, datatype)

    def box(self, x1, y1, x2, y2):
        grid = self.kit.snap
        return db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))

    def rect(self, name, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layer(name)).insert(self.box(x1, y1, x2, y2))

    def square(self, name, x, y, size, cell=None):
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def import_cell(self, path):
        """Copy the single top cell of a GDS into this layout once, and return it."""
        path = Path(path)
        if path in self.imported:
            return self.imported[path]
        source = db.Layout()
        source.read(str(path))
        tops = source.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path} must hold exactly one top cell, not {len(tops)}")
        cell = self.layout.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        self.imported[path] = cell
        return cell

    def place(self, cell, x, y, mirror_x=False, angle=0):
        """Place a cell with its origin at (x, y); mirror_x flips it about the x axis, and then it is
        turned counter-clockwise by angle, a multiple of 90 degrees."""
        if angle % 90:
            raise ValueError(f"a cell is placed at a multiple of 90 degrees, not {angle}")
        transform = db.DCplxTrans(1.0, angle % 360, mirror_x, self.kit.snap(x), self.kit.snap(y))
        return self.top.insert(db.DCellInstArray(cell.cell_index(), transform))

    def metal(self, index):
        return kits.metal(self.kit, index)

    def land(self, lower, upper):
        """Sides of the square pads on metals lower and upper around one cut between them."""
        cut = kits.cut_rules(self.kit, lower)
        below = max(cut["size"] + 2 * cut["below"], kits.metal_rules(self.kit, lower)["width"])
        above = max(cut["size"] + 2 * cut["above"], kits.metal_rules(self.kit, upper)["width"])
        return below, above

    def via(self, x, y, lower, upper):
        """A stack of single cuts from metal lower up to metal upper, centred on (x, y)."""
        for level in range(lower, upper):
            below, above = self.land(level, level + 1)
            self.square(kits.cut(self.kit, level, level + 1), x, y, kits.cut_rules(self.kit, level)["size"])
            self.square(self.metal(level), x, y, below)
            self.square(self.metal(level + 1), x, y, above)

    def via1(self, x, y):
        self.via(x, y, 1, 2)

    def via2(self, x, y):
        self.via(x, y, 2, 3)

    def wide(self, metal, width):
        """width, or the least width of a metal given by its layer name or index."""
        index = metal if isinstance(metal, int) else self.kit.metals.index(metal)
        return max(width, kits.metal_rules(self.kit, index)["width"])

    def label(self, text, metal, x1, y1, x2, y2):
        """A port: a text on the metal's text layer and a pin shape over the metal, which may be
        given by its layer name or its index in the stack."""
        if isinstance(metal, int):
            metal = self.metal(metal)
        text_layer, pin_layer = self.kit.text_layers(metal)
        self.rect(metal, x1, y1, x2, y2)
        self.rect(pin_layer, x1, y1, x2, y2)
        number, datatype = self.kit.layers[text_layer]
        centre = self.box(x1, y1, x2, y2).center()
        self.top.shapes(self.layout.layer(number, datatype)).insert(db.DText(text, db.DTrans(centre.x, centre.y)))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path

    def cuts(self, name, x1, y1, x2, y2, size, space):
        """A row or column of square cuts centred in a box, as many as fit."""
        horizontal = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = max(1, int((length - size) // (size + space)) + 1)
        span = count * size + (count - 1) * space
        start = ((x1 if horizontal else y1) + (length - span) / 2) + size / 2
        for index in range(count):
            along = start + index * (size + space)
            if horizontal:
                self.square(name, along, (y1 + y2) / 2, size)
            else:
                self.square(name, (x1 + x2) / 2, along, size)

    def ptap_ring(self, x1, y1, x2, y2):
        """A closed substrate tap ring with li1 and met1 on top, its outer edge on the box given.

        Returns the inner box of the ring's met1."""
        from hadtick.prim import guardring

        return guardring.draw(self, (x1, y1, x2, y2), "ptap").hole
