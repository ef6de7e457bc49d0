import os
import random
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tests" / "cases"))
sys.path.insert(0, str(root))

import check_resarray as cases  # noqa: E402
import check_resnetwork as networks  # noqa: E402
from hadtick.check import CheckError, layout  # noqa: E402
from hadtick.kit import load  # noqa: E402

cell = "resarray_timing"


def run(capsys, gds, schematic, top=cell, *extra):
    code = layout.main(["--gds", str(gds), "--cell", top, "--schematic", str(schematic), *extra])
    output, errors = capsys.readouterr()
    figures = {}
    for line in output.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        figures[name] = int(value)
    return code, figures, errors


def build(tmp_path, arrays, declared, top=cell):
    gds = cases.write_gds(tmp_path / "array.gds", arrays, top)
    schematic = cases.write_schematic(tmp_path / "array.spice", declared, top)
    return gds, schematic


def figures_of(capsys, tmp_path, arrays, declared, top=cell):
    code, figures, errors = run(capsys, *build(tmp_path, arrays, declared, top), top)
    assert code == 0, errors
    return figures


def failed(capsys, gds, schematic, top=cell, *extra):
    code, figures, errors = run(capsys, gds, schematic, top, *extra)
    assert code != 0
    assert figures == {}
    assert errors.startswith("layout check:")
    return errors


# Figures

@pytest.mark.parametrize("rows", [cases.clean, ["DAbAD"], ["dAbBad", "daBbAd"]])
def test_clean_array_passes(capsys, tmp_path, rows):
    figures = figures_of(capsys, tmp_path, [cases.Array(rows)], [rows])
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 0}


def test_units_of_two_strings_swapped(capsys, tmp_path):
    swapped = ["DBbAaD", "DaBbAD"]
    figures = figures_of(capsys, tmp_path, [cases.Array(swapped)], [cases.clean])
    assert figures["arrays_checked"] == 1
    assert figures["centroid_faults"] > 0
    assert figures["dummy_mismatch"] == 0


@pytest.mark.parametrize("changed", [["DabBaD", "DaBbaD"], ["DAbbaD", "DabbAD"]])
def test_units_of_one_string_change_kind(capsys, tmp_path, changed):
    # Both res_xhigh_po units of one string become res_high_po, which keeps the order symmetric
    figures = figures_of(capsys, tmp_path, [cases.Array(changed)], [cases.clean])
    assert figures["centroid_faults"] == 2


# The other cluster differs in content, or only in its dummies' kind, whose four dummies the
# leftover cluster adds and a wrong pick would add four more
@pytest.mark.parametrize("other, mismatch", [(["DabBaD", "DaBbaD"], 4), (["dAbBad", "DaBbAD"], 4)])
@pytest.mark.parametrize("order", ["clean first", "other first"])
def test_declared_array_takes_the_closest_cluster(capsys, tmp_path, order, other, mismatch):
    arrays = [cases.Array(cases.clean), cases.Array(other, origin=(60.0, 0.0))]
    if order == "other first":
        arrays[0].origin, arrays[1].origin = arrays[1].origin, arrays[0].origin
    figures = figures_of(capsys, tmp_path, arrays, [cases.clean])
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": mismatch}


# The outline of the clean array ends 0.705 um right of its last unit centre, at 10.755 um
@pytest.mark.parametrize("gap, extra, checked, faults", [
    (4.99, ["--spacing", "5"], 0, 2),
    (5.01, ["--spacing", "5"], 2, 0),
    (4.99, ["--spacing", "4.9"], 2, 0),
    (19.99, [], 0, 2),
    (20.01, [], 2, 0),
])
def test_array_spacing(capsys, tmp_path, gap, extra, checked, faults):
    origin = 10.755 + gap + 0.705
    gds, schematic = build(
        tmp_path, [cases.Array(cases.clean), cases.Array(cases.clean, origin=(origin, 0.0))],
        [cases.clean, cases.clean], "top",
    )
    code, figures, errors = run(capsys, gds, schematic, "top", *extra)
    assert code == 0, errors
    assert figures["arrays_checked"] == checked
    assert figures["centroid_faults"] == faults


def test_missing_dummy(capsys, tmp_path):
    figures = figures_of(capsys, tmp_path, [cases.Array(["DAbBa.", "DaBbAD"])], [cases.clean])
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 1}


def test_extra_dummy(capsys, tmp_path):
    figures = figures_of(capsys, tmp_path, [cases.Array(["DAbBaDD", "DaBbAD"])], [cases.clean])
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 1}


