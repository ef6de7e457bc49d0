import random
import sys
from pathlib import Path

import klayout.db as db
import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tests" / "cases"))
sys.path.insert(0, str(root))

import check_output  # noqa: E402
import check_caparray  # noqa: E402
import check_pair as cases  # noqa: E402
from hadtick.check import CheckError, gds, layout, netlist, pairs  # noqa: E402
from hadtick.check.pairs import Transistor  # noqa: E402
from hadtick.kit import load  # noqa: E402

cell = "diffpair_cmp"
model = "sky130_fd_pr__pfet_01v8_lvt"
kit = load("sky130")
Ring = cases.Ring


def run(capsys, gds_path, schematic, top=cell, *extra):
    return check_output.run(capsys, ["--gds", str(gds_path), "--cell", top, "--schematic", str(schematic), *extra])


def build(tmp_path, drawn, declared, top=cell):
    gds_path = cases.write_gds(tmp_path / "pair.gds", drawn, top)
    schematic = cases.write_schematic(tmp_path / "pair.spice", declared, top)
    return gds_path, schematic


def checked(capsys, tmp_path, drawn, declared, top=cell, *extra):
    code, figures, errors, notes = run(capsys, *build(tmp_path, drawn, declared, top), top, *extra)
    assert code == 0, errors
    return figures, notes


def figures_of(capsys, tmp_path, drawn, declared, top=cell, *extra):
    return checked(capsys, tmp_path, drawn, declared, top, *extra)[0]


def failed(capsys, gds_path, schematic, top=cell, *extra):
    code, figures, errors, _ = run(capsys, gds_path, schematic, top, *extra)
    assert code != 0
    assert figures == {}
    assert errors.startswith("layout check:")
    return errors


def figures(pairs_checked, faults, mismatch, rings, open_rings):
    return {"arrays_checked": 0, "centroid_faults": faults, "dummy_mismatch": mismatch,
            "pairs_checked": pairs_checked, "rings_found": rings, "open_rings": open_rings, "mirrors_checked": 0}


def unit(gate, source, drain, body="B", size=(8.0, 5.0), name=""):
    return Transistor(model, *size, gate, (source, drain), body, name=name)


# Reading the transistors

def test_transistors_read_from_the_gds(tmp_path):
    path = cases.write_gds(tmp_path / "pair.gds", [cases.Pair(["DAB"])])
    reading = gds.read(path, cell, kit)
    found = sorted(pairs.transistors_of(reading), key=lambda unit: unit.centre)
    names = reading.names

    def named(net):
        return "/".join(sorted(names.get(net, {"?"})))

    assert [(unit.model, unit.width, unit.length) for unit in found] == [(model, 8.0, 5.0)] * 3
    assert [(named(unit.gate), sorted(map(named, unit.diffusions)), named(unit.body)) for unit in found] == [
        ("B", ["B", "B"], "B"), ("INP", ["DP", "S"], "B"), ("INN", ["DN", "S"], "B"),
    ]
    assert [unit.dummy for unit in found] == [True, False, False]
    assert [unit.centre for unit in found] == [(0.0, 0.0), (8.0, 0.0), (16.0, 0.0)]
    assert found[0].outline == pytest.approx((-3.1, -4.0, 3.1, 4.0))


@pytest.mark.parametrize("letter, expected", [
    ("A", "sky130_fd_pr__pfet_01v8_lvt"), ("s", "sky130_fd_pr__pfet_01v8"), ("h", "sky130_fd_pr__pfet_01v8_hvt"),
])
def test_model_from_the_markers_over_the_gate(tmp_path, letter, expected):
    path = cases.write_gds(tmp_path / "pair.gds", [cases.Pair([letter])])
    assert [unit.model for unit in pairs.transistors_of(gds.read(path, cell, kit))] == [expected]


def test_transistors_read_from_magics_own_device(tmp_path):
    # Magic's generator with its own guard ring, as the kit draws an LVT pfet and a core pfet
    from hadtick.device.magic import Device, generate
    drawn = db.Layout()
    drawn.dbu = 0.001
    top = drawn.create_cell("pair")
    for index, name in enumerate(("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")):
        path = generate(kit, Device(f"unit{index}", name, {"w": 8, "l": 5, "nf": 1, "guard": 1}), tmp_path)
        unit_layout = db.Layout()
        unit_layout.read(str(path))
        child = drawn.create_cell(f"unit{index}")
        child.copy_tree(unit_layout.top_cell())
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(20.0 * index, 0.0))))
    drawn.write(str(tmp_path / "pair.gds"))

    found = sorted(pairs.transistors_of(gds.read(tmp_path / "pair.gds", "pair", kit)), key=lambda unit: unit.centre)
    assert [(unit.model, unit.width, unit.length) for unit in found] == [
        ("sky130_fd_pr__pfet_01v8_lvt", 8.0, 5.0), ("sky130_fd_pr__pfet_01v8", 8.0, 5.0),
    ]


