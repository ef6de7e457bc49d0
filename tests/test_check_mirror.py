import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tests" / "cases"))
sys.path.insert(0, str(root))

import check_output  # noqa: E402
import check_mirror as cases  # noqa: E402
import check_pair  # noqa: E402
import xschem_netlist  # noqa: E402
from hadtick import schematic as sheets  # noqa: E402
from hadtick.check import gds, layout, mirrors, netlist, pairs  # noqa: E402
from hadtick.check.pairs import Transistor  # noqa: E402
from hadtick.kit import load  # noqa: E402
from hadtick.block import mirror_tree as generator  # noqa: E402

cell = "mirror_tree"
model = "sky130_fd_pr__pfet_01v8_lvt"
kit = load("sky130")
Mirror = cases.Mirror
Ring = cases.Ring


def run(capsys, gds_path, schematic, top=cell, *extra):
    return check_output.run(capsys, ["--gds", str(gds_path), "--cell", top, "--schematic", str(schematic), *extra])


def build(tmp_path, drawn, declared):
    gds_path = cases.write_gds(tmp_path / "mirror.gds", drawn)
    schematic = cases.write_schematic(tmp_path / "mirror.spice", declared)
    return gds_path, schematic


def checked(capsys, tmp_path, drawn, declared, *extra):
    code, figures, errors, notes = run(capsys, *build(tmp_path, drawn, declared), cell, *extra)
    assert code == 0, errors
    return figures, notes


def figures_of(capsys, tmp_path, drawn, declared, *extra):
    return checked(capsys, tmp_path, drawn, declared, *extra)[0]


def figures(mirrors_checked, faults, mismatch, rings, open_rings, pairs_checked=0):
    return {"arrays_checked": 0, "centroid_faults": faults, "dummy_mismatch": mismatch,
            "pairs_checked": pairs_checked, "rings_found": rings, "open_rings": open_rings,
            "mirrors_checked": mirrors_checked}


def unit(gate, source, drain, body="VDD", size=(4.0, 1.0), x=0.0):
    return Transistor(model, *size, gate, (source, drain), body, centre=(x, 0.0),
                      outline=(x - 2.0, -4.0, x + 2.0, 4.0))


def stack(output, gates=2, gate="G", supply="VDD", x=0.0, tag=""):
    """A chain of gates transistors from supply to output, on inner nets named after the tag."""
    inner = [f"{tag or output}{x:g}_{index}" for index in range(1, gates)]
    nets = [supply, *inner, output]
    return [unit(gate, nets[index], nets[index + 1], x=x) for index in range(gates)]


def chains(units):
    """The stacks of units whose every net but the inner ones (named with _) is a port."""
    ports = {net for unit in units for net in unit.diffusions if "_" not in net}
    return mirrors.stacks_of(units, ports)


# Stacks

def test_stacks_read_from_the_gds(tmp_path):
    path = cases.write_gds(tmp_path / "mirror.gds", [Mirror(["DABBAD"])])
    reading = gds.read(path, cell, kit)
    found = pairs.transistors_of(reading)
    stacks = sorted(mirrors.stacks_of(found, reading.names), key=lambda item: item.centre)

    def named(net):
        return "/".join(sorted(reading.names.get(net, {"?"})))

    assert [(sorted(map(named, item.ends)), named(item.gate), item.shape) for item in stacks] == [
        (["A", "VDD"], "G", (model, 4.0, 1.0, 4)), (["B", "VDD"], "G", (model, 4.0, 1.0, 4)),
        (["B", "VDD"], "G", (model, 4.0, 1.0, 4)), (["A", "VDD"], "G", (model, 4.0, 1.0, 4)),
    ]
    assert [item.centre[0] for item in stacks] == [8.0, 16.0, 24.0, 32.0]
    assert sum(unit.dummy for unit in found) == 8