def test_stray_dummy_outside_the_array(capsys, tmp_path):
    arrays = [cases.Array(cases.clean), cases.Array(["D"], origin=(60.0, 0.0))]
    figures = figures_of(capsys, tmp_path, arrays, [cases.clean])
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 1}


# Row 0's dummies drawn in the other poly type, the schematic keeping the type it had
@pytest.mark.parametrize("drawn, declared", [
    (["DAbBaD", "daBbAd"], ["dAbBad", "daBbAd"]),
    (["dAbBad", "DaBbAD"], cases.clean),
])
def test_dummies_of_the_other_kind(capsys, tmp_path, drawn, declared):
    figures = figures_of(capsys, tmp_path, [cases.Array(drawn)], [declared])
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 4}


def test_dummy_shorted_on_a_string_port(capsys, tmp_path):
    gds, schematic = build(tmp_path, [cases.Array(["NAbBaD", "DaBbAD"])], [cases.clean])
    code = layout.main(["--gds", str(gds), "--cell", cell, "--schematic", str(schematic)])
    output = capsys.readouterr().out
    assert code == 0
    assert output.splitlines()[-3:] == ["arrays_checked = 1", "centroid_faults = 0", "dummy_mismatch = 1"]
    assert "shorted on RN, which does not reach the ring: res_xhigh_po 1.41x10 at (0.000, 14.760)" in output


# A unit the schematic shorts on RN counts as no dummy on either side
@pytest.mark.parametrize("drawn, mismatch", [(["NAbBaD", "DaBbAD"], 0), (cases.clean, 1)])
def test_schematic_shorts_a_unit_on_a_string_port(capsys, tmp_path, drawn, mismatch):
    figures = figures_of(capsys, tmp_path, [cases.Array(drawn)], [["NAbBaD", "DaBbAD"]])
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": mismatch}


def test_dummies_on_a_bus_the_ring_does_not_reach(capsys, tmp_path):
    figures = figures_of(capsys, tmp_path, [cases.Array(cases.clean, strapped=False)], [cases.clean])
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 4}


@pytest.mark.parametrize("order", ["clean first", "changed first"])
def test_declared_arrays_pick_in_any_order(capsys, tmp_path, order):
    # The changed array is two units off the clean cluster and four off the other, so taken
    # first it would take the clean cluster from the clean array
    declared = [cases.clean, ["DabBaD", "DaBbAD"]]
    if order == "changed first":
        declared.reverse()
    arrays = [cases.Array(cases.clean), cases.Array(["DAbBAD", "DaBbAD"], origin=(60.0, 0.0))]
    figures = figures_of(capsys, tmp_path, arrays, declared, "top")
    assert figures == {"arrays_checked": 2, "centroid_faults": 4, "dummy_mismatch": 0}


def test_no_array_in_the_layout(capsys, tmp_path):
    figures = figures_of(capsys, tmp_path, [cases.Array([""])], [cases.clean])
    assert figures["arrays_checked"] == 0
    assert figures["centroid_faults"] == 1

    # the sign-off rows must fail these figures, not pass them
    import tomllib
    limits = tomllib.loads((root / "signoff" / "prims_sky130.limits.toml").read_text())
    rows = {row["figure"]: row for row in limits["spec"]}
    assert figures["arrays_checked"] < rows["layout.arrays_checked"]["min"]
    assert figures["centroid_faults"] > rows["layout.centroid_faults"]["max"]


def test_schematic_declares_two_arrays_layout_has_one(capsys, tmp_path):
    figures = figures_of(capsys, tmp_path, [cases.Array(cases.clean)], [cases.clean, cases.clean], "top")
    assert figures["arrays_checked"] == 1
    assert figures["centroid_faults"] == 1


@pytest.mark.parametrize("order", ["missing first", "extra first"])
def test_missing_and_extra_dummies_do_not_cancel(capsys, tmp_path, order):
    missing = cases.Array(["DAbBa.", "DaBbAD"])
    extra = cases.Array(["DAbBaDD", "DaBbAD"], origin=(60.0, 0.0))
    if order == "extra first":
        missing.origin, extra.origin = extra.origin, (0.0, 0.0)
    figures = figures_of(capsys, tmp_path, [missing, extra], [cases.clean, cases.clean], "top")
    assert figures == {"arrays_checked": 2, "centroid_faults": 0, "dummy_mismatch": 2}


