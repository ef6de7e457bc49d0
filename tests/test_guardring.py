import klayout.db as db
import pytest

from hadtick import kit as kits
from hadtick.layout.canvas import Canvas
from hadtick.prim import guardring

box = (0.0, 0.0, 12.0, 5.0)
cases = [(name, kind) for name in kits.kits for kind in guardring.kinds]


def nm(value):
    return round(value * 1000)


def region(canvas, layer):
    return db.Region(canvas.top.begin_shapes_rec(canvas.layer(layer))).merged()


def drawn(kit, kind, net=None):
    canvas = Canvas(kit, "top")
    free = guardring.ring(canvas, box, kind, net)
    return canvas, free


def layers(kit, kind):
    tap = kits.tap(kit, kind)
    return [name for name in (tap["layer"], tap["implant"], kit.metals[0], kit.metals[1]) if name]


@pytest.mark.parametrize("name, kind", cases)
def test_ring_is_one_closed_loop_on_every_layer(name, kind):
    kit = kits.load(name)
    canvas, _ = drawn(kit, kind)
    for layer in layers(kit, kind):
        loop = region(canvas, layer)
        assert loop.count() == 1, layer
        assert next(loop.each()).holes() == 1, layer


@pytest.mark.parametrize("name, kind", cases)
def test_free_box_is_the_box_and_clear_of_the_ring(name, kind):
    kit = kits.load(name)
    canvas, free = drawn(kit, kind)
    assert free == box
    inside = db.Region(db.Box(*(nm(value) for value in free)))
    for layer in [*layers(kit, kind), kit.contact, kit.cuts[0]]:
        assert (region(canvas, layer) & inside).is_empty(), layer
    tap = region(canvas, kits.tap(kit, kind)["layer"])
    space = guardring.clearance(kit)
    assert space >= kit.rules["tap.diffusion.space"]
    assert tap.separation_check(inside, nm(space) - 1).is_empty()
    assert not tap.separation_check(inside, nm(space) + 1).is_empty()


@pytest.mark.parametrize("name, kind", cases)
def test_enclosures_widths_and_spaces(name, kind):
    kit = kits.load(name)
    rules = kit.rules
    canvas, _ = drawn(kit, kind)
    tap_layers = kits.tap(kit, kind)
    tap = region(canvas, tap_layers["layer"])
    contacts = region(canvas, kit.contact)
    cuts = region(canvas, kit.cuts[0])
    cut = kits.cut_rules(kit, 0)
    metal0, metal1 = region(canvas, kit.metals[0]), region(canvas, kit.metals[1])
    if tap_layers["implant"]:
        implant = region(canvas, tap_layers["implant"])
        assert implant.enclosing_check(tap, nm(rules["implant.tap.enclosure"])).is_empty()
    assert tap.enclosing_check(contacts, nm(rules["tap.contact.enclosure"])).is_empty()
    assert (contacts - metal0).is_empty()
    assert (cuts - metal0).is_empty()
    assert metal1.enclosing_check(cuts, nm(cut["above"])).is_empty()
    assert contacts.space_check(nm(rules["contact.space"])).is_empty()
    assert cuts.space_check(nm(cut["space"])).is_empty()
    assert contacts.count() > 8 and cuts.count() > 8
    for polygon in contacts.each():
        assert polygon.bbox().width() == polygon.bbox().height() == nm(rules["contact.size"])
    assert tap.width_check(nm(rules["contact.size"] + 2 * rules["tap.contact.enclosure"])).is_empty()
    assert metal1.width_check(nm(kits.metal_rules(kit, 1)["width"])).is_empty()
    assert metal0.width_check(nm(kits.metal_rules(kit, 0)["width"])).is_empty()


@pytest.mark.parametrize("name", kits.kits)
def test_ntap_ring_sits_in_one_nwell_over_everything_inside(name):
    kit = kits.load(name)
    canvas, free = drawn(kit, "ntap")
    well = region(canvas, kit.well)
    assert well.count() == 1 and next(well.each()).holes() == 0
    assert well.enclosing_check(region(canvas, kits.tap(kit, "ntap")["layer"]),
                                nm(kit.rules["well.tap.enclosure"])).is_empty()
    assert (db.Region(db.Box(*(nm(value) for value in free))) - well).is_empty()
    assert well.width_check(nm(kit.rules["well.width"])).is_empty()


@pytest.mark.parametrize("name", kits.kits)
def test_ptap_ring_draws_no_nwell(name):
    kit = kits.load(name)
    canvas, _ = drawn(kit, "ptap")
    assert region(canvas, kit.well).is_empty()
    implant = kits.tap(kit, "ntap")["implant"]
    if implant:
        assert region(canvas, implant).is_empty()


@pytest.mark.parametrize("name", kits.kits)
def test_net_label_lands_on_the_ring_metal(name):
    kit = kits.load(name)
    canvas, _ = drawn(kit, "ntap", "B")
    text_layer, pin_layer = kit.text_layers(kit.metals[1])
    texts = [shape for shape in canvas.top.shapes(canvas.layout.layer(*kit.layers[text_layer])).each()
             if shape.is_text()]
    assert [shape.text_string for shape in texts] == ["B"]
    metal = region(canvas, kit.metals[1])
    assert metal.interacting(db.Region(db.Box(texts[0].text_pos, texts[0].text_pos).enlarged(1))).count() == 1
    assert not region(canvas, pin_layer).is_empty()


@pytest.mark.parametrize("name", kits.kits)
def test_ring_outline_matches_thickness(name):
    kit = kits.load(name)
    canvas, free = drawn(kit, "ntap")
    outer = region(canvas, kit.well).bbox()
    assert outer.left == nm(box[0] - guardring.thickness(kit, "ntap"))
    assert outer.top == nm(box[3] + guardring.thickness(kit, "ntap"))


@pytest.mark.parametrize("kind", ["nokind", "ptap ", "", None, "NTAP"])
def test_bad_kind_fails(kind):
    with pytest.raises(ValueError, match="guard ring"):
        guardring.ring(Canvas(kits.load("sky130"), "top"), box, kind)


@pytest.mark.parametrize("name, kind", cases)
def test_room_inside_one_grid_step_passes_and_none_fails(name, kind):
    kit = kits.load(name)
    side = 2 * guardring.thickness(kit, kind)
    step = kit.rules["grid"]
    guardring.draw(Canvas(kit, "top"), (0.0, 0.0, side + step, side + step), kind)
    with pytest.raises(ValueError, match="no room"):
        guardring.draw(Canvas(kit, "top"), (0.0, 0.0, side, side + 1.0), kind)
    with pytest.raises(ValueError, match="no room"):
        guardring.draw(Canvas(kit, "top"), (0.0, 0.0, side + 1.0, side - step), kind)


@pytest.mark.parametrize("name, kind", cases)
def test_off_grid_box_is_kept_clear(name, kind):
    kit = kits.load(name)
    canvas = Canvas(kit, "top")
    awkward = (0.0013, -0.0024, 7.0012, 3.0026)
    free = guardring.ring(canvas, awkward, kind)
    assert free[0] <= awkward[0] and free[1] <= awkward[1] and free[2] >= awkward[2] and free[3] >= awkward[3]
    inside = db.Region(db.Box(*(nm(value) for value in awkward)))
    tap = region(canvas, kits.tap(kit, kind)["layer"])
    assert tap.separation_check(inside, nm(kit.rules["tap.diffusion.space"]) - 1).is_empty()