def test_stack_runs_from_end_to_end():
    units = stack("A", gates=4)[::-1]
    (found,) = mirrors.stacks_of(units)
    assert found.ends == ("A", "VDD") or found.ends == ("VDD", "A")
    first, last = found.transistors[0].diffusions, found.transistors[-1].diffusions
    assert found.ends[0] in first and found.ends[1] in last


def test_stacks_of_the_schematic(tmp_path):
    path = cases.write_schematic(tmp_path / "mirror.spice", [Mirror(["DABBAD"])])
    schematic = netlist.read(path)
    found = netlist.declared_transistors(schematic, cell, kit, path=path)
    stacks = mirrors.stacks_of(found, netlist.ports(schematic, cell, path=path))
    assert sorted(item.ends for item in stacks) == [("VDD", "A"), ("VDD", "A"), ("VDD", "B"), ("VDD", "B")]


# A net of two diffusions and nothing else chains two gates, and a port, a gate, a body or a
# third diffusion on it breaks the chain
@pytest.mark.parametrize("extra, ports, count", [
    ([], (), 1),
    ([], ("A1",), 2),
    ([unit("A1", "X", "Y")], (), 2),
    ([unit("G", "X", "Y", body="A1")], (), 2),
    ([unit("H", "A1", "Y")], (), 2),
])
def test_what_breaks_a_chain(extra, ports, count):
    units = [unit("G", "VDD", "A1"), unit("G", "A1", "A")]
    found = mirrors.stacks_of(units + extra, ports)
    assert len([item for item in found if item.transistors[0] in units]) == count


@pytest.mark.parametrize("other", [
    unit("H", "A1", "A"),
    unit("G", "A1", "A", size=(3.0, 1.0)),
    unit("G", "A1", "A", body="VN"),
])
def test_chain_holds_one_gate_size_and_body(other):
    assert len(mirrors.stacks_of([unit("G", "VDD", "A1"), other])) == 2


def test_closed_chain_is_no_stack():
    units = [unit("G", "N1", "N2"), unit("G", "N2", "N3"), unit("G", "N3", "N1")]
    assert mirrors.stacks_of(units) == []


def test_tied_devices_are_no_stack():
    assert mirrors.stacks_of([unit("VDD", "VDD", "VDD"), unit("VN", "VN", "VN")]) == []


# The mirror rule

def test_mirror_of_two_outputs():
    units = stack("A", x=0.0) + stack("B", x=8.0) + stack("B", x=16.0) + stack("A", x=24.0)
    (found,) = mirrors.find_mirrors(chains(units))
    assert (found.gate, found.supply, found.body) == ("G", "VDD", "VDD")
    assert {net: len(members) for net, members in found.outputs.items()} == {"A": 2, "B": 2}
    assert found.shape == (model, 4.0, 1.0, 2)


@pytest.mark.parametrize("units", [
    # One output
    stack("A", x=0.0) + stack("A", x=8.0),
    # Two gates
    stack("A", x=0.0) + stack("B", gate="H", x=8.0),
    # Two supplies
    stack("A", x=0.0) + stack("B", supply="VDD2", x=8.0),
    # Two lengths
    stack("A", x=0.0) + stack("B", gates=3, x=8.0),
    # A pair: two gates on one source
    [unit("INP", "S", "DP"), unit("INP", "S", "DP"), unit("INN", "S", "DN"), unit("INN", "S", "DN")],
])
def test_not_a_mirror(units):
    assert mirrors.find_mirrors(chains(units)) == []


# Both ends could be the supply of the stacks to M. The one that takes more stacks wins, whichever
# name sorts first.
@pytest.mark.parametrize("names", [("VDD", "M"), ("M", "VDD")])
def test_supply_with_more_stacks_wins(names):
    small, large = names
    units = stack(large, supply=small, x=0.0, tag="a") + stack("B", supply=small, x=8.0, tag="b")
    units += [part for index in range(3) for part in stack(f"Q{index}", supply=large, x=20.0 + 8 * index)]
    (found,) = mirrors.find_mirrors(chains(units))
    assert (found.supply, len(found.units)) == (large, 4)