@pytest.mark.parametrize("shift, faults", [(0.009, 0), (0.011, 4)])
def test_reflection_tolerance(capsys, tmp_path, shift, faults):
    # One A moves right and one b moves left, so the centre stays put and each image
    # misses by exactly the shift
    array = cases.Array(cases.clean, offsets={(0, 1): (shift, 0.0), (0, 2): (-shift, 0.0)})
    figures = figures_of(capsys, tmp_path, [array], [cases.clean])
    assert figures["centroid_faults"] == faults


def test_schematic_multiplier_and_parameters(capsys, tmp_path):
    gds = cases.write_gds(tmp_path / "array.gds", [cases.Array(cases.clean)])
    schematic = cases.write_schematic(tmp_path / "array.spice", [cases.clean])
    text = schematic.read_text().replace("L=10 mult=1 m=1", "L={unit_length} mult=1 m=1")
    text = text.replace(".subckt resarray_timing RP RN TP TN VSS",
                        ".subckt resarray_timing RP RN TP TN VSS unit_length=5*2")
    schematic.write_text(text)
    code, figures, errors = run(capsys, gds, schematic)
    assert code == 0, errors
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 0}


def test_flat_top_schematic(capsys, tmp_path):
    gds, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    text = schematic.read_text().replace(".subckt", "**.subckt").replace(".ends", "**.ends")
    schematic.write_text(text)
    code, figures, errors = run(capsys, gds, schematic)
    assert code == 0, errors
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 0}


@pytest.mark.parametrize("rows, faults", [(cases.clean, 0), (["DabBaD", "DaBbaD"], 2)])
def test_strings_without_port_labels(capsys, tmp_path, rows, faults):
    figures = figures_of(capsys, tmp_path, [cases.Array(rows, labels=False)], [cases.clean])
    assert figures == {"arrays_checked": 1, "centroid_faults": faults, "dummy_mismatch": 0}


def test_command_entry(tmp_path):
    gds, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    result = subprocess.run(
        [sys.executable, "-m", "hadtick.check.layout", "--gds", str(gds), "--cell", cell,
         "--schematic", str(schematic), "--kit", "sky130"],
        capture_output=True, text=True, cwd=root,
        env={**os.environ, "PYTHONPATH": str(root)},
    )
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("#")]
    assert lines == ["arrays_checked = 1", "centroid_faults = 0", "dummy_mismatch = 0"]


# Inputs the check cannot read

def test_missing_gds(capsys, tmp_path):
    _, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    assert "does not exist" in failed(capsys, tmp_path / "absent.gds", schematic)