def test_declared_transistors_from_the_schematic(tmp_path):
    path = cases.write_schematic(tmp_path / "pair.spice", [["DAB"]])
    found = netlist.declared_transistors(netlist.read(path), cell, kit, path=path)
    assert [(unit.name, unit.gate, unit.diffusions, unit.body, unit.width, unit.length, unit.dummy)
            for unit in found] == [
        ("XM1", "B", ("B", "B"), "B", 8.0, 5.0, True),
        ("XM2", "INP", ("S", "DP"), "B", 8.0, 5.0, False),
        ("XM3", "INN", ("S", "DN"), "B", 8.0, 5.0, False),
    ]
    assert {unit.where for unit in found} == {f"{cell} (/)"}


def test_declared_transistors_inside_a_subcircuit_take_the_top_cells_nets(tmp_path):
    path = cases.write_schematic(tmp_path / "pair.spice", [["DA"], ["B"]], prefixes=["left_", "right_"])
    found = netlist.declared_transistors(netlist.read(path), cell, kit, path=path)
    assert [(unit.name, unit.gate, unit.diffusions, unit.where) for unit in found] == [
        ("x1/XM1", "left_B", ("left_B", "left_B"), f"{cell}_0 (x1/)"),
        ("x1/XM2", "left_INP", ("left_S", "left_DP"), f"{cell}_0 (x1/)"),
        ("x2/XM1", "right_INN", ("right_S", "right_DN"), f"{cell}_1 (x2/)"),
    ]


def test_inner_and_global_nets_of_a_subcircuit(tmp_path):
    path = tmp_path / "inner.spice"
    path.write_text(
        ".subckt top A VDD\nx1 A half\n.ends\n"
        ".subckt half IN\n"
        f"XM1 mid IN VDD VDD {model} L=5 W=8 nf=1 m=1\n"
        ".ends\n.GLOBAL VDD\n.end\n")
    found = netlist.declared_transistors(netlist.read(path), "top", kit, path=path)
    assert [(unit.gate, unit.diffusions, unit.body) for unit in found] == [("A", ("VDD", "x1/mid"), "VDD")]


@pytest.mark.parametrize("params, count, width", [
    ("nf=1 m=1", 1, 8.0), ("nf=2 m=1", 2, 4.0), ("nf=1 mult=3 m=3", 3, 8.0), ("nf=2 m=2", 4, 4.0),
])
def test_fingers_and_multipliers(tmp_path, params, count, width):
    path = tmp_path / "one.spice"
    path.write_text(f".subckt one D G S B\nXM1 D G S B {model} L=5 W=8 {params}\n.ends\n.end\n")
    found = netlist.declared_transistors(netlist.read(path), "one", kit, path=path)
    assert [unit.width for unit in found] == [width] * count


# The pair rule

def test_pair_of_two_units_a_side():
    found = pairs.find_pairs([unit("INP", "S", "DP"), unit("INP", "S", "DP"),
                              unit("INN", "DN", "S"), unit("INN", "S", "DN")])
    assert len(found) == 1
    assert found[0].source == "S"
    assert [(gate, drain, len(members)) for gate, drain, members in found[0].sides] == [
        ("INN", "DN", 2), ("INP", "DP", 2),
    ]


@pytest.mark.parametrize("units", [
    # One unit a side
    [unit("INP", "S", "DP"), unit("INN", "S", "DN"), unit("INN", "S", "DN")],
    # A mirror: one gate
    [unit("G", "S", "A"), unit("G", "S", "A"), unit("G", "S", "B"), unit("G", "S", "B")],
    # One drain
    [unit("INP", "S", "D"), unit("INP", "S", "D"), unit("INN", "S", "D"), unit("INN", "S", "D")],
    # Three sides
    [unit("INP", "S", "DP"), unit("INP", "S", "DP"), unit("INN", "S", "DN"), unit("INN", "S", "DN"),
     unit("INQ", "S", "DQ"), unit("INQ", "S", "DQ")],
    # Two sizes
    [unit("INP", "S", "DP"), unit("INP", "S", "DP"), unit("INN", "S", "DN", size=(6.0, 5.0)),
     unit("INN", "S", "DN", size=(6.0, 5.0))],
    # Two bodies
    [unit("INP", "S", "DP"), unit("INP", "S", "DP"), unit("INN", "S", "DN", body="S"),
     unit("INN", "S", "DN", body="S")],
])
def test_not_a_pair(units):
    assert pairs.find_pairs(units) == []


