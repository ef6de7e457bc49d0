import random
import sys
from collections import Counter
from pathlib import Path

import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tests" / "cases"))
sys.path.insert(0, str(root))

import check_output  # noqa: E402
import check_caparray as cases  # noqa: E402
import check_resarray  # noqa: E402
from hadtick.check import CheckError, gds, layout, netlist  # noqa: E402
from hadtick.check.arrays import Unit  # noqa: E402
from hadtick.kit import load  # noqa: E402

cell = "caparray_timing"
model = "sky130_fd_pr__cap_mim_m3_1"
kit = load("sky130")


def run(capsys, gds_path, schematic, top=cell, *extra):
    return check_output.run(capsys, ["--gds", str(gds_path), "--cell", top, "--schematic", str(schematic), *extra])


def build(tmp_path, arrays, declared, top=cell):
    gds_path = cases.write_gds(tmp_path / "array.gds", arrays, top)
    schematic = cases.write_schematic(tmp_path / "array.spice", declared, top)
    return gds_path, schematic


def checked(capsys, tmp_path, arrays, declared, top=cell, *extra):
    code, figures, errors, notes = run(capsys, *build(tmp_path, arrays, declared, top), top, *extra)
    assert code == 0, errors
    return figures, notes


def figures_of(capsys, tmp_path, arrays, declared, top=cell):
    return checked(capsys, tmp_path, arrays, declared, top)[0]


def failed(capsys, gds_path, schematic, top=cell, *extra):
    code, figures, errors, _ = run(capsys, gds_path, schematic, top, *extra)
    assert code != 0
    assert figures == {}
    assert errors.startswith("layout check:")
    return errors


def figures(checked_count, faults, mismatch):
    return {"arrays_checked": checked_count, "centroid_faults": faults, "dummy_mismatch": mismatch}


# Reading the units

def test_units_read_from_the_gds(tmp_path):
    path = cases.write_gds(tmp_path / "array.gds", [cases.Array(["DABd"])])
    units, names = gds.read_units(path, cell, kit)
    units.sort(key=lambda unit: unit.centre)
    assert [(unit.kind, unit.width, unit.length, unit.capacitor, unit.tied) for unit in units] == [
        (model, 11.0, 11.0, True, True), (model, 11.0, 11.0, True, False),
        (model, 11.0, 11.0, True, False), (model, 10.0, 10.0, True, True),
    ]
    assert [tuple("/".join(sorted(names.get(net, {"?"}))) for net in unit.terminals) for unit in units] == [
        ("VSS", "VSS"), ("CA", "VSS"), ("CB", "VSS"), ("VSS", "VSS"),
    ]
    assert [(round(unit.centre[0], 3), unit.centre[1]) for unit in units] == [
        (0.0, 0.0), (13.2, 0.0), (26.4, 0.0), (39.6, 0.0),
    ]


def test_units_read_from_magics_own_unit(tmp_path):
    # Magic's unit takes its bottom plate up to a met4 strip through via3 off the capm. Magic
    # extracted this unit as l=12 w=8, and as l=8 w=12 when turned by 90 degrees.
    import klayout.db as db
    from hadtick.device.magic import Device, generate
    path = generate(kit, Device("mim_8_12", model, {"w": 8, "l": 12}), tmp_path)
    unit = db.Layout()
    unit.read(str(path))
    drawn = db.Layout()
    drawn.dbu = unit.dbu
    top = drawn.create_cell("pair")
    child = drawn.create_cell("mim_8_12")
    child.copy_tree(unit.top_cell())
    label = drawn.layer(71, 5)
    for index, transform in enumerate([db.DTrans(), db.DTrans(db.DTrans.R90, db.DVector(30.0, 0.0))]):
        top.insert(db.DCellInstArray(child.cell_index(), transform))
        top.shapes(label).insert(db.DText(f"CT{index}", transform * db.DTrans(db.DVector(-0.7, 0.0))))
        top.shapes(label).insert(db.DText(f"CB{index}", transform * db.DTrans(db.DVector(4.67, 0.0))))
    drawn.write(str(tmp_path / "pair.gds"))

    units, names = gds.read_units(tmp_path / "pair.gds", "pair", kit)
    units.sort(key=lambda unit: unit.centre)
    assert [(unit.width, unit.length, unit.tied) for unit in units] == [(8.0, 12.0, False), (12.0, 8.0, False)]
    assert [[names.get(net) for net in unit.terminals] for unit in units] == [
        [{"CT0"}, {"CB0"}], [{"CT1"}, {"CB1"}],
    ]