@pytest.mark.parametrize("damage", ["random", "truncated"])
def test_garbled_gds(capsys, tmp_path, damage):
    gds, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    data = gds.read_bytes()
    if damage == "random":
        generator = random.Random(7)
        data = bytes(generator.randrange(256) for _ in range(len(data)))
    else:
        data = data[: len(data) // 2]
    gds.write_bytes(data)
    assert "cannot be read" in failed(capsys, gds, schematic)


def test_missing_top_cell(capsys, tmp_path):
    gds = cases.write_gds(tmp_path / "array.gds", [cases.Array(cases.clean)], "other")
    schematic = cases.write_schematic(tmp_path / "array.spice", [cases.clean])
    assert "has no cell resarray_timing" in failed(capsys, gds, schematic)


def test_uncontacted_head(capsys, tmp_path):
    gds, schematic = build(tmp_path, [cases.Array(cases.clean, untied={(0, 2)})], [cases.clean])
    assert "not contacted" in failed(capsys, gds, schematic)


def test_missing_schematic(capsys, tmp_path):
    gds, _ = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    assert "does not exist" in failed(capsys, gds, tmp_path / "absent.spice")


@pytest.mark.parametrize("damage", ["binary", "no ends", "stray text", "resistor without L", "two pins"])
def test_garbled_schematic(capsys, tmp_path, damage):
    gds, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    text = schematic.read_text()
    if damage == "binary":
        generator = random.Random(11)
        schematic.write_bytes(bytes(generator.randrange(128, 256) for _ in range(2000)))
    else:
        if damage == "no ends":
            text = text.replace(".ends", "")
        elif damage == "stray text":
            text = text.replace("XR3 ", "#~ XR3 ")
        elif damage == "resistor without L":
            text = text.replace("XR3 TP T1 VSS sky130_fd_pr__res_high_po_1p41 L=10",
                                "XR3 TP T1 VSS sky130_fd_pr__res_high_po_1p41")
        else:
            text = text.replace("XR3 TP T1 VSS", "XR3 TP T1")
        schematic.write_text(text)
    failed(capsys, gds, schematic)


def test_schematic_multipliers_that_differ(capsys, tmp_path):
    gds, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    text = schematic.read_text().replace("XR3 TP T1 VSS sky130_fd_pr__res_high_po_1p41 L=10 mult=1 m=1",
                                         "XR3 TP T1 VSS sky130_fd_pr__res_high_po_1p41 L=10 mult=1 m=2")
    assert "m=2" in text
    schematic.write_text(text)
    assert "which differ" in failed(capsys, gds, schematic)


def test_empty_schematic(capsys, tmp_path):
    gds, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    schematic.write_text("** sch_path: /hadtick/xschem/sky130/resarray_timing.sch\n.end\n")
    failed(capsys, gds, schematic)


def test_unknown_kit(capsys, tmp_path):
    gds, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    assert "nokit" in failed(capsys, gds, schematic, cell, "--kit", "nokit")


def extracted_units():
    from hadtick.check.arrays import Unit
    return [Unit("res_xhigh_po", 2.85, 32.0, ("a", "b")), Unit("res_high_po", 1.41, 32.0, ("b", "c")),
            Unit("res_high_po", 1.41, 32.0, ("v", "v"))]


EXTRACTED = ("* extracted\n.subckt top A C V\n"
             "X0 A b V sky130_fd_pr__res_xhigh_po_2p85 l=32\n"
             "X1 b C V sky130_fd_pr__res_high_po_1p41 l=32\n"
             "X2 V V V sky130_fd_pr__res_high_po_1p41 l=32\n"
             "R0 A A__1 0.5\nC0 A V 1e-15\n.ends\n")


def test_cross_check_matches_the_extracted_netlist(tmp_path):
    from hadtick.check.layout import cross_check
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    matched = cross_check(extracted_units(), path, load("sky130"))
    assert matched == Counter({
        ("sky130_fd_pr__res_xhigh_po_2p85", 32.0): 1,
        ("sky130_fd_pr__res_high_po_1p41", 32.0): 2,
    })


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("X2 V V V sky130_fd_pr__res_high_po_1p41 l=32\n", ""),
    EXTRACTED.replace("l=32\nX1", "l=31.99\nX1"),
    EXTRACTED.replace("xhigh_po_2p85", "high_po_2p85"),
    EXTRACTED.replace("2p85 l=32", "2p85 w=2.85 l=32"),
    EXTRACTED.replace("2p85 l=32", "2p85\n+ l=32"),
    "",
])
def test_cross_check_refuses_a_different_netlist(tmp_path, text):
    from hadtick.check.layout import cross_check
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(CheckError):
        cross_check(extracted_units(), path, load("sky130"))


def test_cross_check_refuses_a_missing_netlist(tmp_path):
    from hadtick.check.layout import cross_check
    with pytest.raises(CheckError):
        cross_check(extracted_units(), tmp_path / "none.spice", load("sky130"))


def test_cross_check_refuses_a_garbled_netlist(tmp_path):
    from hadtick.check.layout import cross_check
    path = tmp_path / "cells.spice"
    generator = random.Random(13)
    path.write_bytes(bytes(generator.randrange(128, 256) for _ in range(2000)))
    with pytest.raises(CheckError):
        cross_check(extracted_units(), path, load("sky130"))


def extracted_array(path, rows):
    lines = [".subckt resarray_timing RP RN TP TN VSS"]
    for index, (*_, letter, top_net, bottom_net) in enumerate(cases.nets(rows)):
        model = load("sky130").resistor_device(cases.kind(letter), 1.41)
        lines.append(f"X{index} {top_net} {bottom_net} VSS {model} l=10")
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


@pytest.mark.parametrize("name, passes", [("cells.spice", True), ("", False)])
def test_extracted_option_through_the_command(capsys, tmp_path, name, passes):
    gds, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    extracted_array(tmp_path / "cells.spice", cases.clean)
    extracted = str(tmp_path / name) if name else ""
    if passes:
        code, figures, errors = run(capsys, gds, schematic, cell, "--extracted", extracted)
        assert code == 0, errors
        assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 0}
    else:
        assert "extracted netlist" in failed(capsys, gds, schematic, cell, "--extracted", extracted)


# Content pairing