# Both sources could take the units on DP. The one with six units wins, whichever name sorts first.
@pytest.mark.parametrize("names", [("S", "DP"), ("DP", "S")])
def test_source_with_more_units_wins(names):
    small, large = names
    units = [unit("INP", small, large), unit("INP", small, large), unit("INN", small, "DN"), unit("INN", small, "DN")]
    units += [unit("CAS", large, "Y") for _ in range(4)]
    found = pairs.find_pairs(units)
    assert [(pair.source, len(pair.units)) for pair in found] == [(large, 6)]


def test_dummies_that_two_pairs_could_own():
    units = [unit("INP", "S", "DP"), unit("INP", "S", "DP"), unit("INN", "S", "DN"), unit("INN", "S", "DN"),
             unit("INP", "T", "EP"), unit("INP", "T", "EP"), unit("INN", "T", "EN"), unit("INN", "T", "EN"),
             unit("B", "B", "B", name="XD")]
    with pytest.raises(CheckError, match="XD: a dummy .* that 2 pairs could own"):
        pairs.declare(units)


# A dummy within reach of two pairs (4 and 24 um) joins the nearer one, whichever pair comes first
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("at, owner", [(10.0, 0), (30.0, 1)])
def test_dummy_joins_the_nearer_pair(order, at, owner):
    def placed(gate, source, drain, x):
        found = unit(gate, source, drain)
        found.centre = (x, 0.0)
        found.outline = (x - 3.0, -4.0, x + 3.0, 4.0)
        return found

    first = pairs.find_pairs([placed("INP", "S", "DP", x) for x in (-20.0, -10.0)]
                             + [placed("INN", "S", "DN", x) for x in (-30.0, 0.0)])
    second = pairs.find_pairs([placed("INP", "T", "EP", x) for x in (40.0, 50.0)]
                              + [placed("INN", "T", "EN", x) for x in (60.0, 70.0)])
    dummy = placed("B", "B", "B", at)
    found = (first + second)[::order]
    assert pairs.claim_dummies(found, [dummy], 40.0) == []
    assert [len(pair.dummies) for pair in first + second] == [1 - owner, owner]


# Figures

@pytest.mark.parametrize("rows", [cases.clean, cases.square])
def test_clean_pair_in_a_closed_ring_passes(capsys, tmp_path, rows):
    found, notes = checked(capsys, tmp_path, [cases.Pair(rows)], [rows])
    assert found == figures(1, 0, 0, 1, 0)
    dummies = sum(row.count("D") for row in rows)
    assert notes[0] == (
        f"{cell} (/) pair {model} 8/5: 8 units at (4.900, -4.000) with source S, "
        f"sides INN-DN 4 (schematic 4) and INP-DP 4 (schematic 4), {dummies} dummies (schematic {dummies}), "
        "0 out of order, 1 closed ring, no open ring (0 sides shielded by other taps)"
    )
    assert notes[1].startswith("  closed ntap ring at") and notes[1].endswith(" on B")


def test_two_fingers_swapped(capsys, tmp_path):
    # A B B A A B B A becomes B A B A A B B A: both ends and the two units they reflect onto
    found, notes = checked(capsys, tmp_path, [cases.Pair(["DBABAABBAD"])], [cases.clean])
    assert found == figures(1, 4, 0, 1, 0)
    assert "  out of order: INN-DN unit at (8.000, 0.000)" in notes


def test_rows_not_point_symmetric(capsys, tmp_path):
    # ABAB over ABAB is mirror-symmetric only
    rows = ["DABABD", "DABABD"]
    assert figures_of(capsys, tmp_path, [cases.Pair(rows)], [rows]) == figures(1, 8, 0, 1, 0)


@pytest.mark.parametrize("shift, faults", [(0.009, 0), (0.011, 4)])
def test_reflection_tolerance(capsys, tmp_path, shift, faults):
    # One A moves right and one B left, so the centre stays put and each image misses by the shift
    pair = cases.Pair(cases.clean, offsets={(0, 1): (shift, 0.0), (0, 2): (-shift, 0.0)})
    assert figures_of(capsys, tmp_path, [pair], [cases.clean])["centroid_faults"] == faults


@pytest.mark.parametrize("drawn, declared", [("DAABBAABBAD", cases.clean[0]), (cases.clean[0], "DAABBAABBAD")])
def test_unit_count_of_a_side_differs(capsys, tmp_path, drawn, declared):
    found, notes = checked(capsys, tmp_path, [cases.Pair([drawn])], [[declared]])
    assert found["pairs_checked"] == 1
    assert any("INP-DP 5 (schematic 4)" in note or "INP-DP 4 (schematic 5)" in note for note in notes)
    # The side one unit apart, plus the units that the extra one pushes out of order
    reflected = int(notes[0].split(" out of order")[0].rsplit(" ", 1)[1])
    assert found["centroid_faults"] == reflected + 1