def test_declared_units_from_the_schematic(tmp_path):
    path = cases.write_schematic(tmp_path / "array.spice", [["DAB", "..d"]])
    arrays = netlist.declared_arrays(netlist.read(path), cell, kit, path=path)
    assert len(arrays) == 1
    units = arrays[0].units
    assert [(unit.name, unit.terminals, unit.width, unit.tied, unit.capacitor) for unit in units] == [
        ("XC1", ("VSS", "VSS"), 11.0, True, True),
        ("XC2", ("CA", "VSS"), 11.0, False, True),
        ("XC3", ("CB", "VSS"), 11.0, False, True),
        ("XC4", ("VSS", "VSS"), 10.0, True, True),
    ]


def test_one_subckt_with_resistors_and_capacitors_declares_two_arrays(tmp_path):
    path = tmp_path / "mixed.spice"
    path.write_text(
        ".subckt mixed CA VSS RP RN\n"
        f"XC1 CA VSS {model} W=11 L=11 MF=1 m=1\n"
        f"XC2 CA VSS {model} W=11 L=11 MF=1 m=1\n"
        "XR1 RP x VSS sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1\n"
        "XR2 x RN VSS sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1\n"
        ".ends\n.end\n")
    arrays = netlist.declared_arrays(netlist.read(path), "mixed", kit, path=path)
    assert sorted((len(array.units), array.units[0].capacitor) for array in arrays) == [(2, False), (2, True)]


def test_one_capacitor_declares_no_array(tmp_path):
    path = tmp_path / "single.spice"
    path.write_text(f".subckt single CA VSS\nXC1 CA VSS {model} W=11 L=11 MF=1 m=1\n.ends\n.end\n")
    assert netlist.declared_arrays(netlist.read(path), "single", kit, path=path) == []


# Figures

@pytest.mark.parametrize("rows", [cases.clean, cases.small])
def test_clean_array_passes(capsys, tmp_path, rows):
    found, notes = checked(capsys, tmp_path, [cases.Array(rows)], [rows])
    assert found == figures(1, 0, 0)
    dummies = sum(row.count("D") for row in rows)
    active = sum(row.count("A") + row.count("B") for row in rows)
    assert notes[0] == (
        f"{cell} (/) capacitors: {dummies + active} units at (-5.500, -5.500), {active} active in "
        f"2 capacitors, {dummies} dummies (schematic {dummies}), 0 out of order"
    )


def test_clean_array_labelled_on_met4(capsys, tmp_path):
    found = figures_of(capsys, tmp_path, [cases.Array(cases.clean, label_layer="met4")], [cases.clean])
    assert found == figures(1, 0, 0)


def test_units_of_c_a_and_c_b_swapped(capsys, tmp_path):
    # The swapped pair and the two units they reflect onto are out of order
    swapped = ["DDDDDD", "DBABAD", "DBAABD", "DBAABD", "DABBAD", "DDDDDD"]
    found, notes = checked(capsys, tmp_path, [cases.Array(swapped)], [cases.clean])
    assert found == figures(1, 4, 0)
    assert f"  out of order: {model} 11x11 of capacitor CB-VSS at (19.200, 48.000)" in notes


def test_rows_not_point_symmetric(capsys, tmp_path):
    # ABBA over BAAB is mirror-symmetric only, so every unit's image is of the other capacitor
    rows = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
    assert figures_of(capsys, tmp_path, [cases.Array(rows)], [rows]) == figures(1, 8, 0)


def test_active_unit_of_another_size(capsys, tmp_path):
    # The small unit and its image are out of order, and C_A is one unit short in one size
    # and one over in the other
    rows = ["DDDDDD", "DaBBAD", *cases.clean[2:]]
    assert figures_of(capsys, tmp_path, [cases.Array(rows)], [cases.clean]) == figures(1, 4, 0)