def test_dummies_that_two_mirrors_could_own():
    units = stack("A", x=0.0) + stack("B", x=8.0) + stack("X", gate="H", x=16.0) + stack("Y", gate="H", x=24.0)
    units.append(Transistor(model, 4.0, 1.0, "VDD", ("VDD", "VDD"), "VDD", name="XD"))
    with pytest.raises(mirrors.CheckError, match="XD: a dummy .* that 2 mirrors could own"):
        mirrors.declare(units)


# A at 0 and 16 and B at 8 and 8 + 4 shift put the centre at 8 + shift, so both centroids lie
# the shift away from it, first within the tolerance and then past it
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("shift, off", [(0.009, []), (0.011, ["A", "B"])])
def test_output_centroid_tolerance(order, shift, off):
    units = stack("A", x=0.0) + stack("B", x=8.0) + stack("B", x=8.0 + 4 * shift, tag="c") + stack("A", x=16.0)
    (found,) = mirrors.find_mirrors(chains(units)[::order])
    assert [net for net, _ in mirrors.off_centre(found, 0.01)] == off


# Figures

@pytest.mark.parametrize("strips", [False, True])
def test_clean_mirror_in_a_closed_ring_passes(capsys, tmp_path, strips):
    found, notes = checked(capsys, tmp_path, [Mirror(cases.clean, strips=strips)], [Mirror(cases.clean)])
    assert found == figures(1, 0, 0, 1, 0)
    assert notes[0] == (
        f"{cell} (/) mirror {model} 4/1 x4 on G: 12 units at (6.000, -4.000) on G from VDD, outputs "
        "A 2 (schematic A 2), B 2 (schematic B 2), C 4 (schematic C 4), P 2 (schematic P 2), T 2 (schematic T 2), "
        "8 dummies (schematic 8), 0 out of order, 0 off centre, 1 closed ring, no open ring "
        "(0 sides shielded by other taps)"
    )
    assert notes[1].startswith("  closed ntap ring at") and notes[1].endswith(" on VDD")


def test_two_units_swapped(capsys, tmp_path):
    # C A B T P C ... becomes C B A T P C ...: four units out of order and A and B off centre
    found, notes = checked(capsys, tmp_path, [Mirror(["DCBATPCCPTBACD"])], [Mirror(cases.clean)])
    assert found == figures(1, 6, 0, 1, 0)
    assert "  out of order: A unit at (24.000, 0.000)" in notes
    assert "  off centre: A centroid at (56.000, 0.000), mirror centre (52.000, 0.000)" in notes


def test_two_dimensional_mirror(capsys, tmp_path):
    rows = ["DABD", "DBAD"]
    assert figures_of(capsys, tmp_path, [Mirror(rows)], [Mirror(rows)]) == figures(1, 0, 0, 1, 0)


def test_rows_not_point_symmetric(capsys, tmp_path):
    rows = ["DABD", "DABD"]
    assert figures_of(capsys, tmp_path, [Mirror(rows)], [Mirror(rows)]) == figures(1, 4 + 2, 0, 1, 0)


@pytest.mark.parametrize("shift, faults", [(0.009, 0), (0.011, 4)])
def test_reflection_tolerance(capsys, tmp_path, shift, faults):
    # The first A moves right and the first B left, so the centre stays put and each image misses
    # by the shift, while A's and B's centroids move by half of it
    drawn = Mirror(cases.clean, offsets={(0, 2): (shift, 0.0), (0, 3): (-shift, 0.0)})
    assert figures_of(capsys, tmp_path, [drawn], [Mirror(cases.clean)])["centroid_faults"] == faults