def test_missing_pair(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, [cases.Pair([""])], [cases.clean])
    assert found == figures(0, 1, 2, 0, 0)
    assert notes[0] == f"{cell} (/) pair {model} 8/5: not found in the layout (no pair of 8 units of this size)"


def test_pair_drawn_in_the_wrong_model_is_missing(capsys, tmp_path):
    # The core pfet pair is undeclared, and its LVT dummies stand outside every pair
    found, notes = checked(capsys, tmp_path, [cases.Pair(["DsttsD"])], [["DABBAD"]])
    assert found == figures(0, 1, 2 + 2, 0, 0)
    assert any(note.startswith("undeclared pair of 4 units of sky130_fd_pr__pfet_01v8 8/5") for note in notes)


def test_pair_with_a_unit_of_another_size(capsys, tmp_path):
    found = figures_of(capsys, tmp_path, [cases.Pair(["DaBBAABBAD"])], [cases.clean])
    assert found["pairs_checked"] == 1
    assert found["centroid_faults"] >= 1


def test_transistors_without_a_pair(capsys, tmp_path):
    # One unit a side is no pair, in the layout or in the schematic, and the dummies agree
    assert figures_of(capsys, tmp_path, [cases.Pair(["DABD"])], [["DABD"]]) == figures(0, 0, 0, 0, 0)


def test_undeclared_pair(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, [cases.Pair(cases.clean)], [["DABD"]])
    assert found == figures(0, 0, 0, 0, 0)
    assert any(note.startswith("undeclared pair of 8 units") for note in notes)


# A declared pair takes the layout pair closest in units. The other pair is left undeclared and
# its two dummies count against the schematic.
@pytest.mark.parametrize("order", ["clean first", "other first"])
def test_declared_pair_takes_the_closest_pair(capsys, tmp_path, order):
    drawn = [cases.Pair(cases.clean), cases.Pair(["DABBAAABBAD"], origin=(0.0, 100.0))]
    if order == "other first":
        drawn[0].origin, drawn[1].origin = drawn[1].origin, drawn[0].origin
    found, notes = checked(capsys, tmp_path, drawn, [cases.clean])
    assert found == figures(1, 0, 2, 1, 0)


# Labels that agree outweigh a closer count
@pytest.mark.parametrize("order", ["labelled first", "other first"])
def test_declared_pair_takes_the_labelled_pair(capsys, tmp_path, order):
    drawn = [cases.Pair(["DABBAAABBAD"], prefix="p0_"), cases.Pair(cases.clean, origin=(0.0, 100.0), prefix="q_")]
    if order == "other first":
        drawn[0].origin, drawn[1].origin = drawn[1].origin, drawn[0].origin
    declared = [cases.clean, ["DABD"]]
    found, notes = checked(capsys, tmp_path, drawn, declared, "top")
    assert found["pairs_checked"] == 1
    assert any("p0_INP-p0_DP 5 (schematic 4)" in note for note in notes)


# Two A units and six B units in the schematic, drawn the other way round. With labels the sides
# keep their names and are four units apart each, without them the sides match by count.
@pytest.mark.parametrize("drawn, declared", [("DABBBBBBAD", "DBAAAAAABD"), ("DBAAAAAABD", "DABBBBBBAD")])
@pytest.mark.parametrize("labels, apart", [(True, 8), (False, 0)])
def test_sides_by_label_then_by_count(capsys, tmp_path, drawn, declared, labels, apart):
    found = figures_of(capsys, tmp_path, [cases.Pair([drawn], labels=labels)], [[declared]])
    assert found["centroid_faults"] == apart


def test_two_pairs_in_subcircuits(capsys, tmp_path):
    drawn = [cases.Pair(cases.clean, prefix="p0_"), cases.Pair(cases.square, origin=(0.0, 100.0), prefix="p1_")]
    found, notes = checked(capsys, tmp_path, drawn, [cases.clean, cases.square], "top")
    assert found == figures(2, 0, 0, 2, 0)
    assert notes[0].startswith(f"top_0 (x1/) pair {model} 8/5: 8 units")


# Dummies

def test_dummy_dropped(capsys, tmp_path):
    assert figures_of(capsys, tmp_path, [cases.Pair(["DABBAABBA."])], [cases.clean]) == figures(1, 0, 1, 1, 0)


def test_extra_dummy(capsys, tmp_path):
    assert figures_of(capsys, tmp_path, [cases.Pair(["DDABBAABBAD"])], [cases.clean]) == figures(1, 0, 1, 1, 0)


@pytest.mark.parametrize("drawn, declared", [("dABBAABBAD", cases.clean[0]), (cases.clean[0], "dABBAABBAD")])
def test_dummy_of_another_size(capsys, tmp_path, drawn, declared):
    # The pair is one dummy apart, and one of the other size stands outside every pair
    found, notes = checked(capsys, tmp_path, [cases.Pair([drawn])], [[declared]])
    assert found == figures(1, 0, 2, 1, 0)
    assert any(f"dummies of {model} 6/5 outside every pair" in note for note in notes)