# The last capm of the clean array ends at 101.5 um, and a unit is 11 um wide
@pytest.mark.parametrize("gap, checked_count, faults", [(19.99, 0, 2), (20.01, 2, 0)])
def test_capacitor_array_spacing(capsys, tmp_path, gap, checked_count, faults):
    drawn = [cases.Array(cases.clean), cases.Array(cases.clean, origin=(101.5 + gap + 5.5, 0.0))]
    found = figures_of(capsys, tmp_path, drawn, [cases.clean, cases.clean], "top")
    assert found["arrays_checked"] == checked_count
    assert found["centroid_faults"] == faults


# The other cluster differs only in its dummies' size. A wrong pick would count 40 dummies
# on the array and the 20 of the leftover cluster.
@pytest.mark.parametrize("order", ["clean first", "other first"])
def test_declared_capacitor_array_takes_the_closest_cluster(capsys, tmp_path, order):
    other = [row.replace("D", "d") for row in cases.clean]
    arrays = [cases.Array(cases.clean), cases.Array(other, origin=(200.0, 0.0))]
    if order == "other first":
        arrays[0].origin, arrays[1].origin = arrays[1].origin, arrays[0].origin
    assert figures_of(capsys, tmp_path, arrays, [cases.clean]) == figures(1, 0, 20)


def test_missing_dummy(capsys, tmp_path):
    rows = ["DDDDD.", *cases.clean[1:]]
    assert figures_of(capsys, tmp_path, [cases.Array(rows)], [cases.clean]) == figures(1, 0, 1)


def test_extra_dummy(capsys, tmp_path):
    rows = ["DDDDDDD", *cases.clean[1:]]
    assert figures_of(capsys, tmp_path, [cases.Array(rows)], [cases.clean]) == figures(1, 0, 1)


@pytest.mark.parametrize("drawn, declared", [
    (["DDdDDD", *cases.clean[1:]], cases.clean),
    (cases.clean, ["DDdDDD", *cases.clean[1:]]),
])
def test_dummy_of_another_size(capsys, tmp_path, drawn, declared):
    # One dummy the schematic lacks in one size and one it misses in the other
    found, notes = checked(capsys, tmp_path, [cases.Array(drawn)], [declared])
    assert found == figures(1, 0, 2)
    assert any(f"dummies of {model} 10x10 where the schematic has" in note for note in notes)


def test_dummy_tied_to_a_net_off_the_ring(capsys, tmp_path):
    rows = ["DDNDDD", *cases.clean[1:]]
    found, notes = checked(capsys, tmp_path, [cases.Array(rows)], [cases.clean])
    assert found == figures(1, 0, 1)
    assert ("  shorted on an unlabelled net, which does not reach the ring: "
            f"{model} 11x11 at (38.400, 60.000)") in notes


def test_dummies_on_a_vss_bus_the_ring_does_not_reach(capsys, tmp_path):
    found = figures_of(capsys, tmp_path, [cases.Array(cases.clean, strapped=False)], [cases.clean])
    assert found == figures(1, 0, 20)


# A unit the schematic shorts on an inner net counts as no dummy on either side
@pytest.mark.parametrize("drawn, mismatch", [(["DDNDDD", *cases.clean[1:]], 0), (cases.clean, 1)])
def test_schematic_shorts_a_unit_on_an_inner_net(capsys, tmp_path, drawn, mismatch):
    found, notes = checked(capsys, tmp_path, [cases.Array(drawn)], [["DDNDDD", *cases.clean[1:]]])
    assert found == figures(1, 0, mismatch)
    assert "  XC3 is shorted on VN in the schematic, no pin of the subcircuit" in notes


def test_unit_with_its_plates_reversed(capsys, tmp_path):
    # Its own capacitor of one unit, out of order with its image, and one unit short in C_A
    rows = ["DDDDDD", "DUBBAD", *cases.clean[2:]]
    assert figures_of(capsys, tmp_path, [cases.Array(rows)], [cases.clean]) == figures(1, 4, 0)


def test_capacitor_with_every_plate_reversed(capsys, tmp_path):
    rows = [row.replace("A", "U") for row in cases.clean]
    found, notes = checked(capsys, tmp_path, [cases.Array(rows)], [cases.clean])
    assert found == figures(1, 1, 0)
    assert "  capacitor CA-VSS: drawn with its plates the other way round (VSS-CA)" in notes