@pytest.mark.parametrize("drawn, declared", [("DCABTPACCPTBACD", cases.clean[0]), (cases.clean[0], "DCABTPACCPTBACD")])
def test_unit_count_of_an_output_differs(capsys, tmp_path, drawn, declared):
    found, notes = checked(capsys, tmp_path, [Mirror([drawn])], [Mirror([declared])])
    assert found["mirrors_checked"] == 1
    assert any("A 3 (schematic A 2)" in note or "A 2 (schematic A 3)" in note for note in notes)
    reflected = int(re.search(r"(\d+) out of order", notes[0])[1])
    shifted = int(re.search(r"(\d+) off centre", notes[0])[1])
    assert found["centroid_faults"] == reflected + shifted + 1


def test_unit_of_another_length(capsys, tmp_path):
    # The three-gate unit on A stands alone, so A has one unit against two. The mirror's centre
    # moves with the unit it lost, so all eleven images miss and all five centroids are off it.
    found, notes = checked(capsys, tmp_path, [Mirror(["DCaBTPCCPTBACD"])], [Mirror(cases.clean)])
    assert found == figures(1, 11 + 5 + 1, 0, 1, 0)
    assert "A 1 (schematic A 2)" in notes[0]


def test_missing_mirror(capsys, tmp_path):
    # A lone dummy in the layout: the mirror and its eight dummies are missing, and the layout's
    # dummy stands outside every pair
    found, notes = checked(capsys, tmp_path, [Mirror(["D"])], [Mirror(cases.clean)])
    assert found == figures(0, 1, 8 + 4, 0, 0)
    assert notes[0] == f"{cell} (/) mirror {model} 4/1 x4 on G: not found in the layout (no mirror of 12 units of this shape)"


def test_undeclared_mirror(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, [Mirror(["ABBA"])], [Mirror(["D"])])
    assert found == figures(0, 0, 4, 0, 0)
    assert any(note.startswith(f"undeclared mirror of 4 units of {model} 4/1 x4") for note in notes)


@pytest.mark.parametrize("order", [1, -1])
def test_two_mirrors(capsys, tmp_path, order):
    drawn = [Mirror(["DABBAD"]), Mirror(["dUVVUd"], origin=(0.0, 40.0))]
    declared = [Mirror(["DABBAD"]), Mirror(["dUVVUd"])]
    assert figures_of(capsys, tmp_path, drawn[::order], declared[::order]) == figures(2, 0, 0, 2, 0)


# The declared mirror takes the layout mirror whose labels agree, wherever each is drawn
@pytest.mark.parametrize("order", ["labelled first", "other first"])
def test_declared_mirror_takes_the_labelled_mirror(capsys, tmp_path, order):
    drawn = [Mirror(["DABBAD"]), Mirror(["XYYX"], origin=(0.0, 60.0))]
    if order == "other first":
        drawn[0].origin, drawn[1].origin = drawn[1].origin, drawn[0].origin
    found, notes = checked(capsys, tmp_path, drawn, [Mirror(["DABBAD"])])
    assert found == figures(1, 0, 0, 1, 0)
    assert any(note.startswith(f"undeclared mirror of 4 units of {model} 4/1 x4") and " on H," in note
               for note in notes)


# Outputs pair up by label first. A with two units and B with four, drawn the other way round,
# are two units apart each.
@pytest.mark.parametrize("drawn, declared", [("DBABBABD", "DABAABAD"), ("DABAABAD", "DBABBABD")])
def test_outputs_by_label(capsys, tmp_path, drawn, declared):
    assert figures_of(capsys, tmp_path, [Mirror([drawn])], [Mirror([declared])]) == figures(1, 4, 0, 1, 0)


# With no label in common, the outputs pair up by their unit counts
@pytest.mark.parametrize("drawn, declared", [("DBABBABD", "DABAABAD"), ("DABAABAD", "DBABBABD")])
def test_outputs_by_count(capsys, tmp_path, drawn, declared):
    gds_path, schematic = build(tmp_path, [Mirror([drawn])], [Mirror([declared])])
    text = schematic.read_text()
    schematic.write_text(re.sub(r"\bB\b", "R", re.sub(r"\bA\b", "Q", text)))
    code, found, errors, notes = run(capsys, gds_path, schematic)
    assert code == 0, errors
    assert found == figures(1, 0, 0, 1, 0)


