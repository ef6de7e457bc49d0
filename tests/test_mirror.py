import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hadtick import device, schematic
from hadtick import kit as kits
from hadtick.block import mirror_tree
from hadtick.device import DeviceCell
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.layout.patterns import mirror_row
from hadtick.prim import mirror

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import xschem_netlist  # noqa: E402

root = Path(__file__).resolve().parent.parent
committed_table = root / "hadtick" / "sizing" / "sky130_mirror.toml"
# The generator tests count devices, so they read a fixed table rather than the sizing
table = root / "tests" / "cases" / "mirror_three_gates.toml"


def table_text(kit="sky130", model="sky130_fd_pr__pfet_01v8_lvt", w="8.0", l="20.0", stack="3", copies="2",
               dummies="1", cascode="false", outputs="P = 1\nA = 1\nB = 1\nT = 1\nC = 2\n"):
    return (f'kit = "{kit}"\n\n[device]\nmodel = "{model}"\nw = {w}\nl = {l}\nstack = {stack}\n\n'
            f"[mirror]\ncopies = {copies}\ndummies = {dummies}\ncascode = {cascode}\n\n[outputs]\n{outputs}")


def write_table(folder, **values):
    path = folder / "mirror.toml"
    path.write_text(table_text(**values))
    return path


def read_and_check(path):
    params = mirror_tree.read_params(path)
    params.check(load("sky130"))
    return params


# Row pattern

def test_table_ratios_give_the_planned_row():
    counts = {"A": 2, "B": 2, "T": 2, "C": 4, "P": 2}
    assert mirror_row(counts) == list("CABTPCCPTBAC")


@pytest.mark.parametrize("counts", [
    {"A": 2, "B": 2, "T": 2, "C": 4, "P": 2},
    {"A": 8, "B": 2},
    {"A": 6, "B": 6, "C": 2},
    {"A": 3, "B": 2, "C": 4},
    {"A": 1},
    {"A": 2},
])
def test_every_group_is_mirror_symmetric_with_its_count(counts):
    row = mirror_row(counts)
    assert row == row[::-1]
    assert {name: row.count(name) for name in counts} == counts


def test_odd_group_takes_the_middle():
    row = mirror_row({"A": 4, "B": 3, "C": 2})
    assert len(row) == 9 and row[4] == "B"
    assert mirror_row({"A": 1, "B": 2}) == ["B", "A", "B"]


@pytest.mark.parametrize("counts", [{"A": 1, "B": 1}, {"A": 3, "B": 2, "C": 5}])
def test_two_odd_groups_are_refused(counts):
    with pytest.raises(ValueError, match="odd counts"):
        mirror_row(counts)


def test_larger_group_leads_in_either_order():
    assert mirror_row({"A": 4, "B": 2}) == mirror_row({"B": 2, "A": 4}) == list("ABAABA")
    assert mirror_row({"A": 8, "B": 2}) == mirror_row({"B": 2, "A": 8}) == list("AABAAAABAA")


def test_ties_go_outward_in_the_order_given():
    assert mirror_row({"A": 2, "B": 2}) == list("ABBA")
    assert mirror_row({"B": 2, "A": 2}) == list("BAAB")


@pytest.mark.parametrize("counts", [
    {}, None, [("A", 2)], {"A": 0}, {"A": -2}, {"A": 2.0}, {"A": True}, {"": 2}, {3: 2}, {"A": "2"},
])
def test_bad_groups_are_refused(counts):
    with pytest.raises(ValueError):
        mirror_row(counts)


# Table

def test_committed_table():
    params = read_and_check(committed_table)
    assert params == mirror_tree.Params("sky130", "sky130_fd_pr__pfet_01v8_lvt", 8.0, 20.0, 4, 2, 1, False,
                                   (("P", 1), ("A", 1), ("B", 1), ("T", 1), ("C", 2)))
    assert params.ports() == ("VDD", "G", "P", "A", "B", "T", "C")
    assert params.order() == list("CABTPCCPTBAC")