@pytest.mark.parametrize("shift, faults", [(0.009, 0), (0.011, 4)])
def test_reflection_tolerance(capsys, tmp_path, shift, faults):
    # One A moves right and one B left, so the centre stays put and each image misses by the shift
    array = cases.Array(cases.clean, offsets={(1, 1): (shift, 0.0), (1, 2): (-shift, 0.0)})
    assert figures_of(capsys, tmp_path, [array], [cases.clean])["centroid_faults"] == faults


@pytest.mark.parametrize("rows, faults", [(cases.clean, 0), (["DDDDDD", "DBABAD", *cases.clean[2:]], 4)])
def test_capacitors_without_port_labels(capsys, tmp_path, rows, faults):
    found = figures_of(capsys, tmp_path, [cases.Array(rows, labels=False)], [cases.clean])
    assert found == figures(1, faults, 0)


def test_no_capacitor_array_in_the_layout(capsys, tmp_path):
    found = figures_of(capsys, tmp_path, [cases.Array([""])], [cases.clean])
    assert found == figures(0, 1, 20)


def test_resistor_array_does_not_stand_in_for_a_capacitor_array(capsys, tmp_path):
    # Both hold eight active units. The resistor cluster is left undeclared with its four dummies.
    found = figures_of(capsys, tmp_path, [check_resarray.Array(check_resarray.clean)], [cases.small])
    assert found == figures(0, 1, 16 + 4)


@pytest.mark.parametrize("declared_order", ["capacitors first", "resistors first"])
@pytest.mark.parametrize("drawn_order", ["capacitors first", "resistors first"])
def test_resistor_and_capacitor_arrays_pick_in_any_order(capsys, tmp_path, declared_order, drawn_order):
    capacitors, resistors = cases.small, check_resarray.Array(check_resarray.clean)
    declared = [capacitors, resistors]
    if declared_order == "resistors first":
        declared.reverse()
    drawn = [cases.Array(cases.small), check_resarray.Array(check_resarray.clean, origin=(150.0, 0.0))]
    if drawn_order == "resistors first":
        drawn = [check_resarray.Array(check_resarray.clean), cases.Array(cases.small, origin=(60.0, 0.0))]
    found, notes = checked(capsys, tmp_path, drawn, declared, "top")
    assert found == figures(2, 0, 0)
    assert sum("capacitors:" in note for note in notes) == 1


def test_resistor_array_next_to_the_capacitor_array(capsys, tmp_path):
    # The resistor units lie 17.8 um from the last capacitor column, closer than the spacing
    drawn = [cases.Array(cases.clean), check_resarray.Array(check_resarray.clean, origin=(120.0, 0.0))]
    declared = [cases.clean, check_resarray.Array(check_resarray.clean)]
    assert figures_of(capsys, tmp_path, drawn, declared, "top") == figures(2, 0, 0)


def test_capacitor_array_found_with_a_faulty_resistor_array(capsys, tmp_path):
    drawn = [cases.Array(cases.clean), check_resarray.Array(["DBbAaD", "DaBbAD"], origin=(150.0, 0.0))]
    declared = [check_resarray.Array(check_resarray.clean), cases.clean]
    found = figures_of(capsys, tmp_path, drawn, declared, "top")
    assert found["arrays_checked"] == 2
    assert found["centroid_faults"] > 0
    assert found["dummy_mismatch"] == 0


def test_schematic_multipliers(capsys, tmp_path):
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    lines = schematic.read_text().splitlines()
    dummies = [line for line in lines if line.startswith("XC") and " VSS VSS " in line]
    kept = [line for line in lines if line not in dummies]
    at = kept.index(".ends")
    kept.insert(at, f"XCD VSS VSS {model} W={{unit}} L={{unit}} MF={len(dummies)} m={len(dummies)}")
    kept[0] += "\n.param unit=5.5*2"
    schematic.write_text("\n".join(kept) + "\n")
    code, found, errors, _ = run(capsys, gds_path, schematic)
    assert code == 0, errors
    assert found == figures(1, 0, 0)