def test_dummy_tied_off_its_body(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, [cases.Pair(["NABBAABBAD"])], [cases.clean])
    assert found == figures(1, 0, 1, 1, 0)
    assert f"tied to ?, which is not its body: {model} 8/5 at (0.000, 0.000)" in notes


def test_schematic_ties_a_dummy_off_its_body(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, [cases.Pair(cases.clean)], [["NABBAABBAD"]])
    assert found == figures(1, 0, 1, 1, 0)
    assert "XM1 is tied to VN in the schematic, off its body B" in notes


# The dummy's diffusion is 1.8 um from the next unit's in the row
@pytest.mark.parametrize("distance, mismatch", [(19.99, 0), (20.01, 2)])
def test_dummy_spacing(capsys, tmp_path, distance, mismatch):
    pair = cases.Pair(cases.clean, offsets={(0, 0): (1.8 - distance, 0.0)}, rings=[])
    assert figures_of(capsys, tmp_path, [pair], [cases.clean])["dummy_mismatch"] == mismatch


# Rings

# Two sides or more are an open ring, in parallel strips or in an L, while a single strip is none
@pytest.mark.parametrize("ring, rings, open_rings", [
    (Ring(), 1, 0),
    (Ring(gaps={"left": 1.0}), 0, 1),
    (Ring(gaps={"top": 1.0, "bottom": 1.0}), 0, 1),
    (Ring(missing=("left",)), 0, 1),
    (Ring(missing=("top",)), 0, 1),
    (Ring(missing=("right", "bottom")), 0, 1),
    (Ring(missing=("left", "top")), 0, 1),
    (Ring(missing=("top", "bottom")), 0, 1),
    (Ring(missing=("left", "right")), 0, 1),
    (Ring(missing=("top", "bottom", "right")), 0, 0),
    (Ring(missing=("left", "right", "bottom")), 0, 0),
    (Ring(margin=30.0), 1, 0),
])
def test_ring(capsys, tmp_path, ring, rings, open_rings):
    found = figures_of(capsys, tmp_path, [cases.Pair(cases.clean, rings=[ring])], [cases.clean])
    assert found == figures(1, 0, 0, rings, open_rings)


# A closed ring of the wrong tap type, or on a net other than the body's, is open. The ntap ring on
# VN lies outside an n-well that covers only the units, so it does not reach the body.
@pytest.mark.parametrize("ring, well_margin, note", [
    (Ring(kind="ptap"), None, "closed ptap ring"),
    (Ring(net="VN"), 1.5, "closed ntap ring"),
])
def test_closed_ring_of_the_wrong_type_or_net(capsys, tmp_path, ring, well_margin, note):
    pair = cases.Pair(cases.clean, rings=[ring], well_margin=well_margin)
    found, notes = checked(capsys, tmp_path, [pair], [cases.clean])
    assert found == figures(1, 0, 0, 0, 1)
    assert any(line.startswith(f"  {note} at") and line.endswith("not the ntap on the body B") for line in notes)


def test_body_tap_inside_a_small_well(capsys, tmp_path):
    pair = cases.Pair(cases.clean, well_margin=1.5)
    assert figures_of(capsys, tmp_path, [pair], [cases.clean]) == figures(1, 0, 0, 1, 0)


# A wrong ring between the body and its right ring is an open ring, and one outside it is a second
# guard ring, whichever is drawn first
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("inner, outer, open_rings", [
    (Ring(margin=2.0, kind="ptap"), Ring(margin=5.0), 1),
    (Ring(margin=2.0), Ring(margin=5.0, kind="ptap"), 0),
])
def test_wrong_ring_beside_a_right_one(capsys, tmp_path, order, inner, outer, open_rings):
    pair = cases.Pair(cases.clean, rings=[inner, outer][::order])
    found, notes = checked(capsys, tmp_path, [pair], [cases.clean])
    assert found == figures(1, 0, 0, 1, open_rings)
    second = [line for line in notes if line.endswith("a second ring outside the ntap on the body")]
    assert len(second) == 1 - open_rings


@pytest.mark.parametrize("kinds, closed, wrong", [
    (("ptap", "ntap"), 1, 1), (("ntap", "ptap"), 1, 0), (("ntap", "ntap"), 2, 0)])
