"""Placement, wiring and port labels with klayout.db, in um."""

from pathlib import Path

import klayout.db as db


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

    def via1(self, x, y):
        rules = self.kit.rules
        land = rules["via.size"] + 2 * rules["met1.via.enclosure"]
        self.square("via", x, y, rules["via.size"])
        self.square("met1", x, y, land)
        self.square("met2", x, y, land)

    def via2(self, x, y):
        rules = self.kit.rules
        self.square("via2", x, y, rules["via2.size"])
        self.square("met2", x, y, rules["via2.size"] + 2 * rules["met2.via2.enclosure"])
        self.square("met3", x, y, self.wide("met3", rules["via2.size"] + 2 * rules["met3.via2.enclosure"]))

    def wide(self, metal, width):
        return max(width, self.kit.rules[f"{metal}.width"])

    def label(self, text, metal, x1, y1, x2, y2):
        """A port: a text on the metal's label layer and a pin shape over the metal."""
        self.rect(metal, x1, y1, x2, y2)
        self.rect(f"{metal}.pin", x1, y1, x2, y2)
        number, datatype = self.kit.layers[f"{metal}.label"]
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