def test_flat_top_schematic(capsys, tmp_path):
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    text = schematic.read_text().replace(".subckt", "**.subckt").replace(".ends", "**.ends")
    schematic.write_text(text)
    code, found, errors, _ = run(capsys, gds_path, schematic)
    assert code == 0, errors
    assert found == figures(1, 0, 0)


# Extracted netlist

def extracted_units():
    return [Unit(model, 11.0, 11.0, ("a", "v"), capacitor=True),
            Unit(model, 11.0, 11.0, ("b", "v"), capacitor=True),
            Unit(model, 8.0, 12.0, ("v", "v"), capacitor=True),
            Unit("res_high_po", 1.41, 32.0, ("r", "v"))]


EXTRACTED = ("* top, extracted by Magic\n.subckt top CA CB VSS R\n"
             f"X0 CA VSS {model} l=11 w=11\n"
             f"X1 CB VSS {model} l=11 w=11\n"
             f"X2 VSS VSS {model} l=12 w=8\n"
             "X3 R VSS VSS sky130_fd_pr__res_high_po_1p41 l=32\n"
             "Cw0 CB CA 1.13661e-14\nRw0 CA CA__1 0.0072897\n.ends top\n")


def test_cross_check_matches_the_extracted_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    assert layout.cross_check(extracted_units(), path, kit) == Counter({
        (model, 11.0, 11.0): 2, (model, 8.0, 12.0): 1, ("sky130_fd_pr__res_high_po_1p41", 32.0): 1,
    })


def test_cross_check_reads_w_and_l_in_either_order(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED.replace("l=12 w=8", "w=8 l=12"))
    assert layout.cross_check(extracted_units(), path, kit)[(model, 8.0, 12.0)] == 1


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("l=12 w=8", "l=8 w=12"),
    EXTRACTED.replace("l=12 w=8", "l=12 w=8.01"),
    EXTRACTED.replace(f"X1 CB VSS {model} l=11 w=11\n", ""),
    EXTRACTED.replace("X0 CA", f"X9 CA VSS {model} l=11 w=11\nX0 CA"),
    EXTRACTED.replace("X3 R VSS VSS sky130_fd_pr__res_high_po_1p41 l=32\n", ""),
])
def test_cross_check_refuses_a_different_netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(CheckError, match="the GDS reads as"):
        layout.cross_check(extracted_units(), path, kit)


@pytest.mark.parametrize("line", [
    f"X1 CB VSS {model} l=11",
    f"X1 CB VSS {model} l=11 w=11 m=2",
    f"X1 CB VSS {model} l=11 l=11",
    f"X1 CB VSS {model} l=11 w=eleven",
    f"X1 CB VSS {model}\n+ l=11 w=11",
    "X1 CB VSS sky130_fd_pr__cap_mim_m3_2 l=11 w=11",
    f"X1 CB {model} l=11 w=11",
    f"C1 CB VSS {model} l=11 w=11",
])
def test_cross_check_refuses_a_line_it_cannot_read(tmp_path, line):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED.replace(f"X1 CB VSS {model} l=11 w=11", line))
    with pytest.raises(CheckError, match="cannot read the MIM capacitor"):
        layout.cross_check(extracted_units(), path, kit)


def test_cross_check_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(CheckError):
        layout.cross_check(extracted_units(), tmp_path / "none.spice", kit)


def test_cross_check_refuses_a_garbled_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    generator = random.Random(17)
    path.write_bytes(bytes(generator.randrange(128, 256) for _ in range(2000)))
    with pytest.raises(CheckError):
        layout.cross_check(extracted_units(), path, kit)


@pytest.mark.parametrize("case", ["matching", "other size", "missing", "garbled line"])
def test_extracted_option_through_the_command(capsys, tmp_path, case):
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    extracted = tmp_path / "cells.spice"
    sizes = {(0, 0): (10.0, 11.0)} if case == "other size" else None
    cases.write_extracted(extracted, cases.clean, sizes=sizes)
    if case == "missing":
        extracted = tmp_path / "absent.spice"
    elif case == "garbled line":
        extracted.write_text(extracted.read_text().replace("l=11 w=11\n", "l=11 w=\n", 1))
    if case == "matching":
        code, found, errors, _ = run(capsys, gds_path, schematic, cell, "--extracted", str(extracted))
        assert code == 0, errors
        assert found == figures(1, 0, 0)
    else:
        failed(capsys, gds_path, schematic, cell, "--extracted", str(extracted))


