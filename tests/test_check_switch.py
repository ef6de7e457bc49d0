import sys
from pathlib import Path

import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tests" / "cases"))
sys.path.insert(0, str(root))

import check_output  # noqa: E402
import check_switch as cases  # noqa: E402
from hadtick.check import CheckError, gds, layout, netlist, pairs, switches  # noqa: E402
from hadtick.check.pairs import Transistor  # noqa: E402
from hadtick.kit import load  # noqa: E402

kit = load("sky130")
model = cases.model
Ring = cases.Ring
Row = cases.Row


def run(capsys, gds_path, schematic, cell="switch_twin", *extra):
    return check_output.run(capsys, ["--gds", str(gds_path), "--cell", cell, "--schematic", str(schematic), "--switch-row", *extra])


def build(tmp_path, drawing, declared, cell="switch_twin"):
    if isinstance(drawing, str):
        drawing = Row([drawing])
    gds_path = cases.write_gds(tmp_path / "row.gds", drawing, cell)
    schematic = cases.write_schematic(tmp_path / "row.spice", declared, cell)
    return gds_path, schematic


def checked(capsys, tmp_path, drawing, declared=cases.twin, cell="switch_twin"):
    code, figures, errors, notes = run(capsys, *build(tmp_path, drawing, declared, cell), cell)
    assert code == 0, errors
    return figures, notes


def figures_of(capsys, tmp_path, drawing, declared=cases.twin, cell="switch_twin"):
    return checked(capsys, tmp_path, drawing, declared, cell)[0]


def failed(capsys, gds_path, schematic, cell="switch_twin", *extra):
    code, figures, errors, _ = run(capsys, gds_path, schematic, cell, *extra)
    assert code != 0
    assert figures == {}
    assert errors.startswith("layout check:")
    return errors


def figures(checked, size, dummies, rings, open_rings=0):
    return {"arrays_checked": 0, "centroid_faults": 0, "dummy_mismatch": dummies, "switches_checked": checked,
            "size_faults": size, "rings_found": rings, "open_rings": open_rings}


def device(x, y, size=(0.84, 0.15), fingers=1, nets=("G", "S", "D")):
    gate, source, drain = nets
    return switches.Device(model, size[0] * fingers, size[1], fingers, gate, (source, drain), "VSS", centre=(x, y),
                           outlines=[(x - 0.5, y - size[0] / 2, x + 0.5, y + size[0] / 2)])


# Devices and their fingers

def test_gates_on_one_diffusion_with_the_same_nets_are_one_device(tmp_path):
    path = cases.write_gds(tmp_path / "row.gds", Row(["DFT"]))
    reading = gds.read(path, "switch_twin", kit)
    gates = pairs.transistors_of(reading)
    assert len(gates) == 4
    found = switches.devices_of(gates)
    assert [(device.size, pairs.label(device.gate, reading.names)) for device in found] == [
        ((model, 0.84, 0.15, 1), "VSS"), ((model, 0.84, 0.15, 2), "G"), ((model, 0.84, 0.15, 1), "VDD"),
    ]
    assert [device.centre for device in found] == [(0.0, 0.0), pytest.approx((3.0, 0.0)), (6.0, 0.0)]
    assert [device.dummy for device in found] == [True, False, False]


def test_gates_of_other_nets_on_one_diffusion_are_two_devices():
    shared = (0.0, -0.42, 2.0, 0.42)
    gates = [Transistor(model, 0.84, 0.15, "G", ("S", "D"), "B", centre=(0.5, 0.0), outline=shared),
             Transistor(model, 0.84, 0.15, "H", ("D", "S"), "B", centre=(1.5, 0.0), outline=shared),
             Transistor(model, 0.84, 0.15, "G", ("D", "S"), "B", centre=(3.5, 0.0), outline=shared)]
    found = switches.devices_of(gates)
    assert sorted((device.gate, device.fingers) for device in found) == [("G", 2), ("H", 1)]


@pytest.mark.parametrize("params, count, fingers", [
    ("nf=1 m=1", 1, 1), ("nf=2 m=1", 1, 2), ("nf=1 mult=3 m=3", 3, 1), ("nf=2 m=2", 2, 2),
])
def test_declared_devices_with_fingers_and_multipliers(tmp_path, params, count, fingers):
    path = tmp_path / "one.spice"
    path.write_text(f".subckt one D G S B\nXM1 D G S B {model} L=0.15 W=0.84 {params}\n.ends\n.end\n")
    units = netlist.declared_transistors(netlist.read(path), "one", kit, path=path)
    found = switches.declared_devices(units)
    assert [device.size for device in found] == [(model, 0.84, 0.15, fingers)] * count


