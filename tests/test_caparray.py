import itertools
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from hadtick import device, schematic
from hadtick import kit as kits
from hadtick.block import caparray_timing
from hadtick.device import DeviceCell
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.layout.patterns import pinwheel, turn
from hadtick.prim import caparray

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import xschem_netlist  # noqa: E402

root = Path(__file__).resolve().parent.parent
TABLE = root / "hadtick" / "sizing" / "sky130_caparray.toml"


def table_text(w=11.0, l=11.0, units=8, rings=1, kit="sky130"):
    return f'kit = "{kit}"\n\n[unit]\nw = {w}\nl = {l}\n\n[array]\nunits = {units}\ndummy_rings = {rings}\n'


def write_table(folder, **values):
    path = folder / "caparray.toml"
    path.write_text(table_text(**values))
    return path


def moments(grid):
    side = len(grid)
    middle = (side - 1) / 2
    total = {"A": 0, "B": 0}
    for row, keys in enumerate(grid):
        for column, key in enumerate(keys):
            if key is not None:
                total[key] += complex(column - middle, middle - row) ** 2
    return total["A"] - total["B"]


# Placement order

@pytest.mark.parametrize("count,side", [(8, 4), (2, 2), (6, 4), (18, 6), (32, 8), (12, 8)])
def test_pinwheel_is_point_symmetric_and_a_quarter_turn_swaps(count, side):
    grid = pinwheel(count, side)
    assert len(grid) == side and all(len(row) == side for row in grid)
    assert Counter(key for row in grid for key in row if key) == {"A": count, "B": count}
    swap = {"A": "B", "B": "A", None: None}
    for row in range(side):
        for column in range(side):
            key = grid[row][column]
            assert grid[side - 1 - row][side - 1 - column] == key
            turned = turn((row, column), side)
            assert grid[turned[0]][turned[1]] == swap[key]


def test_pinwheel_of_eight_has_the_least_second_moment_of_all_choices():
    grid = pinwheel(8, 4)
    assert ["".join(row) for row in grid] == ["ABAB", "BBAA", "AABB", "BABA"]
    quarter = [(0, 0), (0, 1), (1, 0), (1, 1)]
    best = None
    for signs in itertools.product((1, -1), repeat=4):
        trial = [[None] * 4 for _ in range(4)]
        for place, sign in zip(quarter, signs):
            for step in range(4):
                trial[place[0]][place[1]] = ("A" if sign > 0 else "B") if step % 2 == 0 else ("B" if sign > 0 else "A")
                place = turn(place, 4)
        residual = abs(moments(trial))
        best = residual if best is None else min(best, residual)
    assert abs(moments(grid)) == pytest.approx(best)


def test_pinwheel_uses_the_places_nearest_the_centre():
    grid = pinwheel(6, 4)
    assert [grid[0][0], grid[0][3], grid[3][0], grid[3][3]] == [None] * 4


@pytest.mark.parametrize("count,side,match", [
    (7, 4, "even number"),
    (9, 4, "even number"),
    (0, 4, "even number"),
    (True, 4, "even number"),
    (10, 4, "don't fit"),
    (8, 3, "even side"),
    (8, 0, "even side"),
    (8, 4.0, "even side"),
])
def test_pinwheel_refuses_what_it_cannot_lay(count, side, match):
    with pytest.raises(ValueError, match=match):
        pinwheel(count, side)


def test_pinwheel_fills_a_grid_exactly():
    assert sum(key is not None for row in pinwheel(18, 6) for key in row) == 36


# Parameters

def test_committed_table_reads():
    params = caparray_timing.read_params(TABLE, "sky130")
    params.check(load("sky130"))
    assert params.w == params.l and params.units == 8 and params.rings == 1
    assert (params.side, params.places, params.dummies) == (4, 6, 20)


@pytest.mark.parametrize("values,match", [
    ({"w": 1.99, "l": 1.99}, "outside"),
    ({"w": 30.01, "l": 30.01}, "outside"),
    ({"w": 10.625, "l": 10.625}, "grid"),
    ({"w": 11.0, "l": 11.5}, "equal"),
    ({"units": 7}, "even number"),
    ({"units": 0}, "even number"),
    ({"rings": 0}, "ring"),
])
def test_bad_parameters_raise_and_write_nothing(tmp_path, values, match):
    params = caparray_timing.read_params(write_table(tmp_path, **values))
    output = tmp_path / "out"
    with pytest.raises(ValueError, match=match):
        caparray_timing.build(load("sky130"), params, output)
    assert not output.exists()


