import sys
from pathlib import Path

import klayout.db as db
import pytest

from hadtick import device, schematic
from hadtick import kit as kits
from hadtick.block import diffpair_cmp
from hadtick.device import DeviceCell
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.prim import diffpair

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import xschem_netlist  # noqa: E402

root = Path(__file__).resolve().parent.parent
table = root / "hadtick" / "sizing" / "sky130_diffpair.toml"
kit = load("sky130")


def table_text(kit="sky130", model="sky130_fd_pr__pfet_01v8_lvt", w="8.0", l="5.0", nf="1", units="4",
               dummies="1"):
    return (f'kit = "{kit}"\n\n[device]\nmodel = "{model}"\nw = {w}\nl = {l}\nnf = {nf}\n\n'
            f'[pair]\nunits = {units}\ndummies = {dummies}\n')


def write_table(folder, **values):
    path = folder / "diffpair.toml"
    path.write_text(table_text(**values))
    return path


def test_committed_table():
    params = diffpair_cmp.read_params(table)
    assert params == diffpair_cmp.Params("sky130", "sky130_fd_pr__pfet_01v8_lvt", 8.0, 5.0, 1, 4, 1)
    params.check(kit)
    assert "".join(kind[0] for kind in params.row()) == "dABBAABBAd"


@pytest.mark.parametrize("values, message", [
    ({"kit": "nokit"}, "for kit 'nokit'"),
    ({"model": "sky130_fd_pr__pfet_01v8"}, "not the kit's low-threshold pfet"),
    ({"model": "sky130_fd_pr__nfet_01v8"}, "not the kit's low-threshold pfet"),
    ({"w": "8.0025"}, "off the 0.005 um grid"),
    ({"l": "5.001"}, "off the 0.005 um grid"),
    ({"w": "0.415"}, "w = 0.415 um is below"),
    ({"l": "0.345"}, "l = 0.345 um is below"),
    ({"nf": "2"}, "one finger"),
    ({"units": "3"}, "even number of units"),
    ({"units": "1"}, "even number of units"),
])
def test_bad_parameters_fail_the_check_and_write_nothing(tmp_path, values, message):
    path = write_table(tmp_path, **values)
    with pytest.raises(ValueError, match=message):
        diffpair_cmp.read_params(path).check(kit)
    output = tmp_path / "out"
    assert diffpair_cmp.main(["--params", str(path), "--out", str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("values", [{"w": "0.42"}, {"l": "0.35"}, {"units": "2"}, {"dummies": "2"}])
def test_parameters_at_their_limits_pass(tmp_path, values):
    diffpair_cmp.read_params(write_table(tmp_path, **values)).check(kit)


@pytest.mark.parametrize("text", [
    "kit = \"sky130\"\n[device\nmodel = 1\n",
    table_text(w='"8"'),
    table_text(w="-8.0"),
    table_text(w="true"),
    table_text(units="0"),
    table_text(units="4.0"),
    table_text(dummies="0"),
    table_text(dummies="true"),
    table_text(nf="1.5"),
    table_text().replace('model = "sky130_fd_pr__pfet_01v8_lvt"', "model = 3"),
    table_text().replace("l = 5.0\n", ""),
    table_text().replace("[pair]\nunits = 4\ndummies = 1\n", ""),
    "",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "diffpair.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        diffpair_cmp.read_params(path)
    output = tmp_path / "out"
    assert diffpair_cmp.main(["--params", str(path), "--out", str(output)]) == 1
    assert not output.exists()


def test_missing_table_and_unknown_kit_fail(tmp_path):
    output = tmp_path / "out"
    with pytest.raises(ValueError, match="can't read"):
        diffpair_cmp.read_params(tmp_path / "absent.toml")
    assert diffpair_cmp.main(["--params", str(tmp_path / "absent.toml"), "--out", str(output)]) == 1
    assert diffpair_cmp.main(["--kit", "nokit", "--out", str(output)]) == 1
    assert not output.exists()


def test_missing_magic_fails_without_a_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert diffpair_cmp.main(["--out", str(tmp_path / "out")]) == 1
    assert not list(tmp_path.glob("out/*.gds"))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("diffpair")
    path = diffpair_cmp.build(kit, diffpair_cmp.read_params(table), folder)
    layout = db.Layout()
    layout.read(str(path))
    return path, layout, layout.top_cell()


def region(layout, cell, name):
    index = layout.find_layer(*kit.layers[name])
    assert index is not None, name
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell):
    found = {}
    for name, (number, datatype) in kit.layers.items():
        index = layout.find_layer(number, datatype)
        if not name.endswith(".label") or index is None:
            continue
        for shape in cell.shapes(index).each():
            found.setdefault(shape.text_string, []).append((name.removesuffix(".label"), shape.text.position()))
    return found


def test_gds_holds_ten_units_in_one_row(built):
    path, layout, top = built
    assert path.name == "diffpair_cmp.gds" and top.name == "diffpair_cmp"
    units = list(top.each_inst())
    assert len(units) == 10
    assert len({inst.cell_index for inst in units}) == 1
    assert {round(inst.dcplx_trans.disp.y, 3) for inst in units} == {0.0}
    assert {(inst.dcplx_trans.angle, inst.dcplx_trans.is_mirror()) for inst in units} == {(0.0, False)}


def test_every_port_is_labelled_once_on_metal_over_metal(built):
    _, layout, top = built
    found = texts(layout, top)
    assert sorted(found) == sorted(diffpair_cmp.ports)
    for net, places in found.items():
        assert len(places) == 1, net
        metal, position = places[0]
        assert metal.startswith("met")
        spot = db.Region(db.Box(position, position).enlarged(1))
        assert not region(layout, top, metal).interacting(spot).is_empty(), net
        assert not region(layout, top, f"{metal}.pin").interacting(spot).is_empty(), net


def test_ring_is_closed_and_holds_every_unit(built):
    _, layout, top = built
    units = db.Region()
    for inst in top.each_inst():
        units.insert(inst.bbox())
    for name in ("tap", "nsdm", "li1"):
        ring = region(layout, top, name)
        loops = [polygon for polygon in ring.each() if polygon.holes() == 1]
        assert len(loops) == 1, name
        assert (units - db.Region(loops[0].bbox())).is_empty(), name
    assert (units - region(layout, top, "nwell")).is_empty()
    met1 = region(layout, top, "met1")
    assert any(polygon.holes() >= 1 for polygon in met1.each())


def test_gates_and_drains_follow_the_common_centroid_order(built):
    """Each unit's kind is read from the track its gate's via lands on."""
    _, layout, top = built
    found = texts(layout, top)
    vias = region(layout, top, "via")
    tracks = region(layout, top, "met2")
    xs = sorted(round(inst.dcplx_trans.disp.x, 3) for inst in top.each_inst())
    order = []
    for x in xs:
        column = db.Region(db.DBox(x - 0.2, -100, x + 0.2, 100).to_itype(layout.dbu))
        kinds = []
        for net, kind in (("INP", "A"), ("INN", "B")):
            position = found[net][0][1]
            track = tracks.interacting(db.Region(db.Box(position, position).enlarged(1)))
            if not (vias & column & track).is_empty():
                kinds.append(kind)
        order.append(kinds[0] if len(kinds) == 1 else "d" if not kinds else "?")
    assert "".join(order) == "dABBAABBAd"


def test_schematic_units_in_layout_order(tmp_path):
    sheet = schematic.generate("sky130", "diffpair_cmp", table, tmp_path)
    devices = {instance.name: instance.nets for instance in sheet.devices()}
    assert list(devices) == ["Mdummy1", *[f"M{index}" for index in range(1, 9)], "Mdummy2"]
    plus = {"D": "DP", "G": "INP", "S": "S", "B": "B"}
    minus = {"D": "DN", "G": "INN", "S": "S", "B": "B"}
    assert [devices[f"M{index}"] for index in range(1, 9)] == [plus, minus, minus, plus] * 2
    assert set(devices["Mdummy1"].values()) == set(devices["Mdummy2"].values()) == {"B"}


def test_xschem_netlist_of_the_pair(tmp_path):
    schematic.generate("sky130", "diffpair_cmp", table, tmp_path)
    text = xschem_netlist.netlist(tmp_path / "diffpair_cmp.sch", tmp_path / "netlist").read_text()
    lines = " ".join(text.split("\n+")).splitlines()
    assert ".subckt diffpair_cmp INP INN DP DN S B" in text
    devices = {line.split()[0]: line.split()[1:6] for line in lines if line.startswith("X")}
    model = "sky130_fd_pr__pfet_01v8_lvt"
    assert devices["XM1"] == ["DP", "INP", "S", "B", model]
    assert devices["XM2"] == ["DN", "INN", "S", "B", model]
    assert devices["XMdummy2"] == ["B", "B", "B", "B", model]
    assert len(devices) == 10
    assert all("W=8 " in line and "L=5 " in line for line in lines if line.startswith("X"))


def test_committed_schematic_matches_the_table(tmp_path):
    schematic.generate("sky130", "diffpair_cmp", folder=tmp_path)
    for suffix in (".sch", ".sym"):
        committed = root / "xschem" / "sky130" / f"diffpair_cmp{suffix}"
        assert (tmp_path / committed.name).read_text() == committed.read_text(), \
            f"{committed} is stale, run python3 -m hadtick.schematic --kit sky130 diffpair_cmp"


def test_symbol_port_order(tmp_path):
    schematic.generate("sky130", "diffpair_cmp", table, tmp_path)
    symbol = (tmp_path / "diffpair_cmp.sym").read_text()
    pins = [line.split("name=")[1].split()[0] for line in symbol.splitlines() if line.startswith("B 5")]
    assert tuple(pins) == diffpair_cmp.ports


@pytest.mark.parametrize("values", [{"kit": "nokit"}, {"model": "sky130_fd_pr__pfet_01v8"}, {"w": "8.0025"}])
def test_schematic_refuses_bad_parameters(tmp_path, values):
    output = tmp_path / "out"
    with pytest.raises(ValueError):
        schematic.generate("sky130", "diffpair_cmp", write_table(tmp_path, **values), output)
    assert not output.exists()


def test_symbol_pins_refuse_a_missing_or_foreign_symbol():
    pins = schematic.symbol_pins("sky130", "sky130_fd_pr/pfet_01v8_lvt.sym")
    assert pins["D"] == (20, 30) and pins["S"] == (20, -30) and pins["G"] == (-20, 0)
    with pytest.raises(ValueError, match="can't read"):
        schematic.symbol_pins("sky130", "sky130_fd_pr/no_such_device.sym")
    with pytest.raises(ValueError, match="not B, D, G and S"):
        schematic.symbol_pins("sky130", "sky130_fd_pr/res_high_po_1p41.sym")


def pfet_like(canvas, name="unit", implant=True):
    """A one-finger pMOS unit as the generator draws it at w = 8, l = 5: pads, diffusion, implant and well."""
    kit = canvas.kit
    cell = canvas.layout.create_cell(name)
    canvas.rect(kit.well, -2.97, -4.5, 2.97, 4.5, cell)
    canvas.rect(kit.diffusion, -2.79, -4.0, 2.79, 4.0, cell)
    if implant:
        canvas.rect(kit.implants["p"], -2.915, -4.125, 2.915, 4.125, cell)
    canvas.rect(kit.poly, -2.5, -4.485, 2.5, 4.485, cell)
    for box in ((-2.48, -4.435, 2.48, -4.205), (-2.76, -4.0, -2.53, 4.0), (2.53, -4.0, 2.76, 4.0),
                (-2.48, 4.205, 2.48, 4.435)):
        canvas.rect(canvas.metal(1), *box, cell)
        canvas.rect(canvas.metal(0), *box, cell)
    ports, local, body = device.mos_ports(kit, cell, 1)
    return DeviceCell(name, cell, ports, body, local)


def test_a_unit_without_its_implant_or_pads_is_refused():
    canvas = Canvas(kit, "bare")
    unit = pfet_like(canvas, implant=False)
    with pytest.raises(ValueError, match="0 p implants, not one"):
        diffpair.draw(canvas, unit, 4, 1, diffpair_cmp.groups)
    unit = pfet_like(canvas, "two_fingers")
    unit.ports["SD2"] = unit.ports["SD1"]
    with pytest.raises(ValueError, match="one finger"):
        diffpair.draw(canvas, unit, 4, 1, diffpair_cmp.groups)
    unit = pfet_like(canvas, "low_pads")
    unit.ports = {name: (0, box) for name, (_, box) in unit.ports.items()}
    with pytest.raises(ValueError, match="pads on metal 1"):
        diffpair.draw(canvas, unit, 4, 1, diffpair_cmp.groups)
    with pytest.raises(ValueError, match="groups A, B"):
        diffpair.draw(canvas, pfet_like(canvas, "third"), 4, 1, {"A": ("X", "Y"), "C": ("Z", "W")})
    with pytest.raises(ValueError, match="even number"):
        diffpair.draw(canvas, pfet_like(canvas, "odd"), 3, 1, diffpair_cmp.groups)


@pytest.mark.parametrize("name", kits.kits)
def test_pair_from_a_stand_in_unit_on_either_kit(name):
    canvas = Canvas(load(name), "pair")
    kinds = diffpair.draw(canvas, pfet_like(canvas), 2, 2, {"A": ("GP", "OP"), "B": ("GN", "ON")}, "TAIL", "WELL")
    assert "".join(kind[0] for kind in kinds) == "ddABBAdd"
    found = set()
    for layer in canvas.layout.layer_indexes():
        found |= {shape.text_string for shape in canvas.top.shapes(layer).each() if shape.is_text()}
    assert found == {"GP", "OP", "GN", "ON", "TAIL", "WELL"}
    assert sum(1 for _ in canvas.top.each_inst()) == 8
    well = db.Region(canvas.top.begin_shapes_rec(canvas.layer(load(name).well))).merged()
    assert well.count() == 1