# Dummies. Without them the pair check would count the schematic's eight again, so exactly eight
# shows that each device is judged once.

def test_dummies_dropped(capsys, tmp_path):
    found, notes = checked(capsys, tmp_path, [Mirror(["CABTPCCPTBAC"])], [Mirror(cases.clean)])
    assert found == figures(1, 0, 8, 1, 0)
    assert f"  0 dummies of {model} 4/1 on the body where the schematic has 8" in notes


def test_extra_dummy(capsys, tmp_path):
    assert figures_of(capsys, tmp_path, [Mirror(["DDCABTPCCPTBACD"])], [Mirror(cases.clean)]) == figures(1, 0, 4, 1, 0)


@pytest.mark.parametrize("drawn, declared", [("dCABTPCCPTBACD", cases.clean[0]), (cases.clean[0], "dCABTPCCPTBACD")])
def test_dummy_of_another_size(capsys, tmp_path, drawn, declared):
    # The mirror is four dummies apart, and four of the other size stand outside every mirror
    found, notes = checked(capsys, tmp_path, [Mirror([drawn])], [Mirror([declared])])
    assert found == figures(1, 0, 4 + 4, 1, 0)
    assert any(f"dummies of {model} 3/1 outside every pair" in note for note in notes)


@pytest.mark.parametrize("drawn, declared", [("NCABTPCCPTBACD", cases.clean[0]), (cases.clean[0], "NCABTPCCPTBACD")])
def test_dummy_tied_off_its_body(capsys, tmp_path, drawn, declared):
    # Four dummies on VN where the schematic has them on the body, counted on both sides
    found, notes = checked(capsys, tmp_path, [Mirror([drawn])], [Mirror([declared])])
    assert found == figures(1, 0, 4 + 4, 1, 0)
    assert any("dummies of" in note and "off the body" in note for note in notes)


# The dummy's diffusion is 4 um from the next unit's in the row
@pytest.mark.parametrize("distance, mismatch", [(19.99, 0), (20.01, 4 + 4)])
def test_dummy_spacing(capsys, tmp_path, distance, mismatch):
    drawn = Mirror(cases.clean, offsets={(0, 0): (4.0 - distance, 0.0)}, rings=[])
    assert figures_of(capsys, tmp_path, [drawn], [Mirror(cases.clean)])["dummy_mismatch"] == mismatch


# Rings

@pytest.mark.parametrize("ring, strips, rings, open_rings", [
    (Ring(), False, 1, 0),
    (Ring(), True, 1, 0),
    (Ring(gaps={"bottom": 4.0}), False, 0, 1),
    # A cut with tap strips between the units: the strips reach into the row's box
    (Ring(gaps={"bottom": 4.0}), True, 0, 1),
    (Ring(gaps={"left": 1.0}), True, 0, 1),
    (Ring(missing=("left", "right")), False, 0, 1),
    (Ring(missing=("top", "right")), False, 0, 1),
    (Ring(missing=("top",)), False, 0, 1),
    (Ring(missing=("top", "bottom", "right")), False, 0, 0),
    (Ring(kind="ptap"), False, 0, 1),
])
def test_ring(capsys, tmp_path, ring, strips, rings, open_rings):
    drawn = Mirror(cases.clean, rings=[ring], strips=strips)
    assert figures_of(capsys, tmp_path, [drawn], [Mirror(cases.clean)]) == figures(1, 0, 0, rings, open_rings)


def test_no_ring(capsys, tmp_path):
    assert figures_of(capsys, tmp_path, [Mirror(cases.clean, rings=[])], [Mirror(cases.clean)]) == figures(1, 0, 0, 0, 0)