def test_declared_fingers_that_do_not_gather_are_refused():
    units = [Transistor(model, 0.42, 0.15, "G", ("S", "D"), "B", name="XM1", fingers=2),
             Transistor(model, 0.42, 0.15, "G", ("S", "D"), "B", name="XM2", fingers=2)]
    with pytest.raises(CheckError, match="XM1: cannot gather its 2 fingers"):
        switches.declared_devices(units)
    with pytest.raises(CheckError, match="XM1"):
        switches.declared_devices(units[:1])


# The row

@pytest.mark.parametrize("first", [True, False])
def test_row_is_the_line_that_crosses_the_most_devices(first):
    row = [device(x, 0.0) for x in (0.0, 2.0, 4.0)]
    column = [device(10.0, y) for y in (3.0, 6.0)]
    found, along = switches.find_row(row + column if first else column + row)
    assert along == 0
    assert [entry.centre for entry in found] == [(0.0, 0.0), (2.0, 0.0), (4.0, 0.0)]


@pytest.mark.parametrize("first", [True, False])
def test_vertical_row(first):
    column = [device(0.0, y) for y in (6.0, 0.0, 3.0)]
    stray = [device(5.0, 10.0), device(9.0, 12.0)]
    found, along = switches.find_row(column + stray if first else stray + column)
    assert along == 1
    assert [entry.centre for entry in found] == [(0.0, 0.0), (0.0, 3.0), (0.0, 6.0)]


def test_row_crosses_devices_of_other_sizes():
    found, _ = switches.find_row([device(0.0, 0.0), device(2.0, 0.3, size=(1.0, 0.15)), device(4.0, 0.0)])
    assert len(found) == 3


def test_no_devices_no_row():
    assert switches.find_row([]) == ([], 0)


# Clean rows

def test_clean_twin(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, cases.twin)
    assert found == figures(2, 0, 0, 4)
    assert notes == ["row of 4 along x: dummy at (0.000, 0.000), then switch G on VSS-D at (3.000, 0.000), "
                     "then switch VDD on VSS-DT at (6.000, 0.000), then dummy at (9.000, 0.000)"]


def test_clean_swap(capsys, tmp_path):
    assert figures_of(capsys, tmp_path, cases.swap, cases.swap, "switch_swap") == figures(4, 0, 0, 6)


def test_clean_twin_without_labels(capsys, tmp_path):
    assert figures_of(capsys, tmp_path, Row([cases.twin], labels=False)) == figures(2, 0, 0, 4)


# End dummies

@pytest.mark.parametrize("drawn, declared, cell, switches_checked", [
    ("STD", cases.twin, "switch_twin", 2), ("DST", cases.twin, "switch_twin", 2),
    ("1234D", cases.swap, "switch_swap", 4), ("D1234", cases.swap, "switch_swap", 4),
])
def test_dummy_missing_at_either_end(capsys, tmp_path, drawn, declared, cell, switches_checked):
    found, notes = checked(capsys, tmp_path, drawn, declared, cell)
    assert found == figures(switches_checked, 0, 1, len(drawn))
    assert any(note.startswith("the row's") and "no dummy" in note for note in notes)


def test_both_dummies_missing(capsys, tmp_path):
    assert figures_of(capsys, tmp_path, "ST") == figures(2, 0, 2, 2)


@pytest.mark.parametrize("drawn", ["dSTD", "DSTd"])
def test_dummy_of_another_size(capsys, tmp_path, drawn):
    found, notes = checked(capsys, tmp_path, drawn)
    assert found == figures(2, 0, 2, 4)
    assert "1 end dummies of sky130_fd_pr__nfet_01v8 0.42/0.15 where the schematic has 0" in notes


def test_schematic_dummy_of_another_size(capsys, tmp_path):
    assert figures_of(capsys, tmp_path, cases.twin, "dSTD") == figures(2, 0, 2, 4)


@pytest.mark.parametrize("drawn", ["XSTD", "DSTX"])
def test_dummy_tied_off_its_body(capsys, tmp_path, drawn):
    found, notes = checked(capsys, tmp_path, drawn)
    assert found == figures(2, 0, 1, 4)
    assert any("tied to X" in note and "not its body" in note for note in notes)


def test_schematic_ties_a_dummy_off_its_body(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, cases.twin, "XSTD")
    assert found == figures(2, 0, 1, 4)
    assert "XMdummy1 is tied to X in the schematic, off its body VSS" in notes


def test_extra_dummy_inside_the_row(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, "DSDTD")
    assert found == figures(2, 0, 1, 5)
    assert "dummy at (6.000, 0.000) is not at an end of the row" in notes


def test_both_dummies_at_one_end(capsys, tmp_path):
    assert figures_of(capsys, tmp_path, "DDST") == figures(2, 0, 2, 4)