def strings_of(*contents):
    from hadtick.check.arrays import String, Unit
    found = []
    for number, (xhigh, high) in enumerate(contents):
        units = [Unit("res_xhigh_po", 1.41, 10.0, ("a", "b")) for _ in range(xhigh)]
        units += [Unit("res_high_po", 1.41, 10.0, ("a", "b")) for _ in range(high)]
        found.append(String(units, (f"a{number}", f"b{number}")))
    return found


@pytest.mark.parametrize("declared_order", [1, -1])
@pytest.mark.parametrize("layout_order", [1, -1])
def test_strings_without_names_pair_by_content_in_any_order(declared_order, layout_order):
    # Taken one at a time in the order given, (1, 3) first would take the exact match of (2, 2)
    from hadtick.check.arrays import pair_strings
    declared = strings_of((2, 2), (1, 3))
    found = strings_of((3, 1), (2, 2))
    pairs, extra = pair_strings(found[::layout_order], {}, declared[::declared_order], {})
    assert extra == []
    assert {id(wanted): id(have) for wanted, have in pairs} == {
        id(declared[0]): id(found[1]),
        id(declared[1]): id(found[0]),
    }


# Resistor networks, from unit lists

def network_check(layout_units, declared, labelled=True):
    from hadtick.check import arrays
    return arrays.check(layout_units, networks.names(labelled), [declared])


def rewired(**strings):
    return {**networks.network, **strings}


@pytest.mark.parametrize("labelled", [True, False])
def test_clean_network_passes(labelled):
    figures, notes = network_check(networks.layout_units(), networks.declared(), labelled)
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 0}
    if labelled:
        assert notes[1:] == [
            "  string RP-RN: segment 1 branches res_high_po 0.69x20 x6 | res_xhigh_po 2.85x30 x2, "
            "segment 2 res_high_po 1.41x20 x6",
            "  string TP-TN: segment 1 branches res_high_po 0.69x20 x4 | res_xhigh_po 2.85x30 x2, "
            "segment 2 res_high_po 1.41x20 x4",
        ]


# One P unit, or a mirrored pair of them, taken from the parallel branch into the series part
@pytest.mark.parametrize("rows, moved, faults", [
    (["DXQSxpspsD", "DPSpsspSPD", "DspspxSPXD"], 1, 4),
    (["DXQSxpspsD", "DPSpsspSPD", "DspspxSQXD"], 2, 2),
])
def test_unit_moved_from_the_parallel_branch(rows, moved, faults):
    figures, notes = network_check(networks.layout_units(rows, rewired(T=[["X", "P"], ["SQ"]])),
                                   networks.declared())
    assert figures == {"arrays_checked": 1, "centroid_faults": faults, "dummy_mismatch": 0}
    assert f"  string TP-TN: segment 1 branches res_high_po 0.69x20 x{4 - moved} | res_xhigh_po 2.85x30 x2, " \
           f"segment 2 res_high_po 0.69x20 x{moved} + res_high_po 1.41x20 x4" in notes


# The contents stay as drawn, so only the nets the strings meet at tell these apart
@pytest.mark.parametrize("labelled", [True, False])
def test_parallel_branch_reconnected_in_series(labelled):
    figures, notes = network_check(networks.layout_units(wired=rewired(T=[["X"], ["P", "S"]])),
                                   networks.declared(), labelled)
    assert figures["centroid_faults"] == (2 if labelled else 3)
    if labelled:
        assert "  pin TP of the schematic joins 2 strings, and no one net of the layout joins the same: " \
               "res_high_po 0.69x20 x4 (?-TN), res_xhigh_po 2.85x30 x2 (TP-?)" in notes


@pytest.mark.parametrize("wired", [
    rewired(T=[["XP"], ["S"]]),
    rewired(T=[["X"], ["PS"]]),
    rewired(R=[["x"], ["p", "s"]]),
    rewired(T=[["X", "P", "S"]]),
])
def test_branch_moved_into_another(wired):
    figures, _ = network_check(networks.layout_units(wired=wired), networks.declared())
    assert figures["arrays_checked"] == 1
    assert figures["centroid_faults"] > 0
    assert figures["dummy_mismatch"] == 0


# A P unit of T and a p unit of R have the same size, and so have T's parallel P and a series
# part drawn in E units. Swapped, each group's multiset of places by size alone stays symmetric.
series_of_one_size = rewired(T=[["X", "P"], ["E"]])