def test_ring_on_another_net(capsys, tmp_path):
    # The ntap ring lies outside an n-well that covers only the units, and VN straps it
    drawn = Mirror(cases.clean, rings=[Ring(net="VN")], well_margin=1.5)
    found, notes = checked(capsys, tmp_path, [drawn], [Mirror(cases.clean)])
    assert found == figures(1, 0, 0, 0, 1)
    assert any(note.startswith("  closed ntap ring at") and note.endswith(", not the ntap on the body VDD")
               for note in notes)


# An nMOS mirror on the substrate wants a ptap ring, and an ntap ring is the wrong type
@pytest.mark.parametrize("kind, rings, open_rings", [("ptap", 1, 0), ("ntap", 0, 1)])
def test_nmos_mirror_ring_type(capsys, tmp_path, kind, rings, open_rings):
    drawn = Mirror(cases.clean, polarity="n", rings=[Ring(kind=kind)])
    found, notes = checked(capsys, tmp_path, [drawn], [Mirror(cases.clean, polarity="n")])
    assert found == figures(1, 0, 0, rings, open_rings)
    assert notes[0].startswith(f"{cell} (/) mirror sky130_fd_pr__nfet_01v8 4/1 x4 on G")
    assert any(note.startswith(f"  closed {kind} ring at") for note in notes)


# An ntap ring inside the ptap ring is open, and one outside it is a second guard ring
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("kinds, open_rings", [(("ntap", "ptap"), 1), (("ptap", "ntap"), 0)])
def test_nmos_mirror_with_two_rings(capsys, tmp_path, order, kinds, open_rings):
    rings = [Ring(margin=2.0, kind=kinds[0]), Ring(margin=5.0, kind=kinds[1])][::order]
    drawn = Mirror(cases.clean, polarity="n", rings=rings)
    found = figures_of(capsys, tmp_path, [drawn], [Mirror(cases.clean, polarity="n")])
    assert found == figures(1, 0, 0, 1, open_rings)


# A mirror beside a pair: each device is judged by one check

def test_mirror_beside_a_pair(capsys, tmp_path):
    drawn = db.Layout()
    drawn.dbu = 0.001
    top = drawn.create_cell("top")
    child = drawn.create_cell("top_0")
    check_pair.draw(drawn, child, check_pair.Pair(check_pair.clean, prefix="p0_"))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    child = drawn.create_cell("top_1")
    cases.draw(drawn, child, Mirror(cases.clean, origin=(0.0, 60.0)))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    gds_path = tmp_path / "both.gds"
    drawn.write(str(gds_path))

    pins = cases.ports([Mirror(cases.clean)])
    lines = [f".subckt top p0_INP p0_INN p0_DP p0_DN p0_S p0_B {' '.join(pins)}",
             "x1 p0_INP p0_INN p0_DP p0_DN p0_S p0_B top_0", f"x2 {' '.join(pins)} top_1", ".ends"]
    lines += check_pair.subckt_lines("top_0", check_pair.clean) + cases.subckt_lines("top_1", [Mirror(cases.clean)])
    schematic = tmp_path / "both.spice"
    schematic.write_text("\n".join(lines + [".end", ""]))
    code, found, errors, notes = run(capsys, gds_path, schematic, "top")
    assert code == 0, errors
    assert found == figures(1, 0, 0, 2, 0, pairs_checked=1)
    assert notes[0].startswith(f"top_1 (x2/) mirror {model} 4/1 x4 on G")


# The generator and the check agree

def generated(tmp_path, cascode):
    table = root / "tests" / "cases" / "mirror_three_gates.toml"
    path = tmp_path / "mirror.toml"
    path.write_text(table.read_text().replace("cascode = false", f"cascode = {'true' if cascode else 'false'}"))
    gds_path, _ = generator.build(kit, generator.read_params(path), tmp_path / "gds")
    sheets.generate("sky130", cell, path, tmp_path)
    return gds_path, xschem_netlist.netlist(tmp_path / f"{cell}.sch", tmp_path / "netlist")