def test_ring_polygons_in_both_orders(tmp_path, kinds, closed, wrong):
    rings = [Ring(margin=2.0, kind=kinds[0]), Ring(margin=5.0, kind=kinds[1])]
    path = cases.write_gds(tmp_path / "pair.gds", [cases.Pair(cases.clean, rings=rings)])
    reading = gds.read(path, cell, kit)
    found = pairs.transistors_of(reading)
    outlines = [unit.outline for unit in found]
    body = found[0].body
    taps = pairs.Taps(reading, 10.0)
    results = []
    for order in (1, -1):
        taps.polygons = taps.polygons[::order]
        result = taps.around(outlines, "ntap", body)
        results.append((len(result.closed), len(result.wrong), len(result.outer), result.shield, result.open))
    assert results == [(closed, wrong, 2 - closed - wrong, 0, bool(wrong))] * 2


def test_no_ring(capsys, tmp_path):
    assert figures_of(capsys, tmp_path, [cases.Pair(cases.clean, rings=[])], [cases.clean]) == figures(1, 0, 0, 0, 0)


# Taps drawn alone around three 6 by 8 um footprints: a ring of its own around each, one ring
# around all three cut open at the bottom with strips between them, or both. The strips reach
# into the footprints' box, and only a shape that spans the whole box counts there.
@pytest.mark.parametrize("own, common, closed, shield", [
    (True, False, 0, 0),
    (False, True, 0, 4),
    (True, True, 0, 4),
])
def test_taps_reaching_into_the_box(tmp_path, own, common, closed, shield):
    drawn = db.Layout()
    drawn.dbu = 0.001
    top = drawn.create_cell("taps")
    tap, implant = drawn.layer(*kit.layers["tap"]), drawn.layer(*kit.layers["nsdm"])
    footprints = [(x, 0.0, x + 6.0, 8.0) for x in (0.0, 10.0, 20.0)]
    shapes = db.Region()
    if own:
        for left, bottom, right, top_edge in footprints:
            ring = db.DBox(left - 1.2, bottom - 1.2, right + 1.2, top_edge + 1.2)
            shapes += db.Region(ring.to_itype(drawn.dbu)) - db.Region(ring.enlarged(-0.3, -0.3).to_itype(drawn.dbu))
    if common:
        outer = db.DBox(-2.5, -2.5, 28.5, 10.5)
        ring = db.Region(outer.to_itype(drawn.dbu)) - db.Region(outer.enlarged(-0.3, -0.3).to_itype(drawn.dbu))
        for x in (7.85, 17.85):
            ring += db.Region(db.DBox(x, -2.5, x + 0.3, 10.5).to_itype(drawn.dbu))
        ring -= db.Region(db.DBox(12.0, -3.0, 16.0, -2.0).to_itype(drawn.dbu))
        shapes += ring
    top.shapes(tap).insert(shapes)
    top.shapes(implant).insert(shapes.sized(125))
    path = tmp_path / "taps.gds"
    drawn.write(str(path))

    taps = pairs.Taps(gds.read(path, "taps", kit), 10.0)
    rings = taps.around(footprints, "ntap", None)
    assert (len(rings.closed) + len(rings.wrong), rings.shield) == (closed, shield)
    assert rings.open == (shield > 0)


# The right side of the box is 8 um long, so a gap of 4 um leaves exactly half of it, and the top
# side alone is no ring
@pytest.mark.parametrize("gap, open_rings", [(3.99, 1), (4.01, 0)])
def test_open_ring_side_share(capsys, tmp_path, gap, open_rings):
    ring = Ring(missing=("left", "bottom"), gaps={"right": gap})
    found = figures_of(capsys, tmp_path, [cases.Pair(cases.clean, rings=[ring])], [cases.clean])
    assert found["open_rings"] == open_rings


@pytest.mark.parametrize("margin, open_rings", [(9.99, 1), (10.01, 0)])
def test_open_ring_reach(capsys, tmp_path, margin, open_rings):
    ring = Ring(margin=margin, missing=("left",))
    found = figures_of(capsys, tmp_path, [cases.Pair(cases.clean, rings=[ring])], [cases.clean])
    assert found["open_rings"] == open_rings


def test_ring_reach_option(capsys, tmp_path):
    ring = Ring(margin=12.0, missing=("left",))
    found = figures_of(capsys, tmp_path, [cases.Pair(cases.clean, rings=[ring])], [cases.clean], cell,
                       "--ring-reach", "15")
    assert found["open_rings"] == 1


def test_open_ring_inside_a_closed_ring(capsys, tmp_path):
    rings = [Ring(margin=2.0, gaps={"left": 1.0}), Ring(margin=5.0)]
    assert figures_of(capsys, tmp_path, [cases.Pair(cases.clean, rings=rings)], [cases.clean]) == figures(1, 0, 0, 1, 1)