@pytest.mark.parametrize("rows", [[cases.twin, "DD"], ["DD", cases.twin]])
def test_dummies_off_the_row(capsys, tmp_path, rows):
    found, notes = checked(capsys, tmp_path, Row(rows))
    assert found == figures(2, 0, 2, 6)
    assert sum("is not at an end of the row" in note for note in notes) == 2
    assert notes[0].startswith("row of 4 along x")


# Switch sizes

@pytest.mark.parametrize("drawn", ["DSLD", "DLSD", "DSWD", "DWSD"])
def test_twin_longer_or_wider(capsys, tmp_path, drawn):
    found, notes = checked(capsys, tmp_path, drawn)
    # Unlike the schematic's twin, and unlike its switch
    assert found == figures(2, 2, 0, 4)
    assert any(note.startswith("switch VDD on VSS-DT") and "where XM3 is" in note for note in notes)
    assert any(note.startswith("the switches are not alike") for note in notes)


def test_twin_and_switch_alike_but_not_as_declared(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, "DFtD")
    assert found == figures(2, 2, 0, 4)
    assert not any(note.startswith("the switches are not alike") for note in notes)


def test_two_fingers_where_the_schematic_has_one(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, "DFTD")
    assert found == figures(2, 2, 0, 4)
    assert ("switch G on VSS-D at (3.000, 0.000) is sky130_fd_pr__nfet_01v8 0.84/0.15 in 2 fingers, "
            "where XM2 is sky130_fd_pr__nfet_01v8 0.84/0.15") in notes


@pytest.mark.parametrize("drawn", ["Df234D", "D123gD"])
def test_one_swap_switch_in_two_fingers(capsys, tmp_path, drawn):
    assert figures_of(capsys, tmp_path, drawn, cases.swap, "switch_swap") == figures(4, 2, 0, 6)


def test_schematic_switches_unlike(capsys, tmp_path):
    # The layout follows the schematic, whose twin is longer than its switch
    assert figures_of(capsys, tmp_path, "DSLD", "DSLD") == figures(2, 1, 0, 4)


def test_unlabelled_switches_match_by_size(capsys, tmp_path):
    assert figures_of(capsys, tmp_path, Row(["DSLD"], labels=False)) == figures(2, 2, 0, 4)


def test_switch_the_layout_lacks(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, "DSD")
    assert found == figures(1, 1, 0, 3)
    assert "XM3 (VDD on VSS-DT): not found in the layout" in notes


def test_no_switch_in_the_layout(capsys, tmp_path):
    assert figures_of(capsys, tmp_path, "DD") == figures(0, 2, 0, 2)


def test_undeclared_switch(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, "DST1D")
    assert found == figures(2, 1, 0, 5)
    assert any(note.startswith("switch S on A-P") and "in no schematic" in note for note in notes)


# Rings

def test_ring_missing_around_one_switch(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, Row([cases.twin], rings={(0, 1): Ring(drawn=False)}))
    # The neighbours' rings shield two of its sides, which the open-ring rule judges on its own
    assert {name: value for name, value in found.items() if name != "open_rings"} == {
        name: value for name, value in figures(2, 0, 0, 3).items() if name != "open_rings"}
    assert any(note.startswith("switch G on VSS-D at (3.000, 0.000) is in no closed ptap ring") for note in notes)


def test_ring_with_a_gap_is_open(capsys, tmp_path):
    found = figures_of(capsys, tmp_path, Row([cases.twin], rings={(0, 2): Ring(gap=0.4)}))
    assert found == figures(2, 0, 0, 3, open_rings=1)


@pytest.mark.parametrize("column", [0, 1, 3])
def test_one_ptap_ring_replaced_by_an_ntap_one(capsys, tmp_path, column):
    found, notes = checked(capsys, tmp_path, Row([cases.twin], rings={(0, column): Ring("ntap")}))
    # The rings share their sides, so the mixed ring is the only ring of every device
    assert found == figures(2, 0, 0, 0, open_rings=4)
    assert sum("mixed tap ring" in note and "not the ptap on the body VSS" in note for note in notes) == 4


def test_every_ring_ntap(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, Row([cases.swap], ring=Ring("ntap")), cases.swap, "switch_swap")
    assert found == figures(4, 0, 0, 0, open_rings=6)
    assert sum("closed ntap ring" in note for note in notes) == 6


def test_no_rings(capsys, tmp_path):
    assert figures_of(capsys, tmp_path, Row([cases.twin], ring=Ring(drawn=False))) == figures(2, 0, 0, 0)


# Hooked into the layout check