@pytest.mark.parametrize("w", [2.0, 30.0])
def test_generator_bounds_themselves_pass(tmp_path, w):
    caparray_timing.read_params(write_table(tmp_path, w=w, l=w)).check(load("sky130"))


@pytest.mark.parametrize("text", [
    "[unit\nw = 11\n",
    table_text().replace("w = 11.0\n", ""),
    table_text().replace("units = 8", 'units = "eight"'),
    table_text().replace("units = 8", "units = 8.0"),
    table_text().replace("dummy_rings = 1", "dummy_rings = true"),
    table_text().replace("w = 11.0", 'w = "11"'),
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "caparray.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        caparray_timing.read_params(path)


def test_table_of_another_kit_raises(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        caparray_timing.read_params(write_table(tmp_path, kit="nokit"), "sky130")


def test_main_fails_on_missing_table_and_unknown_kit(tmp_path, capsys):
    output = tmp_path / "out"
    assert caparray_timing.main(["--params", str(tmp_path / "none.toml"), "--out", str(output)]) == 1
    assert caparray_timing.main(["--kit", "nokit", "--out", str(output)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not output.exists()


def test_cells_turn_in_quarters_only():
    canvas = Canvas(load("sky130"), "top")
    cell = canvas.layout.create_cell("unit")
    canvas.rect("met1", 0.0, 0.0, 2.0, 1.0, cell)
    canvas.place(cell, 5.0, 0.0, angle=90)
    assert canvas.top.dbbox() == db.DBox(4.0, 0.0, 5.0, 2.0)
    with pytest.raises(ValueError, match="90"):
        canvas.place(cell, 0.0, 0.0, angle=45)


# The drawn array

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("caparray")
    params = caparray_timing.read_params(TABLE, "sky130")
    path, kinds = caparray_timing.build(load("sky130"), params, folder)
    layout = db.Layout()
    layout.read(str(path))
    return layout, kinds, params


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*load("sky130").layers[layer]))).merged()


def test_array_holds_every_unit_in_its_grid(drawn):
    layout, kinds, params = drawn
    assert len(layout.top_cells()) == 1
    bodies = [polygon.bbox() for polygon in region(layout, "capm").each()]
    assert len(bodies) == params.places ** 2 == 36
    assert {(round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)) for box in bodies} == \
        {(params.w, params.l)}
    assert Counter(key for row in kinds for key in row) == {"A": 8, "B": 8, "dummy": 20}


@pytest.mark.parametrize("layer", ["capm", "met3", "via3", "met4", "via4", "met5", "met1", "via", "via2"])
def test_array_is_unchanged_by_a_quarter_turn(drawn, layer):
    layout, _, _ = drawn
    shapes = region(layout, layer)
    assert not shapes.is_empty()
    assert (shapes ^ shapes.transformed(db.Trans(db.Trans.R90))).is_empty()


def test_array_is_on_the_manufacturing_grid(drawn):
    layout, _, _ = drawn
    step = round(load("sky130").rules["grid"] / layout.dbu)
    for index in layout.layer_indexes():
        for shape in layout.top_cell().begin_shapes_rec(index).each():
            box = shape.shape().bbox().transformed(shape.trans())
            assert all(value % step == 0 for value in (box.left, box.bottom, box.right, box.top))


def test_ports_are_labelled_on_metal(drawn):
    layout, _, _ = drawn
    kit = load("sky130")
    texts = {}
    for metal in ("met3", "met4"):
        for shape in layout.top_cell().shapes(layout.layer(*kit.layers[f"{metal}.label"])).each():
            texts[shape.text_string] = (metal, shape.text_pos)
    assert set(texts) == {"CA", "CB", "VSS"}
    assert texts["CA"][0] == texts["CB"][0] == "met4" and texts["VSS"][0] == "met3"
    for name, (metal, position) in texts.items():
        assert region(layout, metal).interacting(db.Region(db.Box(position, position).enlarged(1))).count() == 1


def test_no_wire_crosses_a_top_plate(drawn):
    """Over each MIM body, metal 4 of the top cell is one stub or tie that meets the unit's own contact."""
    layout, _, _ = drawn
    wiring = db.Region(layout.top_cell().shapes(layout.layer(*load("sky130").layers["met4"])))
    contacts = region(layout, "met4") - wiring
    assert not wiring.is_empty()
    for body in region(layout, "capm").sized(-500).each():
        pieces = (wiring & db.Region(body)).merged()
        assert pieces.count() == 1
        assert not pieces.interacting(contacts & db.Region(body)).is_empty()


def test_contact_is_small(drawn):
    """The top plate's metal 4 covers about 1 % of the body, so the extraction's overlap term stays small."""
    layout, _, params = drawn
    wiring = db.Region(layout.top_cell().shapes(layout.layer(*load("sky130").layers["met4"])))
    contacts = region(layout, "met4") - wiring
    bodies = region(layout, "capm")
    assert (contacts & bodies).area() < 0.02 * bodies.area()
    assert region(layout, "via3").interacting(bodies).count() == 9 * params.places ** 2


def stand_in(canvas, name="unit", side=11.0):
    """A square MIM unit centred on its body, with a small top contact and a bottom-plate strip on
    the right, both on metal 4, drawn in the canvas's layout."""
    kit = canvas.kit
    cell = canvas.layout.create_cell(name)
    half = side / 2
    canvas.rect(kit.capacitor, -half, -half, half, half, cell)
    canvas.rect(canvas.metal(3), -half - 0.2, -half - 0.2, half + 1.6, half + 0.2, cell)
    plate = db.DBox(-0.6, -0.6, 0.6, 0.6)
    strip = db.DBox(half + 1.1, -half, half + 1.6, half)
    for box in (plate, strip):
        canvas.rect(canvas.metal(4), box.left, box.bottom, box.right, box.top, cell)
    return DeviceCell(name, cell, {"TOP": (4, plate), "BOTTOM": (4, strip)}, db.DBox(-half, -half, half, half))


@pytest.mark.parametrize("name", kits.kits)
def test_array_from_a_stand_in_unit_on_either_kit(name):
    canvas = Canvas(load(name), "array")
    kinds = caparray.draw(canvas, stand_in(canvas), 8, 1, names=("XA", "XB"), net="SUB")
    assert Counter(key for row in kinds for key in row) == {"A": 8, "B": 8, "dummy": 20}
    texts = set()
    for layer in canvas.layout.layer_indexes():
        texts |= {shape.text_string for shape in canvas.top.shapes(layer).each() if shape.is_text()}
    assert texts == {"XA", "XB", "SUB"}
    assert sum(1 for _ in canvas.top.each_inst()) == 36
    for index in (3, 4, 5):
        layer = canvas.layer(canvas.metal(index))
        shapes = db.Region(canvas.top.begin_shapes_rec(layer)).merged()
        assert not shapes.is_empty()
        assert (shapes ^ shapes.transformed(db.Trans(db.Trans.R90))).is_empty()


@pytest.mark.parametrize("change, message", [
    ({"body": None}, "body"),
    ({"ports": {"TOP": (4, db.DBox(-0.6, -0.6, 0.6, 0.6))}}, "BOTTOM"),
    ({"ports": {"TOP": (4, db.DBox(-0.6, -0.6, 0.6, 0.6)), "BOTTOM": (4, db.DBox(-7.1, -5.5, -6.6, 5.5))}},
     "right of the body"),
    ({"ports": {"TOP": (4, db.DBox(-0.6, -0.6, 0.8, 0.6)), "BOTTOM": (4, db.DBox(6.6, -5.5, 7.1, 5.5))}},
     "not centred"),
    ({"ports": {"TOP": (4, db.DBox(-0.6, -0.6, 0.6, 0.6)), "BOTTOM": (3, db.DBox(6.6, -5.5, 7.1, 5.5))}},
     "one metal"),
    ({"body": db.DBox(-5.0, -5.5, 6.0, 5.5)}, "centred on its body"),
    ({"body": db.DBox(-5.5, -5.0, 5.5, 5.0)}, "square"),
])
def test_array_refuses_a_unit_it_cannot_turn(change, message):
    canvas = Canvas(load("sky130"), "array")
    unit = stand_in(canvas)
    for key, value in change.items():
        setattr(unit, key, value)
    with pytest.raises(ValueError, match=message):
        caparray.draw(canvas, unit, 8, 1)


def test_mim_of_a_kit_without_its_generator_is_not_drawn_yet(tmp_path):
    canvas = Canvas(load("sg13g2"), "array")
    with pytest.raises(ValueError, match="not drawn yet"):
        device.mim(canvas, 11.0, 11.0, tmp_path)
    assert not list(tmp_path.iterdir())


def test_mim_ports_need_one_body_and_two_pads():
    kit = load("sky130")
    canvas = Canvas(kit, "bare")
    cell = canvas.layout.create_cell("no_body")
    canvas.rect("met4", -1.0, -1.0, 1.0, 1.0, cell)
    with pytest.raises(ValueError, match="one body, not 0"):
        device.mim_ports(kit, cell)
    unit = stand_in(canvas)
    ports, body = device.mim_ports(kit, unit.cell)
    assert ports == unit.ports and body == unit.body
    canvas.rect("met4", -6.0, -1.0, -5.8, 1.0, unit.cell)
    with pytest.raises(ValueError, match="not 1 and 2"):
        device.mim_ports(kit, unit.cell)


# Schematic

def test_schematic_has_the_units_dummies_and_ports(tmp_path):
    sheet = schematic.generate("sky130", "caparray_timing", write_table(tmp_path, w=10.5, l=10.5), tmp_path)
    devices = sheet.devices()
    assert Counter(tuple(device.nets.values()) for device in devices) == {
        ("CA", "VSS"): 8, ("CB", "VSS"): 8, ("VSS", "VSS"): 20}
    assert {(device.attributes["W"], device.attributes["L"], device.attributes["MF"]) for device in devices} == \
        {("10.5", "10.5", 1)}
    assert {device.symbol for device in devices} == {"sky130_fd_pr/cap_mim_m3_1.sym"}
    symbol = (tmp_path / "caparray_timing.sym").read_text()
    pins = [line.split("name=")[1].split()[0] for line in symbol.splitlines() if line.startswith("B 5")]
    assert pins == ["CA", "CB", "VSS"]
    note = "Generated by python3 -m hadtick.schematic --kit sky130 caparray_timing"
    for suffix in (".sch", ".sym"):
        assert note in (tmp_path / f"caparray_timing{suffix}").read_text().splitlines()[1]


def test_schematic_refuses_bad_tables(tmp_path):
    output = tmp_path / "out"
    with pytest.raises(ValueError, match="even number"):
        schematic.generate("sky130", "caparray_timing", write_table(tmp_path, units=5), output)
    with pytest.raises(ValueError, match="no such file|can't read"):
        schematic.generate("sky130", "caparray_timing", tmp_path / "absent.toml", output)
    with pytest.raises(ValueError, match="nokit"):
        schematic.generate("nokit", "caparray_timing", write_table(tmp_path), output)
    assert not output.exists()


def test_committed_capacitor_schematic_matches_the_table(tmp_path):
    schematic.generate("sky130", "caparray_timing", folder=tmp_path)
    for suffix in (".sch", ".sym"):
        committed = root / "xschem" / "sky130" / f"caparray_timing{suffix}"
        assert (tmp_path / committed.name).read_text() == committed.read_text(), \
            f"{committed} is stale, run python3 -m hadtick.schematic --kit sky130 caparray_timing"


def test_xschem_netlists_the_array(tmp_path):
    schematic.generate("sky130", "caparray_timing", write_table(tmp_path), tmp_path)
    text = xschem_netlist.netlist(tmp_path / "caparray_timing.sch", tmp_path).read_text()
    header = [line.split()[1:] for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert header == [["caparray_timing", "CA", "CB", "VSS"]]
    units = Counter()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            assert fields[3] == "sky130_fd_pr__cap_mim_m3_1"
            assert {"W=11", "L=11", "m=1"} <= set(fields[4:])
            units[(fields[1], fields[2])] += 1
    assert units == {("CA", "VSS"): 8, ("CB", "VSS"): 8, ("VSS", "VSS"): 20}
