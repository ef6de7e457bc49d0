import klayout.db as db
import pytest

from hadtick.kit import load
from hadtick.layout.canvas import Canvas


def test_shapes_snap_to_the_grid_and_ports_carry_text_and_pin(tmp_path):
    canvas = Canvas(load("sky130"), "top")
    canvas.rect("met2", 0.0012, 0.0, 1.0037, 0.5)
    canvas.label("VSS", "met2", 0.0, 0.0, 1.0, 0.5)
    path = canvas.write(tmp_path / "top.gds")

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    boxes = [shape.dbox for shape in top.shapes(layout.layer(69, 20)).each()]
    assert db.DBox(0.0, 0.0, 1.005, 0.5) in boxes
    texts = [shape.text_string for shape in top.shapes(layout.layer(69, 5)).each() if shape.is_text()]
    assert texts == ["VSS"]
    assert not top.shapes(layout.layer(69, 16)).is_empty()


def test_tap_ring_is_closed_on_every_layer():
    canvas = Canvas(load("sky130"), "top")
    inner = canvas.ptap_ring(0.0, 0.0, 20.0, 10.0)
    for layer in ("tap", "li1", "met1"):
        region = db.Region(canvas.top.begin_shapes_rec(canvas.layer(layer))).merged()
        assert region.count() == 1
        assert next(region.each()).holes() == 1
    assert inner[0] > 0 and inner[2] < 20.0


def test_import_refuses_a_gds_with_two_top_cells(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(ValueError, match="exactly one top cell"):
        Canvas(load("sky130"), "top").import_cell(tmp_path / "two.gds")
