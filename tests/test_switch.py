import sys
from pathlib import Path

import klayout.db as db
import pytest

from hadtick import device, schematic
from hadtick import kit as kits
from hadtick.block import switch_cells
from hadtick.device import DeviceCell, Ring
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
    params = switch_cells.read_params(table)
    assert params == switch_cells.Params("sky130", "sky130_fd_pr__nfet_01v8", 0.84, 0.15, 1)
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
    params = switch_cells.read_params(write_table(tmp_path, **values))
    output = tmp_path / "out"
    with pytest.raises(ValueError, match=message):
        switch_cells.build(load("sky130"), params, output)
    assert not output.exists()
    assert switch_cells.main(["--params", str(tmp_path / "switch.toml"), "--out", str(output)]) == 1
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
        switch_cells.read_params(path)
    output = tmp_path / "out"
    assert switch_cells.main(["--params", str(path), "--out", str(output)]) == 1
    assert not output.exists()


def test_missing_table_and_unknown_kit_fail(tmp_path):
    output = tmp_path / "out"
    with pytest.raises(ValueError, match="can't read"):
        switch_cells.read_params(tmp_path / "absent.toml")
    assert switch_cells.main(["--params", str(tmp_path / "absent.toml"), "--out", str(output)]) == 1
    with pytest.raises(ValueError, match="nokit"):
        load("nokit")
    assert switch_cells.main(["--kit", "nokit", "--out", str(output)]) == 1
    assert not output.exists()


def test_unknown_cell_writes_nothing(tmp_path):
    with pytest.raises(ValueError, match="switch_pair"):
        switch_cells.build(load("sky130"), switch_cells.read_params(table), tmp_path / "out", ("switch_pair",))
    assert not (tmp_path / "out").exists()


def test_missing_magic_fails_without_a_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert switch_cells.main(["--out", str(tmp_path / "out")]) == 1
    assert not list(tmp_path.glob("out/*.gds"))


def nfet_like(canvas, name="device", rings=True, gates=2):
    """The generated minimum nfet's pads, diffusion and ring on the kit's layers, in a cell of the canvas."""
    kit = canvas.kit
    cell = canvas.layout.create_cell(name)
    if rings:
        layer = kits.tap(kit, "ptap")["layer"]
        for box in ((-0.875, -1.29, 0.875, -1.12), (-0.875, 1.12, 0.875, 1.29),
                    (-0.875, -1.29, -0.705, 1.29), (0.705, -1.29, 0.875, 1.29)):
            canvas.rect(layer, *box, cell)
    canvas.rect(kit.diffusion, -0.365, -0.42, 0.365, 0.42, cell)
    metal = [(-0.335, -0.42, -0.105, 0.42), (0.105, -0.42, 0.335, 0.42), (-0.145, 0.58, 0.145, 0.81),
             (-0.145, -0.81, 0.145, -0.58)][:2 + gates]
    local = [(-0.305, -0.44, -0.135, 0.44), (0.135, -0.44, 0.305, 0.44), (-0.165, 0.61, 0.165, 0.78),
             (-0.165, -0.78, 0.165, -0.61)][:2 + gates]
    for box in metal:
        canvas.rect(canvas.metal(1), *box, cell)
    for box in local:
        canvas.rect(canvas.metal(0), *box, cell)
    return cell


def test_transistor_pads_are_named_by_place():
    kit = load("sky130")
    canvas = Canvas(kit, "bare")
    cell = nfet_like(canvas)
    ring = device.ring_of(kit, cell, "ptap")
    assert (ring.outer, ring.width) == (db.DBox(-0.875, -1.29, 0.875, 1.29), pytest.approx(0.17))
    ports, local, body = device.mos_ports(kit, cell, 1, ring)
    assert body == db.DBox(-0.365, -0.42, 0.365, 0.42)
    assert {name: port[1].center().x for name, port in ports.items()} == pytest.approx(
        {"SD0": -0.22, "SD1": 0.22, "GT0": 0.0, "GB0": 0.0})
    assert ports["GT0"][1].bottom == pytest.approx(0.58) and ports["GB0"][1].top == pytest.approx(-0.58)
    assert {port[0] for port in ports.values()} == {1}
    assert local["GT0"] == (0, db.DBox(-0.165, 0.61, 0.165, 0.78))
    unit = DeviceCell("device", cell, ports, body, local, ring)
    assert switch.footprint_of(unit).metal["left"] == ports["SD0"][1]


def test_a_device_without_its_ring_or_pads_is_refused():
    kit = load("sky130")
    canvas = Canvas(kit, "bare")
    solid = canvas.layout.create_cell("solid_tap")
    canvas.rect("tap", -1.0, -1.0, 1.0, 1.0, solid)
    with pytest.raises(ValueError, match="closed guard ring"):
        device.ring_of(kit, solid, "ptap")
    with pytest.raises(ValueError, match="closed guard ring"):
        device.ring_of(kit, canvas.layout.create_cell("empty"), "ptap")

    bare = nfet_like(canvas, "one_gate", gates=1)
    with pytest.raises(ValueError, match="2 diffusion contacts and 1 \\+ 0 gate contacts, not 2 and 1"):
        device.mos_ports(kit, bare, 1, device.ring_of(kit, bare, "ptap"))
    bare = nfet_like(canvas, "no_diffusion")
    bare.shapes(canvas.layer("diff")).clear()
    with pytest.raises(ValueError, match="one diffusion, not 0"):
        device.mos_ports(kit, bare, 1)
    bare = nfet_like(canvas, "no_local")
    bare.shapes(canvas.layer("li1")).clear()
    canvas.rect("li1", -0.305, -0.44, -0.135, 0.44, bare)
    with pytest.raises(ValueError, match="0 pads on li1 under SD1"):
        device.mos_ports(kit, bare, 1, device.ring_of(kit, bare, "ptap"))