def test_generated_mirror_passes(capsys, tmp_path):
    code, found, errors, notes = run(capsys, *generated(tmp_path, cascode=False))
    assert code == 0, errors
    assert found == figures(1, 0, 0, 1, 0)
    assert f"mirror {model} 8/20 x3 on G" in notes[0]


# Listed miss: a stack runs on one gate, so the cascode's VC gate at each drain ends every stack
# on a net of its own, and the VC gates read as mirrors of their own that share the dummies'
# size. The check stops with an error rather than pass.
@pytest.mark.xfail(reason="the check cannot read a cascoded mirror", strict=True)
def test_generated_cascode_mirror_passes(capsys, tmp_path):
    code, found, errors, _ = run(capsys, *generated(tmp_path, cascode=True))
    assert code == 0, errors
    assert found == figures(1, 0, 0, 1, 0)


# Extracted netlist

@pytest.mark.parametrize("case", ["matching", "missing line", "other length"])
def test_extracted_transistors(capsys, tmp_path, case):
    gds_path, schematic = build(tmp_path, [Mirror(cases.clean)], [Mirror(cases.clean)])
    extracted = cases.write_extracted(tmp_path / "cells.spice", [Mirror(cases.clean)])
    text = extracted.read_text()
    line = next(line for line in text.splitlines() if line.startswith("X5 "))
    if case == "missing line":
        extracted.write_text(text.replace(line + "\n", ""))
    elif case == "other length":
        extracted.write_text(text.replace(line, line.replace("l=1", "l=1.01")))
    code, found, errors, _ = run(capsys, gds_path, schematic, cell, "--extracted", str(extracted))
    if case == "matching":
        assert code == 0, errors
        assert found == figures(1, 0, 0, 1, 0)
    else:
        assert code != 0 and found == {} and errors.startswith("layout check:")


# Inputs the check cannot read

def test_schematic_dummy_two_mirrors_could_own(capsys, tmp_path):
    gds_path, schematic = build(tmp_path, [Mirror(["DABBAD"])], [Mirror(["DABBAD"]), Mirror(["XYYX"])])
    code, found, errors, _ = run(capsys, gds_path, schematic)
    assert code != 0 and found == {}
    assert "that 2 mirrors could own" in errors


@pytest.mark.parametrize("damage, message", [
    ("three nets", "has 3 nets, expected 4"),
    ("no L", "has no L"),
])
def test_garbled_schematic(capsys, tmp_path, damage, message):
    gds_path, schematic = build(tmp_path, [Mirror(cases.clean)], [Mirror(cases.clean)])
    text = schematic.read_text()
    first = f"XM2_1 u2_1 G VDD VDD {model} L=1 W=4 nf=1"
    assert first in text
    changed = {"three nets": f"XM2_1 u2_1 G VDD {model} L=1 W=4 nf=1", "no L": f"XM2_1 u2_1 G VDD VDD {model} W=4 nf=1"}
    schematic.write_text(text.replace(first, changed[damage]))
    code, found, errors, _ = run(capsys, gds_path, schematic)
    assert code != 0 and found == {}
    assert message in errors


def test_missing_gds(capsys, tmp_path):
    _, schematic = build(tmp_path, [Mirror(cases.clean)], [Mirror(cases.clean)])
    code, found, errors, _ = run(capsys, tmp_path / "absent.gds", schematic)
    assert code != 0 and found == {}
    assert "does not exist" in errors


# Listed miss: the layout names a net only by its label, so an output of exactly two units that
# carries no label reads as the inner net of one stack of eight gates with the supply at both ends
@pytest.mark.xfail(reason="an unlabelled output of two units joins them into one stack", strict=True)
def test_unlabelled_outputs(capsys, tmp_path):
    drawn = Mirror(cases.clean, labels=False)
    assert figures_of(capsys, tmp_path, [drawn], [Mirror(cases.clean)]) == figures(1, 0, 0, 1, 0)