@pytest.mark.parametrize("values, message", [
    ({"kit": "nokit"}, "nokit"),
    ({"model": "sky130_fd_pr__pfet_01v8"}, "low-threshold pfet"),
    ({"w": "0.415"}, "w = 0.415 um is below"),
    ({"l": "0.345"}, "l = 0.345 um is below"),
    ({"w": "8.002"}, "off the 0.005 um grid"),
    ({"l": "20.0025"}, "off the 0.005 um grid"),
    ({"stack": "0"}, "stack must be at least 1"),
    ({"copies": "0"}, "copies must be at least 1"),
    ({"dummies": "0"}, "dummies must be at least 1"),
    ({"outputs": "P = 1\nA = 0\n"}, "A needs a ratio of at least 1"),
    ({"outputs": "A = 1\nB = 1\n"}, "reference P"),
    ({"outputs": "P = 1\nVDD = 1\n"}, "upper-case port name"),
    ({"outputs": "P = 1\na = 1\n"}, "upper-case port name"),
    ({"outputs": "P = 1\nA = 1\n", "copies": "1"}, "odd counts"),
])
def test_bad_parameters_raise_and_write_nothing(tmp_path, values, message):
    params = mirror_tree.read_params(write_table(tmp_path, **values))
    output = tmp_path / "out"
    with pytest.raises(ValueError, match=message):
        mirror_tree.build(load("sky130"), params, output)
    assert not output.exists()
    assert mirror_tree.main(["--params", str(tmp_path / "mirror.toml"), "--out", str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("values", [
    {"w": "0.42"}, {"l": "0.35"}, {"stack": "1"}, {"copies": "1", "outputs": "P = 2\nA = 1\n"},
    {"outputs": "P = 1\n"},
])
def test_parameters_at_their_limits_pass(tmp_path, values):
    read_and_check(write_table(tmp_path, **values))


@pytest.mark.parametrize("text", [
    "kit = \n[device",
    'kit = "sky130"\n',
    table_text(outputs="P = 1.5\n"),
    table_text(outputs='P = 1\nA = 0.5\n'),
    table_text(outputs="P = true\n"),
    table_text(stack="3.0"),
    table_text(copies='"2"'),
    table_text(cascode='"no"'),
    table_text(w='"wide"'),
    table_text(l="-20"),
    table_text().replace('"sky130_fd_pr__pfet_01v8_lvt"', "3"),
    table_text().replace("stack = 3\n", ""),
    "outputs = 1\n" + table_text().split("[outputs]")[0],
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "mirror.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        mirror_tree.read_params(path)
    output = tmp_path / "out"
    assert mirror_tree.main(["--params", str(path), "--out", str(output)]) == 1
    assert not output.exists()


def test_missing_table_and_unknown_kit_fail(tmp_path):
    output = tmp_path / "out"
    with pytest.raises(ValueError, match="can't read"):
        mirror_tree.read_params(tmp_path / "absent.toml")
    assert mirror_tree.main(["--params", str(tmp_path / "absent.toml"), "--out", str(output)]) == 1
    assert mirror_tree.main(["--kit", "nokit", "--out", str(output)]) == 1
    assert not output.exists()


def test_missing_magic_fails_without_a_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert mirror_tree.main(["--out", str(tmp_path / "out")]) == 1
    assert not list(tmp_path.glob("out/*.gds"))


def stack_like(canvas, name="stack", fingers=2, length=3.0):
    """A pMOS stack of fingers gates as the generator draws it, gates upright: contacts between the
    fingers and a gate contact above and below each, on metals 1 and 0, over one diffusion in a well."""
    kit = canvas.kit
    cell = canvas.layout.create_cell(name)
    pitch = length + 0.6
    span = fingers * pitch
    canvas.rect(kit.well, -span / 2 - 0.5, -2.5, span / 2 + 0.5, 2.5, cell)
    canvas.rect(kit.diffusion, -span / 2 - 0.3, -2.0, span / 2 + 0.3, 2.0, cell)
    boxes = []
    for k in range(fingers + 1):
        x = -span / 2 + k * pitch
        boxes.append((x - 0.115, -2.0, x + 0.115, 2.0))
    for k in range(fingers):
        x = -span / 2 + (k + 0.5) * pitch
        canvas.rect(kit.poly, x - length / 2, -2.3, x + length / 2, 2.3, cell)
        boxes += [(x - length / 2, 2.2, x + length / 2, 2.43), (x - length / 2, -2.43, x + length / 2, -2.2)]
    for box in boxes:
        canvas.rect(canvas.metal(1), *box, cell)
        canvas.rect(canvas.metal(0), *box, cell)
    ports, local, body = device.mos_ports(kit, cell, fingers)
    return DeviceCell(name, cell, ports, body, local)


def test_a_device_without_its_contacts_is_refused():
    kit = load("sky130")
    canvas = Canvas(kit, "bare")
    cell = canvas.layout.create_cell("no_metal")
    canvas.rect("diff", -1.0, -4.0, 1.0, 4.0, cell)
    with pytest.raises(ValueError, match="no_metal draws no metal"):
        device.mos_ports(kit, cell, 1)

    unit = stack_like(canvas, "one_gate", fingers=1)
    with pytest.raises(ValueError, match="2 diffusion contacts and 1 \\+ 1 gate contacts, not 4 and 3"):
        device.mos_ports(kit, unit.cell, 3)
    mirror.Unit(canvas, unit)
    del unit.ports["GB0"]
    with pytest.raises(ValueError, match="gate contacts above and below"):
        mirror.Unit(canvas, unit)
    with pytest.raises(ValueError, match="two fingers"):
        mirror.draw(canvas, stack_like(canvas, "short", fingers=1), ["P", "P"], ["P"], 1, cascode=True)
    with pytest.raises(ValueError, match="must differ"):
        mirror.draw(canvas, stack_like(canvas, "clash"), ["P", "P"], ["P", "G"], 1)
    with pytest.raises(ValueError, match="among them"):
        mirror.draw(canvas, stack_like(canvas, "stray"), ["P", "Q"], ["P"], 1)
    with pytest.raises(ValueError, match="at least one dummy"):
        mirror.draw(canvas, stack_like(canvas, "bare_ends"), ["P", "P"], ["P"], 0)


@pytest.mark.parametrize("name", kits.kits)
@pytest.mark.parametrize("cascode", [False, True])
def test_mirror_from_a_stand_in_stack_on_either_kit(name, cascode):
    canvas = Canvas(load(name), "mirror")
    order = mirror_row({"X": 2, "REF": 2})
    row = mirror.draw(canvas, stack_like(canvas), order, ["REF", "X"], 1, cascode, "SUP", "GATE", "BIAS")
    assert row.slots == ["dummy", "X", "REF", "REF", "X", "dummy"]
    found = set()
    for layer in canvas.layout.layer_indexes():
        found |= {shape.text_string for shape in canvas.top.shapes(layer).each() if shape.is_text()}
    assert found == {"SUP", "GATE", "REF", "X"} | ({"BIAS"} if cascode else set())
    assert sum(1 for _ in canvas.top.each_inst()) == 6
    # The ring and strips only: on SG13G2 the units' diffusions share the tap layer
    tap = db.Region(canvas.top.shapes(canvas.layer(kits.tap(load(name), "ntap")["layer"]))).merged()
    assert tap.count() == 1 and list(tap.each())[0].holes() == 6


# Layout

def labels(layout, cell):
    found = {}
    for name, (number, datatype) in load("sky130").layers.items():
        if not name.endswith(".label"):
            continue
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            found[shape.text_string] = (name.removesuffix(".label"), shape.text.y * layout.dbu)
    return found


def region(layout, name):
    kit = load("sky130")
    return db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*kit.layers[name]))).merged()


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    params = mirror_tree.read_params(table)
    path, row = mirror_tree.build(load("sky130"), params, folder)
    return read(path), row, params


def units(layout):
    instances = list(layout.top_cell().each_inst())
    return sorted(instances, key=lambda instance: instance.dcplx_trans.disp.x)


def test_units_in_one_row_one_orientation_and_one_pitch(built):
    layout, _, params = built
    instances = units(layout)
    assert len(instances) == len(params.order()) + 2 * params.dummies == 14
    assert len({instance.cell.name for instance in instances}) == 1
    assert {(instance.dcplx_trans.angle, instance.dcplx_trans.is_mirror()) for instance in instances} == {(90, False)}
    assert {instance.dcplx_trans.disp.y for instance in instances} == {0.0}
    xs = [instance.dcplx_trans.disp.x for instance in instances]
    assert len({round(second - first, 3) for first, second in zip(xs, xs[1:])}) == 1


def test_every_port_is_labelled_on_metal(built):
    layout, _, params = built
    found = labels(layout, layout.top_cell())
    assert sorted(found) == sorted(params.ports())
    assert all(metal.startswith("met") for metal, _ in found.values())


def drain_vias(layout, x, below):
    """Centres of the via1 cuts under the row within a unit's width of x."""
    vias = region(layout, "via")
    return [box.center() for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in vias.each())
            if abs(box.center().x - x) < 1.0 and box.center().y < below]