def guarded(canvas, name="device"):
    cell = nfet_like(canvas, name)
    kit = canvas.kit
    ring = Ring(db.DBox(-0.875, -1.29, 0.875, 1.29), db.DBox(-0.705, -1.12, 0.705, 1.12), 0.17, "ptap")
    ports, local, body = device.mos_ports(kit, cell, 1, ring)
    return DeviceCell(name, cell, ports, body, local, ring)


@pytest.mark.parametrize("change, message", [
    ({"ring": None}, "own guard ring"),
    ({"ports": {}}, "one finger"),
    ({"local": {}}, "over a pad on metal 0"),
])
def test_a_row_refuses_a_device_it_cannot_wire(change, message):
    canvas = Canvas(load("sky130"), "row")
    unit = guarded(canvas)
    for key, value in change.items():
        setattr(unit, key, value)
    with pytest.raises(ValueError, match=message):
        switch.draw_twin(canvas, unit, switch_cells.slots["switch_twin"])


@pytest.mark.parametrize("slots, above, below, message", [
    ((("A", "S", "P"),), (("A",),), (("S",),), "diffusions on tracks above"),
    ((("A", "S", "P"),), (("A", "P"), ("A",)), (("S",),), "the tracks carry"),
    ((("A", "S", "P"),), (("A", "P"),), (("S", "X"),), "the tracks carry"),
    ((("A", "S", "P"),), (("A", "P", "S"),), (), "gate on a track below"),
    ((), (("A", "P"),), (("S",),), "the tracks carry"),
])
def test_swap_refuses_tracks_that_miss_its_nets(slots, above, below, message):
    canvas = Canvas(load("sky130"), "row")
    with pytest.raises(ValueError, match=message):
        switch.draw_swap(canvas, guarded(canvas), slots, above, below)


def test_twin_refuses_a_source_off_the_rail():
    canvas = Canvas(load("sky130"), "row")
    with pytest.raises(ValueError, match="on VSS, not D"):
        switch.draw_twin(canvas, guarded(canvas), (("VSS", "G", "D"), ("D", "VDD", "DT")))


def texts_of(canvas):
    found = set()
    for layer in canvas.layout.layer_indexes():
        found |= {shape.text_string for shape in canvas.top.shapes(layer).each() if shape.is_text()}
    return found


@pytest.mark.parametrize("name", kits.kits)
def test_rows_from_a_stand_in_device_on_either_kit(name):
    twin = Canvas(load(name), "twin")
    switch.draw_twin(twin, guarded(twin), (("SUB", "X", "Y"), ("SUB", "Z", "W"), ("SUB", "U", "V")), rail="SUB")
    assert texts_of(twin) == {"X", "Y", "Z", "W", "U", "V", "SUB"}
    assert sum(1 for _ in twin.top.each_inst()) == 5

    swap = Canvas(load(name), "swap")
    slots = (("A1", "K", "B1"), ("A2", "K", "B1"))
    switch.draw_swap(swap, guarded(swap), slots, (("A1", "A2"), ("B1",)), (("K",),), ring_net="SUB")
    assert texts_of(swap) == {"A1", "A2", "B1", "K", "SUB"}
    assert sum(1 for _ in swap.top.each_inst()) == 4


def test_transistor_of_a_kit_without_its_generator_is_not_drawn_yet(tmp_path):
    canvas = Canvas(load("sg13g2"), "row")
    with pytest.raises(ValueError, match="not drawn yet"):
        device.mos(canvas, "nmos", 0.84, 0.15, tmp_path, guard=True)
    with pytest.raises(ValueError, match="transistor role"):
        device.mos(Canvas(load("sky130"), "row"), "mim", 1.0, 1.0, tmp_path)
    assert not list(tmp_path.iterdir())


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
    paths = switch_cells.build(load("sky130"), switch_cells.read_params(table), folder)
    return folder, paths


def test_build_writes_both_cells_with_every_port_on_metal(built):
    folder, paths = built
    assert paths == [folder / "switch_twin.gds", folder / "switch_swap.gds"]
    for name, path in zip(switch_cells.cells, paths):
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        assert top.name == name
        found = labels(layout, top)
        assert sorted(found) == sorted(switch_cells.ports[name])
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
    cell = next(top.each_inst()).cell
    ring = device.ring_of(kit, cell, "ptap")
    ports, local, body = device.mos_ports(kit, cell, 1, ring)
    unit = DeviceCell(cell.name, cell, ports, body, local, ring)
    row = switch.Row(Canvas(kit, "probe"), cell, switch.footprint_of(unit), 0)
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


@pytest.mark.parametrize("cell", switch_cells.cells)
def test_symbol_port_order(tmp_path, cell):
    schematic.generate("sky130", cell, table, tmp_path)
    symbol = (tmp_path / f"{cell}.sym").read_text()
    pins = [line.split("name=")[1].split()[0] for line in symbol.splitlines() if line.startswith("B 5")]
    assert tuple(pins) == switch_cells.ports[cell]


@pytest.mark.parametrize("cell", switch_cells.cells)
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