# Only the taps inside the innermost closed ring count, so the open ring between the two closed
# ones is left alone whichever ring is drawn first
@pytest.mark.parametrize("order", [1, -1])
def test_innermost_closed_ring_bounds_the_open_taps(capsys, tmp_path, order):
    rings = [Ring(margin=2.0), Ring(margin=4.0, missing=("left",)), Ring(margin=6.0)][::order]
    assert figures_of(capsys, tmp_path, [cases.Pair(cases.clean, rings=rings)], [cases.clean]) == figures(1, 0, 0, 2, 0)


def test_ring_counts_on_a_missing_pair(capsys, tmp_path):
    found = figures_of(capsys, tmp_path, [cases.Pair([""], rings=[Ring(gaps={"left": 1.0})])], [cases.clean])
    assert found == figures(0, 1, 2, 0, 0)


# Pairs next to arrays

def test_pair_beside_a_capacitor_array(capsys, tmp_path):
    layout_db = db.Layout()
    layout_db.dbu = 0.001
    top = layout_db.create_cell("top")
    for index, (module, drawn) in enumerate([
        (cases, cases.Pair(cases.clean, prefix="p0_")),
        (check_caparray, check_caparray.Array(check_caparray.clean, origin=(0.0, 100.0))),
    ]):
        child = layout_db.create_cell(f"top_{index}")
        module.draw(layout_db, child, drawn)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    gds_path = tmp_path / "both.gds"
    layout_db.write(str(gds_path))

    lines = [".subckt top p0_INP p0_INN p0_DP p0_DN p0_S p0_B CA CB VSS",
             "x1 p0_INP p0_INN p0_DP p0_DN p0_S p0_B top_0", "x2 CA CB VSS top_1", ".ends"]
    lines += cases.subckt_lines("top_0", cases.clean) + check_caparray.subckt_lines("top_1", check_caparray.clean)
    schematic = tmp_path / "both.spice"
    schematic.write_text("\n".join(lines + [".end", ""]))
    code, found, errors, _ = run(capsys, gds_path, schematic, "top")
    assert code == 0, errors
    assert found == {**figures(1, 0, 0, 1, 0), "arrays_checked": 1}


def test_no_transistors_keep_the_array_figures_alone(capsys, tmp_path):
    gds_path = check_caparray.write_gds(tmp_path / "array.gds", [check_caparray.Array(check_caparray.clean)])
    schematic = check_caparray.write_schematic(tmp_path / "array.spice", [check_caparray.clean])
    code, found, errors, _ = run(capsys, gds_path, schematic, "caparray_timing")
    assert code == 0, errors
    assert set(found) == {"arrays_checked", "centroid_faults", "dummy_mismatch"}


# Extracted netlist

@pytest.mark.parametrize("case", ["matching", "other width", "missing line", "no w", "multiplier", "missing"])
def test_extracted_transistors(capsys, tmp_path, case):
    gds_path, schematic = build(tmp_path, [cases.Pair(cases.clean)], [cases.clean])
    extracted = cases.write_extracted(tmp_path / "cells.spice", cases.clean)
    text = extracted.read_text()
    first = "X1 DP INP S B"
    line = next(line for line in text.splitlines() if line.startswith(first))
    changed = {
        "other width": line.replace("w=8", "w=8.01"),
        "missing line": "",
        "no w": line.replace(" w=8", ""),
        "multiplier": line + " m=2",
    }
    if case in changed:
        extracted.write_text(text.replace(line, changed[case]))
    if case == "missing":
        extracted = tmp_path / "absent.spice"
    if case == "matching":
        code, found, errors, _ = run(capsys, gds_path, schematic, cell, "--extracted", str(extracted))
        assert code == 0, errors
        assert found == figures(1, 0, 0, 1, 0)
    else:
        failed(capsys, gds_path, schematic, cell, "--extracted", str(extracted))


# Inputs the check cannot read

def test_missing_gds(capsys, tmp_path):
    _, schematic = build(tmp_path, [cases.Pair(cases.clean)], [cases.clean])
    assert "does not exist" in failed(capsys, tmp_path / "absent.gds", schematic)