def test_drains_reach_their_tracks_in_the_row_order_and_dummies_none(built):
    layout, row, params = built
    tracks = {net: y for net, (_, y) in labels(layout, layout.top_cell()).items()}
    below = row.unit.contacts[0].bottom
    found = []
    for instance in units(layout):
        vias = drain_vias(layout, instance.dcplx_trans.disp.x, below)
        assert len(vias) <= 1
        found.append(next(net for net, y in tracks.items() if abs(y - vias[0].y) < 1e-3) if vias else ".")
    assert found == ["."] + params.order() + ["."]


def test_drain_wires_are_alike(built):
    layout, row, _ = built
    metal = region(layout, "met1")
    below = row.unit.contacts[0].bottom
    shapes = set()
    for instance in units(layout)[1:-1]:
        x = instance.dcplx_trans.disp.x
        point = db.DPoint(x, drain_vias(layout, x, below)[0].y).to_itype(layout.dbu)
        wire = next(polygon for polygon in metal.each() if polygon.inside(point)).bbox().to_dtype(layout.dbu)
        shapes.add((round(wire.width(), 3), round(wire.height(), 3), round(wire.bottom, 3)))
    assert len(shapes) == 1


def test_each_drain_track_has_a_like_neighbour_on_both_sides(built):
    layout, row, params = built
    tracks = [polygon.bbox().to_dtype(layout.dbu) for polygon in region(layout, "met2").each()]
    found = labels(layout, layout.top_cell())
    for name, _ in params.outputs:
        y = found[name][1]
        own = next(box for box in tracks if box.bottom < y < box.top)
        for step in (-mirror.track_pitch, mirror.track_pitch):
            beside = [box for box in tracks if box.bottom < y + step < box.top]
            assert len(beside) == 1
            assert beside[0].left <= own.left and beside[0].right >= own.right
            assert beside[0].height() == own.height()