def test_pair_check_stays_without_the_option(capsys, tmp_path):
    gds_path, schematic = build(tmp_path, cases.twin, cases.twin)
    assert layout.main(["--gds", str(gds_path), "--cell", "switch_twin", "--schematic", str(schematic)]) == 0
    output = capsys.readouterr().out
    assert [line.split(" = ")[0] for line in output.splitlines()] == [
        "arrays_checked", "centroid_faults", "dummy_mismatch", "pairs_checked", "rings_found", "open_rings",
        "mirrors_checked"]


def extracted_line(index, drain, gate, source, width=0.84, length=0.15):
    return (f"X{index} {drain} {gate} {source} VSS {model} ad=0.24 pd=2.26 as=0.24 ps=2.26 "
            f"w={width:g} l={length:g}")


@pytest.mark.parametrize("lines, passes", [
    ([extracted_line(0, "VSS", "VSS", "VSS"), extracted_line(1, "D", "G", "VSS"), extracted_line(2, "DT", "VDD", "VSS"),
      extracted_line(3, "VSS", "VSS", "VSS")], True),
    ([extracted_line(1, "D", "G", "VSS"), extracted_line(2, "DT", "VDD", "VSS")], False),
    ([extracted_line(0, "VSS", "VSS", "VSS"), extracted_line(1, "D", "G", "VSS"),
      extracted_line(2, "DT", "VDD", "VSS", length=0.18), extracted_line(3, "VSS", "VSS", "VSS")], False),
])
def test_extracted_transistors(capsys, tmp_path, lines, passes):
    gds_path, schematic = build(tmp_path, cases.twin, cases.twin)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("\n".join([".subckt switch_twin D G DT VDD VSS", *lines, ".ends", ""]))
    if passes:
        code, found, errors, _ = run(capsys, gds_path, schematic, "switch_twin", "--extracted", str(extracted))
        assert code == 0, errors
        assert found == figures(2, 0, 0, 4)
    else:
        assert "but" in failed(capsys, gds_path, schematic, "switch_twin", "--extracted", str(extracted))


# Inputs the check cannot read

def test_missing_gds(capsys, tmp_path):
    _, schematic = build(tmp_path, cases.twin, cases.twin)
    assert "does not exist" in failed(capsys, tmp_path / "none.gds", schematic)


def test_garbled_gds(capsys, tmp_path):
    gds_path, schematic = build(tmp_path, cases.twin, cases.twin)
    gds_path.write_bytes(gds_path.read_bytes()[:200])
    assert "cannot be read" in failed(capsys, gds_path, schematic)


def test_gds_without_the_cell(capsys, tmp_path):
    gds_path, schematic = build(tmp_path, cases.twin, cases.twin)
    cases.write_schematic(schematic, cases.twin, "switch_swap")
    assert "has no cell switch_swap" in failed(capsys, gds_path, schematic, "switch_swap")


def test_missing_schematic(capsys, tmp_path):
    gds_path, _ = build(tmp_path, cases.twin, cases.twin)
    assert "does not exist" in failed(capsys, gds_path, tmp_path / "none.spice")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("W=0.84", "", 1), "has no W"),
    (lambda text: text.replace("L=0.15", "L=0.15.15", 1), "row.spice:4"),
    (lambda text: text.replace("XM2 ", "M2 ", 1), "without an X prefix"),
    (lambda text: text.replace(".subckt switch_twin", ".subckt other", 1), "no .subckt switch_twin"),
    (lambda text: text.replace("nf=1", "nf=1.5", 1), "nf = 1.5"),
])
def test_garbled_schematic(capsys, tmp_path, damage, message):
    gds_path, schematic = build(tmp_path, cases.twin, cases.twin)
    schematic.write_text(damage(schematic.read_text()))
    assert message in failed(capsys, gds_path, schematic)


@pytest.mark.parametrize("declared, message", [("DD", "declares no switch"), ("", "declares no transistor")])
def test_schematic_without_switches(capsys, tmp_path, declared, message):
    gds_path, schematic = build(tmp_path, cases.twin, declared)
    assert message in failed(capsys, gds_path, schematic)


# The cells as the generator draws them

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    import xschem_netlist
    from hadtick import schematic
    from hadtick.block import switch_cells as switch

    folder = tmp_path_factory.mktemp("switch")
    table = switch.default_table("sky130")
    switch.build(kit, switch.read_params(table), folder)
    for cell in switch.cells:
        schematic.generate("sky130", cell, table, folder)
        xschem_netlist.netlist(folder / f"{cell}.sch", folder)
    return folder


@pytest.mark.parametrize("cell, count", [("switch_twin", 2), ("switch_swap", 4)])
def test_generated_cells(capsys, drawn, cell, count):
    code, found, errors, _ = run(capsys, drawn / f"{cell}.gds", drawn / f"{cell}.spice", cell)
    assert code == 0, errors
    assert found == figures(count, 0, 0, count + 2)