@pytest.mark.parametrize("damage", ["random", "truncated"])
def test_garbled_gds(capsys, tmp_path, damage):
    gds_path, schematic = build(tmp_path, [cases.Pair(cases.clean)], [cases.clean])
    data = gds_path.read_bytes()
    if damage == "random":
        generator = random.Random(29)
        data = bytes(generator.randrange(256) for _ in range(len(data)))
    else:
        data = data[: len(data) // 2]
    gds_path.write_bytes(data)
    assert "cannot be read" in failed(capsys, gds_path, schematic)


def test_gds_without_the_cell(capsys, tmp_path):
    gds_path, schematic = build(tmp_path, [cases.Pair(cases.clean)], [cases.clean])
    assert "other" in failed(capsys, gds_path, schematic, "other")


def test_empty_cell_is_a_missing_pair(capsys, tmp_path):
    drawn = db.Layout()
    drawn.create_cell(cell)
    drawn.write(str(tmp_path / "empty.gds"))
    schematic = cases.write_schematic(tmp_path / "pair.spice", [cases.clean])
    code, found, errors, _ = run(capsys, tmp_path / "empty.gds", schematic)
    assert code == 0, errors
    assert found == figures(0, 1, 2, 0, 0)


@pytest.mark.parametrize("letter, message", [
    ("x", "no transistor that the check reads"),
    ("partial", "only partly under lvtn"),
    ("no well", "no transistor that the check reads"),
    ("no implant", "no transistor that the check reads"),
    ("both implants", "under both implants"),
])
def test_gate_of_no_model(capsys, tmp_path, letter, message):
    pair = cases.Pair(["DAxBD" if letter == "x" else "DABD"], well=letter != "no well")
    gds_path, schematic = build(tmp_path, [pair], [["DABD"]])
    if letter in ("partial", "no implant", "both implants"):
        drawn = db.Layout()
        drawn.read(str(gds_path))
        top = drawn.top_cell()
        if letter == "partial":
            top.shapes(drawn.layer(*kit.layers["lvtn"])).clear()
            top.shapes(drawn.layer(*kit.layers["lvtn"])).insert(db.DBox(-3.0, 0.0, 30.0, 5.0))
        elif letter == "no implant":
            top.shapes(drawn.layer(*kit.layers["psdm"])).clear()
        else:
            top.shapes(drawn.layer(*kit.layers["nsdm"])).insert(db.DBox(-3.0, -5.0, 3.0, 5.0))
        drawn.write(str(gds_path))
    assert message in failed(capsys, gds_path, schematic)


def test_missing_schematic(capsys, tmp_path):
    gds_path, _ = build(tmp_path, [cases.Pair(cases.clean)], [cases.clean])
    assert "does not exist" in failed(capsys, gds_path, tmp_path / "absent.spice")


@pytest.mark.parametrize("damage, message", [
    ("binary", "is not text"),
    ("three nets", "has 3 nets, expected 4"),
    ("five nets", "has 5 nets, expected 4"),
    ("no W", "has no W"),
    ("no L", "has no L"),
    ("zero size", "size of 0 by 5"),
    ("nf 0", "nf = 0"),
    ("nf 1.5", "nf = 1.5"),
    ("multipliers differ", "which differ"),
    ("unknown parameter", "cannot evaluate"),
    ("other transistor", "which the check cannot read"),
    ("no X prefix", "without an X prefix"),
    ("no ends", "has no .ends"),
])
def test_garbled_schematic(capsys, tmp_path, damage, message):
    gds_path, schematic = build(tmp_path, [cases.Pair(cases.clean)], [cases.clean])
    text = schematic.read_text()
    first = f"XM2 DP INP S B {model} L=5 W=8 nf=1"
    assert first in text
    changed = {
        "three nets": f"XM2 DP INP S {model} L=5 W=8 nf=1",
        "five nets": f"XM2 DP INP S B B {model} L=5 W=8 nf=1",
        "no W": f"XM2 DP INP S B {model} L=5 nf=1",
        "no L": f"XM2 DP INP S B {model} W=8 nf=1",
        "zero size": f"XM2 DP INP S B {model} L=5 W=0 nf=1",
        "nf 0": f"XM2 DP INP S B {model} L=5 W=8 nf=0",
        "nf 1.5": f"XM2 DP INP S B {model} L=5 W=8 nf=1.5",
        "multipliers differ": f"XM2 DP INP S B {model} L=5 W=8 nf=1 MF=2",
        "unknown parameter": f"XM2 DP INP S B {model} L=5 W=width nf=1",
        "other transistor": "XM2 DP INP S B sky130_fd_pr__pfet_g5v0d10v5 L=5 W=8 nf=1",
        "no X prefix": f"M2 DP INP S B {model} L=5 W=8 nf=1",
    }
    if damage == "binary":
        generator = random.Random(31)
        schematic.write_bytes(bytes(generator.randrange(128, 256) for _ in range(2000)))
    elif damage == "no ends":
        schematic.write_text(text.replace(".ends", ""))
    else:
        schematic.write_text(text.replace(first, changed[damage]))
    assert message in failed(capsys, gds_path, schematic)


def test_negative_ring_reach(capsys, tmp_path):
    gds_path, schematic = build(tmp_path, [cases.Pair(cases.clean)], [cases.clean])
    assert "ring reach must be positive" in failed(capsys, gds_path, schematic, cell, "--ring-reach", "0")


def test_unknown_kit(capsys, tmp_path):
    gds_path, schematic = build(tmp_path, [cases.Pair(cases.clean)], [cases.clean])
    assert "nokit" in failed(capsys, gds_path, schematic, cell, "--kit", "nokit")
