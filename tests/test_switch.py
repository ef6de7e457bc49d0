import sys
from pathlib import Path

import klayout.db as db
import pytest

from hadtick import schematic
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.prim import switch

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import xschem_netlist  # noqa: E402

root = Path(__file__).resolve().parent.parent
table = root / "hadtick" / "sizing" / "sky130_switch.toml"


def table_text(kit="sky130", model="sky130_fd_pr__nfet_01v8", w="0.42", l="0.15", nf="1"):
    return f'kit = "{kit}"\n\n[device]\nmodel = "{model}"\nw = {w}\nl = {l}\nnf = {nf}\n'


def write_table(folder, **values):
    path = folder / "switch.toml"
    path.write_text(table_text(**values))
    return path


def test_committed_table():
    params = switch.read_params(table)
    assert params == switch.Params("sky130", "sky130_fd_pr__nfet_01v8", 0.84, 0.15, 1)
    params.check(load("sky130"))


@pytest.mark.parametrize("values, message", [
    ({"w": "0.415"}, "w = 0.415 um is below"),
    ({"l": "0.145"}, "l = 0.145 um is below"),
    ({"w": "0.4225"}, "off the 0.005 um grid"),
    ({"nf": "2"}, "one finger"),
    ({"nf": "0"}, "one finger"),
    ({"model": "sky130_fd_pr__pfet_01v8"}, "core nfet"),
    ({"kit": "nokit"}, "nokit"),
])
def test_bad_parameters_raise_and_write_nothing(tmp_path, values, message):
    params = switch.read_params(write_table(tmp_path, **values))
    output = tmp_path / "out"
    with pytest.raises(ValueError, match=message):
        switch.build(load("sky130"), params, output)
    assert not output.exists()
    assert switch.main(["--params", str(tmp_path / "switch.toml"), "--out", str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("text", [
    "kit = \n[device",
    'kit = "sky130"\n',
    table_text(w='"wide"'),
    table_text(w="-0.42"),
    table_text(nf="1.0"),
    table_text(nf="true"),
    table_text().replace("l = 0.15\n", ""),
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "switch.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        switch.read_params(path)
    output = tmp_path / "out"
    assert switch.main(["--params", str(path), "--out", str(output)]) == 1
    assert not output.exists()


def test_missing_table_and_unknown_kit_fail(tmp_path):
    output = tmp_path / "out"
    with pytest.raises(ValueError, match="can't read"):
        switch.read_params(tmp_path / "absent.toml")
    assert switch.main(["--params", str(tmp_path / "absent.toml"), "--out", str(output)]) == 1
    with pytest.raises(ValueError, match="nokit"):
        load("nokit")
    assert switch.main(["--kit", "nokit", "--out", str(output)]) == 1
    assert not output.exists()


def test_unknown_cell_writes_nothing(tmp_path):
    with pytest.raises(ValueError, match="switch_pair"):
        switch.build(load("sky130"), switch.read_params(table), tmp_path / "out", ("switch_pair",))
    assert not (tmp_path / "out").exists()


def test_missing_magic_fails_without_a_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert switch.main(["--out", str(tmp_path / "out")]) == 1
    assert not list(tmp_path.glob("out/*.gds"))


def test_sides_name_four_pads_and_refuse_others():
    boxes = [db.DBox(-0.3, -0.2, -0.1, 0.2), db.DBox(0.1, -0.2, 0.3, 0.2),
             db.DBox(-0.1, 0.4, 0.1, 0.6), db.DBox(-0.1, -0.6, 0.1, -0.4)]
    named = switch.sides(boxes, "met1")
    assert named == switch.sides(boxes[::-1], "met1")
    assert named["left"].left == -0.3 and named["top"].bottom == 0.4
    with pytest.raises(ValueError, match="two met1 pads on its left"):
        switch.sides(boxes + [db.DBox(-0.5, -0.2, -0.4, 0.2)], "met1")
    with pytest.raises(ValueError, match="not on four sides"):
        switch.sides(boxes[:3], "met1")


def test_a_device_without_its_ring_or_pads_is_refused():
    kit = load("sky130")
    canvas = Canvas(kit, "bare")
    solid = canvas.layout.create_cell("solid_tap")
    canvas.rect("tap", -1.0, -1.0, 1.0, 1.0, solid)
    with pytest.raises(ValueError, match="closed guard ring"):
        switch.measure(kit, canvas.layout, solid)

    ring = canvas.layout.create_cell("ring_only")
    for box in ((-1, -1, 1, -0.8), (-1, 0.8, 1, 1), (-1, -1, -0.8, 1), (0.8, -1, 1, 1)):
        canvas.rect("tap", *box, ring)
    with pytest.raises(ValueError, match="no li1"):
        switch.measure(kit, canvas.layout, ring)
    canvas.rect("li1", -0.3, -0.2, -0.1, 0.2, ring)
    with pytest.raises(ValueError, match="no met1"):
        switch.measure(kit, canvas.layout, ring)
    for box in ((-0.3, -0.2, -0.1, 0.2), (0.1, -0.2, 0.3, 0.2), (-0.1, 0.4, 0.1, 0.6), (-0.1, -0.6, 0.1, -0.4)):
        canvas.rect("met1", *box, ring)
    with pytest.raises(ValueError, match="li1 pads on"):
        switch.measure(kit, canvas.layout, ring)


def labels(layout, cell):
    found = {}
    for name, (number, datatype) in load("sky130").layers.items():
        if not name.endswith(".label"):
            continue
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            found[shape.text_string] = name.removesuffix(".label")
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    paths = switch.build(load("sky130"), switch.read_params(table), folder)
    return folder, paths


def test_build_writes_both_cells_with_every_port_on_metal(built):
    folder, paths = built
    assert paths == [folder / "switch_twin.gds", folder / "switch_swap.gds"]
    for name, path in zip(switch.cells, paths):
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        assert top.name == name
        found = labels(layout, top)
        assert sorted(found) == sorted(switch.ports[name])
        assert all(metal.startswith("met") for metal in found.values())


@pytest.mark.parametrize("name, count", [("switch_twin", 4), ("switch_swap", 6)])
def test_devices_in_one_row_and_one_orientation(built, name, count):
    folder, _ = built
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    instances = list(layout.top_cell().each_inst())
    assert len(instances) == count
    assert len({instance.cell.name for instance in instances}) == 1
    assert {(instance.dcplx_trans.angle, instance.dcplx_trans.is_mirror()) for instance in instances} == {(0, False)}
    xs = sorted(instance.dcplx_trans.disp.x for instance in instances)
    assert {instance.dcplx_trans.disp.y for instance in instances} == {0.0}
    steps = {round(second - first, 3) for first, second in zip(xs, xs[1:])}
    assert len(steps) == 1


def label_boxes(layout, metal):
    """The pin boxes on a metal in database units, each by the label inside it."""
    kit = load("sky130")
    top = layout.top_cell()
    pins = [shape.bbox() for shape in top.shapes(layout.find_layer(*kit.layers[f"{metal}.pin"])).each()]
    boxes = {}
    for shape in top.shapes(layout.find_layer(*kit.layers[f"{metal}.label"])).each():
        point = db.Point(shape.text.x, shape.text.y)
        boxes[shape.text_string] = next(box for box in pins if box.contains(point))
    return boxes


def test_swap_tracks_of_a_pair_have_one_shape(built):
    folder, _ = built
    layout = db.Layout()
    layout.read(str(folder / "switch_swap.gds"))
    boxes = label_boxes(layout, "met2")
    for first, second in (("A", "B"), ("P", "N")):
        assert (boxes[first].width(), boxes[first].height()) == (boxes[second].width(), boxes[second].height())
    assert boxes["A"].bottom == boxes["B"].bottom
    assert boxes["P"].bottom != boxes["N"].bottom


def test_track_spans_its_pins_in_either_order():
    kit = load("sky130")
    boxes = []
    for xs in ([1.0, 3.0], [3.0, 1.0]):
        canvas = Canvas(kit, "tracks")
        row = switch.Row.__new__(switch.Row)
        row.canvas, row.land = canvas, 0.32
        row.track("A", xs, 2.0)
        boxes.append(canvas.top.dbbox_per_layer(canvas.layer("met2.pin")))
    assert boxes[0] == boxes[1] == db.DBox(0.84, 1.84, 3.16, 2.16)


def footprint(gate_half_width=0.145, pitch_trim=0.0):
    """The generated minimum nfet's figures, with the top gate pad or the ring changed."""
    trim = pitch_trim / 2
    ring = db.DBox(-0.875 + trim, -1.08, 0.875 - trim, 1.08)
    metal = {"left": db.DBox(-0.335, -0.21, -0.105, 0.21), "right": db.DBox(0.105, -0.21, 0.335, 0.21),
             "top": db.DBox(-gate_half_width, 0.37, gate_half_width, 0.6),
             "bottom": db.DBox(-0.145, -0.6, 0.145, -0.37)}
    return switch.Footprint(ring, 0.17, metal, {})


@pytest.mark.parametrize("shape, fits", [
    ({}, True),
    ({"gate_half_width": 0.22}, True),
    ({"gate_half_width": 0.225}, False),
    ({"pitch_trim": 0.16}, True),
    ({"pitch_trim": 0.17}, False),
])
def test_row_refuses_a_device_without_room_for_its_wires(shape, fits):
    canvas = Canvas(load("sky130"), "row")
    cell = canvas.layout.create_cell("device")
    if fits:
        switch.Row(canvas, cell, footprint(**shape), 2)
    else:
        with pytest.raises(ValueError, match="no room"):
            switch.Row(canvas, cell, footprint(**shape), 2)


def test_twin_vss_port_is_halfway_between_the_sources(built):
    folder, _ = built
    layout = db.Layout()
    layout.read(str(folder / "switch_twin.gds"))
    kit = load("sky130")
    top = layout.top_cell()
    xs = sorted(instance.dcplx_trans.disp.x for instance in top.each_inst())
    device = next(top.each_inst()).cell
    row = switch.Row(Canvas(kit, "probe"), device, switch.measure(kit, layout, device), 0)
    sources = [row.column(x, "left") for x in xs[1:3]]
    box = label_boxes(layout, "met1")["VSS"]
    assert box.center().x * layout.dbu == pytest.approx(sum(sources) / 2)


# Schematics

def sheet_devices(sheet):
    return {instance.name: instance.nets for instance in sheet.devices()}


def test_twin_schematic(tmp_path):
    sheet = schematic.generate("sky130", "switch_twin", table, tmp_path)
    devices = sheet_devices(sheet)
    assert list(devices) == ["Mdummy1", "M1", "M2", "Mdummy2"]
    assert devices["M1"] == {"D": "D", "G": "G", "S": "VSS", "B": "VSS"}
    assert devices["M2"] == {"D": "DT", "G": "VDD", "S": "VSS", "B": "VSS"}
    assert set(devices["Mdummy1"].values()) == set(devices["Mdummy2"].values()) == {"VSS"}
    sizes = {(instance.attributes["W"], instance.attributes["L"], instance.attributes["nf"])
             for instance in sheet.devices()}
    assert sizes == {("0.84", "0.15", 1)}


def test_swap_schematic_connects_by_phase(tmp_path):
    devices = sheet_devices(schematic.generate("sky130", "switch_swap", table, tmp_path))
    assert len(devices) == 6
    closed = {}
    for nets in devices.values():
        closed.setdefault(nets["G"], set()).add(frozenset((nets["S"], nets["D"])))
    assert closed["S"] == {frozenset("AP"), frozenset("BN")}
    assert closed["SB"] == {frozenset("AN"), frozenset("BP")}
    assert closed["VSS"] == {frozenset(["VSS"])}


@pytest.mark.parametrize("cell", switch.cells)
def test_symbol_port_order(tmp_path, cell):
    schematic.generate("sky130", cell, table, tmp_path)
    symbol = (tmp_path / f"{cell}.sym").read_text()
    pins = [line.split("name=")[1].split()[0] for line in symbol.splitlines() if line.startswith("B 5")]
    assert tuple(pins) == switch.ports[cell]


@pytest.mark.parametrize("cell", switch.cells)
def test_committed_switch_schematic_matches_the_table(tmp_path, cell):
    schematic.generate("sky130", cell, folder=tmp_path)
    for suffix in (".sch", ".sym"):
        committed = root / "xschem" / "sky130" / f"{cell}{suffix}"
        assert (tmp_path / committed.name).read_text() == committed.read_text(), \
            f"{committed} is stale, run python3 -m hadtick.schematic --kit sky130 {cell}"


@pytest.mark.parametrize("values", [{"w": "0.415"}, {"nf": "2"}, {"kit": "nokit"},
                                    {"model": "sky130_fd_pr__nfet_nothing"}])
def test_schematic_refuses_bad_parameters(tmp_path, values):
    output = tmp_path / "out"
    with pytest.raises(ValueError):
        schematic.generate("sky130", "switch_twin", write_table(tmp_path, **values), output)
    with pytest.raises(ValueError, match="nokit"):
        schematic.generate("nokit", "switch_twin", table, output)
    assert not output.exists()


def test_xschem_netlist_of_the_twin(tmp_path):
    schematic.generate("sky130", "switch_twin", table, tmp_path)
    text = xschem_netlist.netlist(tmp_path / "switch_twin.sch", tmp_path / "netlist").read_text()
    lines = " ".join(text.split("\n+")).splitlines()
    assert "switch_twin D G DT VDD VSS" in text
    devices = {line.split()[0]: line.split()[1:6] for line in lines if line.startswith("X")}
    assert devices == {
        "XMdummy1": ["VSS", "VSS", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"],
        "XM1": ["D", "G", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"],
        "XM2": ["DT", "VDD", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"],
        "XMdummy2": ["VSS", "VSS", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"],
    }