def test_dummies_are_tied_and_units_are_not(built):
    layout, row, _ = built
    metal = region(layout, "met1")
    bottom, top = row.unit.contacts[0].center(), row.unit.contacts[-1].center()
    for index, instance in enumerate(units(layout)):
        x = instance.dcplx_trans.disp.x
        points = [db.DPoint(x, point.y).to_itype(layout.dbu) for point in (bottom, top)]
        pieces = [next(polygon for polygon in metal.each() if polygon.inside(point)) for point in points]
        tied = pieces[0] == pieces[1]
        assert tied == (index in (0, len(row.slots) - 1)), f"unit {index}"


def test_ring_and_strips_enclose_every_unit_in_one_well(built):
    layout, _, _ = built
    taps = list(region(layout, "tap").each())
    assert len(taps) == 1
    assert taps[0].holes() == 14
    well = list(region(layout, "nwell").each())
    assert len(well) == 1 and well[0].holes() == 0
    for name in ("diff", "tap", "met1", "met2"):
        assert region(layout, name).bbox().inside(well[0].bbox())


@pytest.mark.parametrize("cascode", ["false", "true"])
def test_shortest_gates_keep_the_least_metal_area(tmp_path, cascode):
    params = read_and_check(write_table(tmp_path, w="0.42", l="0.35", stack="2", cascode=cascode))
    path, _ = mirror_tree.build(load("sky130"), params, tmp_path / "out")
    layout = read(path)
    least = load("sky130").rules["met1.area"]
    areas = [polygon.area() * layout.dbu ** 2 for polygon in region(layout, "met1").each()]
    assert min(areas) >= least - 1e-9


