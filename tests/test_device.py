import klayout.db as db
import pytest

from hadtick import device
from hadtick import kit as kits
from hadtick.layout.canvas import Canvas

units = {"sky130": ("res_high_po", 1.41, 5.0, 1), "sg13g2": ("rppd", 1.2, 5.0, 0)}


@pytest.mark.parametrize("name", kits.kits)
def test_resistor_comes_back_with_its_pads_as_ports(name, tmp_path):
    kit = kits.load(name)
    kind, width, length, metal = units[name]
    canvas = Canvas(kit, "top")
    unit = device.resistor(canvas, kind, width, length, tmp_path)
    assert set(unit.ports) == {"P", "M"}
    (top_metal, top), (bottom_metal, bottom) = unit.ports["P"], unit.ports["M"]
    assert top_metal == bottom_metal == metal
    assert top.center().y > 0 > bottom.center().y
    assert top.center().y - bottom.center().y > length
    assert abs(top.center().x) < 1e-6 and abs(bottom.center().x) < 1e-6
    box = unit.box
    assert abs(box.center().x) < 0.01 and abs(box.center().y) < 0.01


@pytest.mark.parametrize("name", kits.kits)
def test_unknown_or_short_resistor_fails_and_draws_nothing(name, tmp_path):
    kit = kits.load(name)
    kind, width, _, _ = units[name]
    with pytest.raises(ValueError, match="no resistor"):
        device.resistor(Canvas(kit, "top"), "res_nokit", width, 5.0, tmp_path)
    with pytest.raises(ValueError, match="below"):
        device.resistor(Canvas(kit, "top"), kind, width, kit.resistors[kind]["lmin"] - 0.01, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_role_resistor_and_missing_role(tmp_path):
    kit = kits.load("sg13g2")
    canvas = Canvas(kit, "top")
    unit = device.role_resistor(canvas, "resistor.negative", 1.0, 2.0, tmp_path)
    assert unit.cell.name.startswith("rhigh")
    with pytest.raises(ValueError, match="pmos_lvt"):
        device.role_resistor(Canvas(kit, "top"), "pmos_lvt", 1.0, 2.0, tmp_path)


def pads(count, vertical=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("unit")
    kit = kits.load("sg13g2")
    layer = layout.layer(*kit.layers["Metal1"])
    for index in range(count):
        offset = index * 4000
        box = db.Box(-500, offset, 500, offset + 500) if vertical else db.Box(offset, -500, offset + 500, 500)
        cell.shapes(layer).insert(box)
    return kit, layout, cell


@pytest.mark.parametrize("count", [0, 1, 3])
def test_a_resistor_needs_exactly_two_pads(count):
    kit, layout, cell = pads(count)
    with pytest.raises(ValueError, match="metal|two pads"):
        device.resistor_ports(kit, cell)


@pytest.mark.parametrize("vertical", [True, False])
def test_plus_is_the_far_end_in_either_orientation(vertical):
    kit, layout, cell = pads(2, vertical)
    ports = device.resistor_ports(kit, cell)
    far = ports["P"][1].center()
    near = ports["M"][1].center()
    assert (far.y > near.y) if vertical else (far.x > near.x)


def test_kit_without_a_generator_fails():
    class Nokit:
        name = "nokit"

    with pytest.raises(ValueError, match="no device generator"):
        device.generated(Nokit, "unit", "model", {}, "/nonexistent")
