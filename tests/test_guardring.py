import klayout.db as db
import pytest

from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.prim import guardring

kit = load("sky130")
rules = kit.rules
box = (0.0, 0.0, 12.0, 5.0)


def nm(value):
    return round(value * 1000)


def region(canvas, layer):
    return db.Region(canvas.top.begin_shapes_rec(canvas.layer(layer))).merged()


def drawn(kind, net=None):
    canvas = Canvas(kit, "top")
    free = guardring.ring(canvas, box, kind, net)
    return canvas, free


@pytest.mark.parametrize("kind", guardring.kinds)
def test_ring_is_one_closed_loop_on_every_layer(kind):
    canvas, _ = drawn(kind)
    for layer in ("tap", guardring.implants[kind], "li1", "met1"):
        loop = region(canvas, layer)
        assert loop.count() == 1, layer
        assert next(loop.each()).holes() == 1, layer


@pytest.mark.parametrize("kind", guardring.kinds)
def test_free_box_is_the_box_and_clear_of_the_ring(kind):
    canvas, free = drawn(kind)
    assert free == box
    inside = db.Region(db.Box(*(nm(value) for value in free)))
    for layer in ("tap", guardring.implants[kind], "li1", "met1", "licon", "mcon"):
        assert (region(canvas, layer) & inside).is_empty(), layer
    tap = region(canvas, "tap")
    assert tap.separation_check(inside, nm(rules["tap.diff.space"]) - 1).is_empty()
    assert not tap.separation_check(inside, nm(rules["tap.diff.space"]) + 1).is_empty()


@pytest.mark.parametrize("kind", guardring.kinds)
def test_enclosures_widths_and_spaces(kind):
    canvas, _ = drawn(kind)
    tap = region(canvas, "tap")
    implant = region(canvas, guardring.implants[kind])
    licon = region(canvas, "licon")
    mcon = region(canvas, "mcon")
    assert implant.enclosing_check(tap, nm(rules[f"{guardring.implants[kind]}.tap.enclosure"])).is_empty()
    assert tap.enclosing_check(licon, nm(rules["tap.licon.enclosure"])).is_empty()
    assert (licon - region(canvas, "li1")).is_empty()
    assert (mcon - region(canvas, "li1")).is_empty()
    assert region(canvas, "met1").enclosing_check(mcon, nm(rules["met1.mcon.enclosure"])).is_empty()
    assert licon.space_check(nm(rules["licon.space"])).is_empty()
    assert mcon.space_check(nm(rules["mcon.space"])).is_empty()
    assert licon.count() > 8 and mcon.count() > 8
    for polygon in licon.each():
        assert polygon.bbox().width() == polygon.bbox().height() == nm(rules["licon.size"])
    assert tap.width_check(nm(rules["licon.size"] + 2 * rules["tap.licon.enclosure"])).is_empty()
    assert region(canvas, "met1").width_check(nm(rules["met1.width"])).is_empty()


def test_ntap_ring_sits_in_one_nwell_over_everything_inside():
    canvas, free = drawn("ntap")
    well = region(canvas, "nwell")
    assert well.count() == 1 and next(well.each()).holes() == 0
    assert well.enclosing_check(region(canvas, "tap"), nm(rules["nwell.ntap.enclosure"])).is_empty()
    assert (db.Region(db.Box(*(nm(value) for value in free))) - well).is_empty()
    assert well.width_check(nm(rules["nwell.width"])).is_empty()


def test_ptap_ring_draws_no_nwell():
    canvas, _ = drawn("ptap")
    assert region(canvas, "nwell").is_empty()
    assert region(canvas, "nsdm").is_empty()


def test_net_label_lands_on_the_ring_metal():
    canvas, _ = drawn("ntap", "B")
    texts = [shape for shape in canvas.top.shapes(canvas.layout.layer(*kit.layers["met1.label"])).each()
             if shape.is_text()]
    assert [shape.text_string for shape in texts] == ["B"]
    metal = region(canvas, "met1")
    assert metal.interacting(db.Region(db.Box(texts[0].text_pos, texts[0].text_pos).enlarged(1))).count() == 1
    assert not region(canvas, "met1.pin").is_empty()


def test_ring_outline_matches_thickness():
    canvas, free = drawn("ntap")
    outer = region(canvas, "nwell").bbox()
    assert outer.left == nm(box[0] - guardring.thickness(kit, "ntap"))
    assert outer.top == nm(box[3] + guardring.thickness(kit, "ntap"))


@pytest.mark.parametrize("kind", ["nokind", "ptap ", "", None, "NTAP"])
def test_bad_kind_fails(kind):
    with pytest.raises(ValueError, match="guard ring"):
        guardring.ring(Canvas(kit, "top"), box, kind)


@pytest.mark.parametrize("kind", guardring.kinds)
def test_room_inside_one_grid_step_passes_and_none_fails(kind):
    side = 2 * guardring.thickness(kit, kind)
    step = rules["grid"]
    guardring.draw(Canvas(kit, "top"), (0.0, 0.0, side + step, side + step), kind)
    with pytest.raises(ValueError, match="no room"):
        guardring.draw(Canvas(kit, "top"), (0.0, 0.0, side, side + 1.0), kind)
    with pytest.raises(ValueError, match="no room"):
        guardring.draw(Canvas(kit, "top"), (0.0, 0.0, side + 1.0, side - step), kind)



@pytest.mark.parametrize("kind", guardring.kinds)
def test_off_grid_box_is_kept_clear(kind):
    canvas = Canvas(kit, "top")
    awkward = (0.0013, -0.0024, 7.0012, 3.0026)
    free = guardring.ring(canvas, awkward, kind)
    assert free[0] <= awkward[0] and free[1] <= awkward[1] and free[2] >= awkward[2] and free[3] >= awkward[3]
    inside = db.Region(db.Box(*(nm(value) for value in awkward)))
    assert region(canvas, "tap").separation_check(inside, nm(rules["tap.diff.space"]) - 1).is_empty()