# Cascode

@pytest.fixture(scope="module")
def cascode(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cascode")
    path = folder / "mirror.toml"
    path.write_text(table.read_text().replace("cascode = false", "cascode = true"))
    params = read_and_check(path)
    gds, row = mirror_tree.build(load("sky130"), params, folder)
    return folder, path, gds, params


def test_cascode_variant_draws_with_vc(cascode):
    _, _, gds, params = cascode
    assert params.cascode and params.fingers == 4
    assert params.ports() == ("VDD", "G", "VC", "P", "A", "B", "T", "C")
    layout = read(gds)
    assert len(units(layout)) == 14
    assert sorted(labels(layout, layout.top_cell())) == sorted(params.ports())
    poly = region(layout, "poly")
    assert poly.count() == 14 * 4


def test_cascode_schematic_puts_one_vc_gate_at_each_drain(cascode, tmp_path):
    _, path, _, _ = cascode
    sheet = schematic.generate("sky130", "mirror_tree", path, tmp_path)
    devices = {instance.name: instance.nets for instance in sheet.devices()}
    assert len(devices) == 14 * 4
    on_vc = [nets for nets in devices.values() if nets["G"] == "VC"]
    assert len(on_vc) == 12
    assert all(nets["D"] in "PABTC" for nets in on_vc)


def extract(folder, gds, spice):
    """Magic's extraction and netgen's match through signoff, in a folder of its own."""
    assert shutil.which("signoff"), "signoff is not installed"
    shutil.copy(root / "signoff" / "prims_sky130.limits.toml", folder / "limits.toml")
    shutil.copy(gds, folder / "mirror_tree.gds")
    shutil.copy(spice, folder / "mirror_tree.spice")
    (folder / "config.toml").write_text(
        'include = "limits.toml"\n\n[[cell]]\nname = "mirror_tree"\nlayout = "mirror_tree.gds"\n'
        'schematic = "mirror_tree.spice"\nparasitics = "rc"\n')
    return subprocess.run(["signoff", "extract", "config.toml", "mirror_tree"], cwd=folder,
                          capture_output=True, text=True)


def test_cascode_layout_matches_its_schematic(cascode, tmp_path):
    folder, path, gds, _ = cascode
    schematic.generate("sky130", "mirror_tree", path, tmp_path)
    spice = xschem_netlist.netlist(tmp_path / "mirror_tree.sch", tmp_path / "netlist")
    (tmp_path / "lvs").mkdir()
    run = extract(tmp_path / "lvs", gds, spice)
    assert run.returncode == 0, run.stdout + run.stderr
    extracted = (tmp_path / "lvs" / "build" / "extracted" / "mirror_tree.spice").read_text()
    assert ".subckt mirror_tree VDD G VC P A B T C" in extracted


def test_cascode_layout_does_not_match_the_plain_schematic(cascode, tmp_path):
    _, _, gds, _ = cascode
    schematic.generate("sky130", "mirror_tree", table, tmp_path)
    spice = xschem_netlist.netlist(tmp_path / "mirror_tree.sch", tmp_path / "netlist")
    (tmp_path / "lvs").mkdir()
    run = extract(tmp_path / "lvs", gds, spice)
    assert run.returncode != 0


# Schematic

def test_schematic_units_are_series_stacks_in_row_order(tmp_path):
    sheet = schematic.generate("sky130", "mirror_tree", table, tmp_path)
    devices = {instance.name: instance.nets for instance in sheet.devices()}
    assert len(devices) == 14 * 3
    assert devices["MC1_1"] == {"S": "VDD", "G": "G", "D": "c1_1", "B": "VDD"}
    assert devices["MC1_2"] == {"S": "c1_1", "G": "G", "D": "c1_2", "B": "VDD"}
    assert devices["MC1_3"] == {"S": "c1_2", "G": "G", "D": "C", "B": "VDD"}
    dummies = [nets for name, nets in devices.items() if name.startswith("Mdummy")]
    assert len(dummies) == 6 and all(set(nets.values()) == {"VDD"} for nets in dummies)
    drains = [nets["D"] for name, nets in devices.items() if name.endswith("_3") and not name.startswith("Mdummy")]
    assert drains == mirror_tree.read_params(table).order()


def test_symbol_port_order(tmp_path):
    schematic.generate("sky130", "mirror_tree", table, tmp_path)
    symbol = (tmp_path / "mirror_tree.sym").read_text()
    pins = [line.split("name=")[1].split()[0] for line in symbol.splitlines() if line.startswith("B 5")]
    assert tuple(pins) == ("VDD", "G", "P", "A", "B", "T", "C")


def test_committed_mirror_schematic_matches_the_table(tmp_path):
    schematic.generate("sky130", "mirror_tree", folder=tmp_path)
    for suffix in (".sch", ".sym"):
        committed = root / "xschem" / "sky130" / f"mirror_tree{suffix}"
        assert (tmp_path / committed.name).read_text() == committed.read_text(), \
            f"{committed} is stale, run python3 -m hadtick.schematic --kit sky130 mirror_tree"


@pytest.mark.parametrize("values", [{"w": "0.415"}, {"kit": "nokit"}, {"outputs": "A = 1\n"},
                                    {"model": "sky130_fd_pr__pfet_01v8"}])
def test_schematic_refuses_bad_parameters(tmp_path, values):
    output = tmp_path / "out"
    with pytest.raises(ValueError):
        schematic.generate("sky130", "mirror_tree", write_table(tmp_path, **values), output)
    with pytest.raises(ValueError, match="nokit"):
        schematic.generate("nokit", "mirror_tree", table, output)
    assert not output.exists()


def test_xschem_netlist_of_the_mirror(tmp_path):
    schematic.generate("sky130", "mirror_tree", table, tmp_path)
    text = xschem_netlist.netlist(tmp_path / "mirror_tree.sch", tmp_path / "netlist").read_text()
    lines = " ".join(text.split("\n+")).splitlines()
    assert ".subckt mirror_tree VDD G P A B T C" in text
    devices = {line.split()[0]: line.split()[1:6] for line in lines if line.startswith("X")}
    assert len(devices) == 42
    assert devices["XMP1_3"] == ["P", "G", "p1_2", "VDD", "sky130_fd_pr__pfet_01v8_lvt"]
    assert devices["XMdummy2_2"] == ["VDD", "VDD", "VDD", "VDD", "sky130_fd_pr__pfet_01v8_lvt"]