# Inputs the check cannot read

def test_missing_gds(capsys, tmp_path):
    _, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    assert "does not exist" in failed(capsys, tmp_path / "absent.gds", schematic)


@pytest.mark.parametrize("damage", ["random", "truncated"])
def test_garbled_gds(capsys, tmp_path, damage):
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    data = gds_path.read_bytes()
    if damage == "random":
        generator = random.Random(19)
        data = bytes(generator.randrange(256) for _ in range(len(data)))
    else:
        data = data[: len(data) // 2]
    gds_path.write_bytes(data)
    assert "cannot be read" in failed(capsys, gds_path, schematic)


def test_uncontacted_top_plate(capsys, tmp_path):
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean, uncontacted={(1, 1)})], [cases.clean])
    assert "top plate is not contacted" in failed(capsys, gds_path, schematic)


def test_capm_off_its_met3(capsys, tmp_path):
    import klayout.db as db
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    drawn = db.Layout()
    drawn.read(str(gds_path))
    drawn.top_cell().shapes(drawn.layer(89, 44)).insert(db.DBox(-20.0, -20.0, -15.0, -15.0))
    drawn.write(str(gds_path))
    assert "not wholly over met3" in failed(capsys, gds_path, schematic)


def test_capm_not_a_rectangle(capsys, tmp_path):
    import klayout.db as db
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    drawn = db.Layout()
    drawn.read(str(gds_path))
    drawn.top_cell().shapes(drawn.layer(89, 44)).insert(db.DBox(5.0, -2.0, 6.0, 2.0))
    drawn.write(str(gds_path))
    assert "not a rectangle" in failed(capsys, gds_path, schematic)


def test_missing_schematic(capsys, tmp_path):
    gds_path, _ = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    assert "does not exist" in failed(capsys, gds_path, tmp_path / "absent.spice")


@pytest.mark.parametrize("damage, message", [
    ("binary", "is not text"),
    ("one pin", "has 1 pins, expected 2"),
    ("three pins", "has 3 pins, expected 2"),
    ("no W", "has no W"),
    ("no L", "has no L"),
    ("zero size", "size of 0 by 11"),
    ("multiplier 0", "multiplier of 0"),
    ("multiplier 1.5", "multiplier of 1.5"),
    ("multipliers differ", "which differ"),
    ("unknown parameter", "cannot evaluate"),
    ("no ends", "has no .ends"),
    ("no X prefix", "without an X prefix"),
])
def test_garbled_schematic(capsys, tmp_path, damage, message):
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    text = schematic.read_text()
    first = f"XC8 CA VSS {model} W=11 L=11 MF=1 m=1"
    assert first in text
    changed = {
        "one pin": f"XC8 CA {model} W=11 L=11 MF=1 m=1",
        "three pins": f"XC8 CA VSS VSS {model} W=11 L=11 MF=1 m=1",
        "no W": f"XC8 CA VSS {model} L=11 MF=1 m=1",
        "no L": f"XC8 CA VSS {model} W=11 MF=1 m=1",
        "zero size": f"XC8 CA VSS {model} W=0 L=11 MF=1 m=1",
        "multiplier 0": f"XC8 CA VSS {model} W=11 L=11 MF=0 m=0",
        "multiplier 1.5": f"XC8 CA VSS {model} W=11 L=11 MF=1.5 m=1.5",
        "multipliers differ": f"XC8 CA VSS {model} W=11 L=11 MF=2 m=1",
        "unknown parameter": f"XC8 CA VSS {model} W=unit L=11 MF=1 m=1",
        "no X prefix": f"C8 CA VSS {model} W=11 L=11 MF=1 m=1",
    }
    if damage == "binary":
        generator = random.Random(23)
        schematic.write_bytes(bytes(generator.randrange(128, 256) for _ in range(2000)))
    elif damage == "no ends":
        schematic.write_text(text.replace(".ends", ""))
    else:
        schematic.write_text(text.replace(first, changed[damage]))
    assert message in failed(capsys, gds_path, schematic)


def test_unknown_kit(capsys, tmp_path):
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    assert "nokit" in failed(capsys, gds_path, schematic, cell, "--kit", "nokit")