@pytest.mark.parametrize("rows, clean, wired, faults", [
    (["DXPExpspsD", "DPEpsspEPD", "DspspxEPXD"], ["DXPExpspsD", "DPEpsspEPD", "DspspxEPXD"], series_of_one_size, 0),
    (["DXEPxpspsD", "DPEpsspEPD", "DspspxEPXD"], ["DXPExpspsD", "DPEpsspEPD", "DspspxEPXD"], series_of_one_size, 4),
    (["DXpSxPspsD", "DPSpsspSPD", "DspspxSPXD"], networks.clean, networks.network, 4),
])
def test_branches_of_one_size_stay_apart(rows, clean, wired, faults):
    declared = networks.declared(clean, wired)
    figures, notes = network_check(networks.layout_units(rows, wired), declared)
    assert figures == {"arrays_checked": 1, "centroid_faults": faults, "dummy_mismatch": 0}
    assert len([note for note in notes if note.startswith("  out of order")]) == faults


# Segments between T's parallel pair and its series part cut open, and one end off its pin
# Cut off T1, X and P meet at TP alone and read as one loop, which also counts its two sizes
@pytest.mark.parametrize("cut, note, faults", [
    (("n:T1", "n:T1b", "S"), "net T1 of the schematic joins 3 strings", 3),
    (("n:TN", "n:open", "S"), "pin TN of the schematic joins one string", 1),
])
def test_network_one_net_off(cut, note, faults):
    old, new, letter = cut
    units = networks.layout_units()
    kind = networks.kind(letter)
    moved = next(unit for unit in units if old in unit.terminals and unit.size == (kind[0], kind[1], kind[2]))
    moved.terminals = tuple(new if net == old else net for net in moved.terminals)
    figures, notes = network_check(units, networks.declared())
    assert figures == {"arrays_checked": 1, "centroid_faults": faults, "dummy_mismatch": 0}
    assert any(line.startswith(f"  {note}") for line in notes)


@pytest.mark.parametrize("labelled", [True, False])
@pytest.mark.parametrize("wired", [networks.network, rewired(T=[["X"], ["P", "S"]])])
def test_network_in_any_order(wired, labelled):
    units = networks.layout_units(wired=wired)
    results = []
    for order in (1, -1):
        for strings in (("T", "R"), ("R", "T")):
            declared_network = {string: networks.network[string] for string in strings}
            segments = {string: [branches[::order] for branches in segments]
                        for string, segments in declared_network.items()}
            declared = networks.declared(wired=segments, order=order)
            results.append(network_check(units[::order], declared, labelled))
    assert all(result == results[0] for result in results)


def test_unit_with_one_terminal_fails():
    units = networks.layout_units()
    units[3].terminals = units[3].terminals[:1]
    with pytest.raises(CheckError, match="must have two nets"):
        network_check(units, networks.declared())


def test_schematic_unit_with_one_terminal_fails():
    declared = networks.declared()
    declared.units[0].terminals = (declared.units[0].terminals[0], None)
    with pytest.raises(CheckError, match="must have two nets"):
        network_check(networks.layout_units(), declared)


def test_schematic_string_ending_nowhere_fails():
    declared = networks.declared()
    unit = next(unit for unit in declared.units if "TN" in unit.terminals)
    unit.terminals = tuple("open" if net == "TN" else net for net in unit.terminals)
    with pytest.raises(CheckError, match="ends on open, which reaches no pin"):
        network_check(networks.layout_units(), declared)


# R drawn with T's counts, so each string of T has a twin in R that only its nets tell apart
equal_strings = ["DXPSxpspsD", "DPS....SPD", "DspspxSPXD"]


@pytest.mark.parametrize("labelled", [True, False])
@pytest.mark.parametrize("wired, faults", [(networks.network, 0), (rewired(T=[["X"], ["P", "S"]]), 2)])
@pytest.mark.parametrize("order", [1, -1])
def test_equal_strings_pair_by_their_nets(labelled, wired, faults, order):
    units = networks.layout_units(equal_strings, wired)[::order]
    figures, _ = network_check(units, networks.declared(equal_strings, order=order), labelled)
    assert figures["centroid_faults"] == (faults if labelled or not faults else 3)


# T's two res_xhigh_po units joined end to end on a net of their own, a loop with no ends
def test_branch_drawn_as_a_closed_loop():
    units = networks.layout_units()
    for unit in units:
        if unit.size[0] == "res_xhigh_po" and any(net.startswith("n:T") for net in unit.terminals):
            unit.terminals = tuple("n:loop" if net in ("n:TP", "n:T1") else net for net in unit.terminals)
    figures, notes = network_check(units, networks.declared())
    assert figures["centroid_faults"] == 4
    assert any("(a closed loop)" in note for note in notes)
