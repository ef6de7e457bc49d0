import os
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tests" / "cases"))
sys.path.insert(0, str(root))

import check_output  # noqa: E402
import check_resarray_sg13g2 as cases  # noqa: E402
from hadtick.check import CheckError, gds, layout, netlist, pairs  # noqa: E402
from hadtick.check.arrays import Unit  # noqa: E402
from hadtick.kit import load  # noqa: E402

cell = "resarray_timing"
kit = load("sg13g2")


def run(capsys, gds_path, schematic, top=cell, *extra):
    return check_output.run(capsys, ["--kit", "sg13g2", "--gds", str(gds_path), "--cell", top, "--schematic", str(schematic),
                        *extra])


def build(tmp_path, arrays, declared, top=cell):
    gds_path = cases.write_gds(tmp_path / "array.gds", arrays, top)
    schematic = cases.write_schematic(tmp_path / "array.spice", declared, top)
    return gds_path, schematic


def checked(capsys, tmp_path, arrays, declared, top=cell, *extra):
    code, figures, errors, notes = run(capsys, *build(tmp_path, arrays, declared, top), top, *extra)
    assert code == 0, errors
    return figures, notes


def figures_of(capsys, tmp_path, arrays, declared, top=cell, *extra):
    return checked(capsys, tmp_path, arrays, declared, top, *extra)[0]


def failed(capsys, gds_path, schematic, top=cell, *extra):
    code, figures, errors, _ = run(capsys, gds_path, schematic, top, *extra)
    assert code != 0
    assert figures == {}
    assert errors.startswith("layout check:")
    return errors


clean_figures = {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 0}


# Figures

def test_clean_array(capsys, tmp_path):
    figures, notes = checked(capsys, tmp_path, [cases.Array(cases.clean)], [cases.clean])
    assert figures == clean_figures
    assert notes == ["resarray_timing (/): 12 units at (-1.000, -5.430), 8 active in 2 strings, "
                     "4 dummies (schematic 4), 0 out of order"]


def test_clean_array_with_its_extraction(capsys, tmp_path):
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    extracted = cases.write_extracted(tmp_path / "extracted.spice", cases.clean)
    code, figures, errors, _ = run(capsys, gds_path, schematic, cell, "--extracted", str(extracted))
    assert code == 0, errors
    assert figures == clean_figures


def test_units_read_with_their_kind_width_and_nets(tmp_path):
    gds_path = cases.write_gds(tmp_path / "array.gds", [cases.Array(cases.clean)])
    units, names = gds.read_units(gds_path, cell, kit)
    assert Counter(unit.size for unit in units) == {("rppd", 2.0, 10.0): 8, ("rhigh", 1.0, 10.0): 4}
    dummies = [unit for unit in units if unit.dummy]
    assert len(dummies) == 4
    assert all(names[unit.terminals[0]] == {"VSS"} for unit in dummies)


def test_swapped_pair(capsys, tmp_path):
    # The rhigh units of R and T in the top row change places
    swapped = ["dBbAad", "daBbAd"]
    figures, notes = checked(capsys, tmp_path, [cases.Array(swapped)], [cases.clean])
    assert figures == {"arrays_checked": 1, "centroid_faults": 4, "dummy_mismatch": 0}
    assert "  out of order: rhigh 1x10 of string RN-RP at (8.400, 11.860)" in notes
    assert "  out of order: rhigh 1x10 of string TN-TP at (2.800, 11.860)" in notes


def test_dropped_dummy(capsys, tmp_path):
    figures, notes = checked(capsys, tmp_path, [cases.Array(["dAbBa.", "daBbAd"])], [cases.clean])
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 1}
    assert "  3 dummies of rppd 2x10 where the schematic has 4" in notes


def test_extra_dummy(capsys, tmp_path):
    figures = figures_of(capsys, tmp_path, [cases.Array(["dAbBadd", "daBbAd"])], [cases.clean])
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 1}


def test_dummies_on_a_ring_left_unstrapped(capsys, tmp_path):
    figures = figures_of(capsys, tmp_path, [cases.Array(cases.clean, strapped=False)], [cases.clean])
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 4}


def test_dummy_shorted_on_a_string_port(capsys, tmp_path):
    figures, notes = checked(capsys, tmp_path, [cases.Array(["nAbBad", "daBbAd"])], [cases.clean])
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 1}
    assert any("shorted on RN, which does not reach the ring: rppd 2x10" in note for note in notes)


@pytest.mark.parametrize("drawn, faults", [
    # Both rhigh units of R drawn as rppd 2 um wide, which keeps the order symmetric
    ({(0, 1): "rppd", (1, 4): "rppd"}, 2),
    # One rppd of T drawn as rhigh
    ({(0, 2): "rhigh"}, 4),
])
def test_units_of_another_kind(capsys, tmp_path, drawn, faults):
    figures = figures_of(capsys, tmp_path, [cases.Array(cases.clean, drawn=drawn)], [cases.clean])
    assert figures == {"arrays_checked": 1, "centroid_faults": faults, "dummy_mismatch": 0}


@pytest.mark.parametrize("width, faults, mismatch", [("2e-6", 0, 0), ("1.99e-6", 4, 8), ("2.01e-6", 4, 8)])
def test_width_from_the_instance(capsys, tmp_path, width, faults, mismatch):
    # Every rppd of the schematic takes the width given and the layout keeps 2 um. Each string
    # then has a size the layout lacks and one the schematic lacks, and so do the four dummies.
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    text = schematic.read_text()
    schematic.write_text(text.replace(" rppd w=2e-6 ", f" rppd w={width} "))
    code, figures, errors, _ = run(capsys, gds_path, schematic)
    assert code == 0, errors
    assert figures == {"arrays_checked": 1, "centroid_faults": faults, "dummy_mismatch": mismatch}


@pytest.mark.parametrize("old, new", [
    (" w=2e-6 l=10e-6 ", " w=2u l=10u "),
    (" w=2e-6 l=10e-6 ", " w=2.0U l=0.01m "),
    (" w=2e-6 l=10e-6 ", " w={unit_w} l={2*unit_l} "),
])
def test_schematic_sizes_in_metres(capsys, tmp_path, old, new):
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    text = schematic.read_text().replace(old, new)
    text = text.replace(".subckt resarray_timing RP RN TP TN VSS",
                        ".subckt resarray_timing RP RN TP TN VSS unit_w=2e-6 unit_l=5u")
    schematic.write_text(text)
    code, figures, errors, _ = run(capsys, gds_path, schematic)
    assert code == 0, errors
    assert figures == clean_figures


def test_command_entry(tmp_path):
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    extracted = cases.write_extracted(tmp_path / "extracted.spice", cases.clean)
    result = subprocess.run(
        [sys.executable, "-m", "hadtick.check.layout", "--kit", "sg13g2", "--gds", str(gds_path), "--cell", cell,
         "--schematic", str(schematic), "--extracted", str(extracted)],
        capture_output=True, text=True, cwd=root, env={**os.environ, "PYTHONPATH": str(root)},
    )
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("#")]
    assert lines == ["arrays_checked = 1", "centroid_faults = 0", "dummy_mismatch = 0"]


# Schematics the check cannot read

@pytest.mark.parametrize("old, new, message", [
    ("XR3 TP T1 VSS rppd w=2e-6 l=10e-6 m=1 b=0", "XR3 TP T1 VSS rppd w=2e-6 l=10e-6 m=1 b=1", "bends"),
    ("XR3 TP T1 VSS rppd w=2e-6 l=10e-6 m=1 b=0", "XR3 TP T1 VSS rppd l=10e-6 m=1 b=0", "has no W"),
    ("XR3 TP T1 VSS rppd w=2e-6 l=10e-6 m=1 b=0", "XR3 TP T1 VSS rppd w=2x l=10e-6 m=1 b=0", "cannot"),
    ("XR3 TP T1 VSS rppd w=2e-6 l=10e-6 m=1 b=0", "XR3 TP T1 rppd w=2e-6 l=10e-6 m=1 b=0", "expected 3"),
    ("XR3 TP T1 VSS rppd w=2e-6 l=10e-6 m=1 b=0", "XR3 TP T1 VSS rppd_hv w=2e-6 l=10e-6 m=1 b=0",
     "which the check cannot read"),
    ("XR3 TP T1 VSS rppd w=2e-6 l=10e-6 m=1 b=0", "RR3 TP T1 rppd w=2e-6 l=10e-6", "without an X prefix"),
])
def test_garbled_schematic(capsys, tmp_path, old, new, message):
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    text = schematic.read_text()
    assert old in text
    schematic.write_text(text.replace(old, new))
    assert message in failed(capsys, gds_path, schematic)


def test_sky130_sizes_take_no_suffix(tmp_path):
    # SKY130's models take um, so a suffix there stays an error rather than a tiny size
    path = tmp_path / "one.spice"
    path.write_text(".subckt one A B VSS\nXR1 A m VSS sky130_fd_pr__res_high_po w=1.41u L=10\n"
                    "XR2 m B VSS sky130_fd_pr__res_high_po w=1.41 L=10\n.ends\n.end\n")
    with pytest.raises(CheckError, match="cannot read the value"):
        netlist.declared_arrays(netlist.read(path), "one", load("sky130"), path=path)


# Cross check with Magic's extraction

def extracted_units():
    return [Unit("rhigh", 1.0, 20.0, ("a", "b")), Unit("rppd", 2.0, 10.0, ("b", "c")),
            Unit("rppd", 2.0, 10.0, ("v", "v"))]


EXTRACTED = ("* NGSPICE file created from top.ext - technology: ihp-sg13g2\n\n.subckt top A C V\n"
             "X0 A b V rhigh l=20u w=1u b=0 postsim=1\n"
             "X1 b C V rppd l=10u w=2u\n"
             "X2 V V V rppd l=10u w=2u b=0 postsim=1\n"
             "R0 A A__1 0.5\nC0 A V 1e-15\n.ends\n")


def cross_check(tmp_path, text, units=None):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return layout.cross_check(extracted_units() if units is None else units, path, kit)


def test_cross_check_matches_the_extracted_netlist(tmp_path):
    assert cross_check(tmp_path, EXTRACTED) == Counter({("rhigh", 1.0, 20.0): 1, ("rppd", 2.0, 10.0): 2})


def test_cross_check_of_real_pcell_lines(tmp_path):
    # Lines as Magic 8.3 wrote them from a flattened cell of SG13_dev PCells
    text = (".subckt topflat\n"
            "X0 a_8000_2000# a_8000_n70# ptap1_0.sub rsil l=10u w=1u\n"
            "X1 a_4000_2000# a_4000_n86# ptap1_0.sub rhigh l=10u w=1u\n"
            "X2 c1_28000_0# m5_27880_n120# cap_cmim l=6.99u w=6.99u\n"
            "X3 a_12094_0# a_12068_n36# a_12000_0# ptap1_0.sub sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p "
            "ps=2.68u w=1u l=0.13u\n"
            "X5 a_0_2000# a_0_n86# ptap1_0.sub rppd l=10u w=1u\n.ends\n")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    units = [Unit("rsil", 1.0, 10.0, ("a", "b")), Unit("rhigh", 1.0, 10.0, ("c", "d")),
             Unit("rppd", 1.0, 10.0, ("e", "f")), Unit("cap_cmim", 6.99, 6.99, ("g", "h"), capacitor=True)]
    transistors = [pairs.Transistor("sg13_lv_nmos", 1.0, 0.13, "g", ("s", "d"), "b")]
    assert layout.cross_check(units, path, kit, transistors) == Counter({
        ("rsil", 1.0, 10.0): 1, ("rhigh", 1.0, 10.0): 1, ("rppd", 1.0, 10.0): 1,
        ("cap_cmim", 6.99, 6.99): 1, ("sg13_lv_nmos", 1.0, 0.13): 1,
    })


@pytest.mark.parametrize("old, new", [
    ("l=10u w=2u\n", "l=10 w=2u\n"),
    ("l=10u w=2u\n", "l=10u w=\n"),
    ("l=10u w=2u\n", "l=10u\n"),
    ("l=10u w=2u\n", "l=10u w=2u w=2u\n"),
    ("l=10u w=2u\n", "l=10u w=2n\n"),
    ("l=10u w=2u\n", "l=10u w=2u m=2\n"),
    ("l=10u w=2u\n", "l=10u w=2u b=1\n"),
    ("l=10u w=2u\n", "l=10u w=2u nf=1\n"),
    ("l=10u w=2u\n", "l=10u\n+ w=2u\n"),
    ("X1 b C V rppd", "X1 b C rppd"),
    ("X1 b C V rppd", "X1 b C V x rppd"),
])
def test_cross_check_refuses_a_garbled_resistor_line(tmp_path, old, new):
    text = EXTRACTED.replace(old, new, 1)
    assert text != EXTRACTED
    with pytest.raises(CheckError, match="cannot read the poly resistor"):
        cross_check(tmp_path, text)


@pytest.mark.parametrize("line", [
    "X3 b C V rppd_hv l=10u w=2u\n",
    "X3 b C V Rparasitic l=10u w=2u\n",
])
def test_cross_check_refuses_an_unknown_resistor_line(tmp_path, line):
    with pytest.raises(CheckError, match="cannot read the poly resistor"):
        cross_check(tmp_path, EXTRACTED.replace("R0 A", line + "R0 A"))


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("X2 V V V rppd l=10u w=2u b=0 postsim=1\n", ""),
    EXTRACTED.replace("X1 b C V rppd l=10u w=2u", "X1 b C V rppd l=10u w=1.99u"),
    EXTRACTED.replace("X1 b C V rppd l=10u w=2u", "X1 b C V rppd l=10.01u w=2u"),
    EXTRACTED.replace("X1 b C V rppd", "X1 b C V rsil"),
    EXTRACTED.replace("R0 A", "X3 A C V rsil l=10u w=2u\nR0 A"),
    "",
])
def test_cross_check_refuses_a_different_netlist(tmp_path, text):
    with pytest.raises(CheckError, match="the GDS reads as"):
        cross_check(tmp_path, text)


def test_cross_check_refuses_a_hierarchical_netlist(tmp_path):
    text = ".subckt rppd sub\nX0 a b sub rppd l=10u w=2u\n.ends\n.subckt top\nXrppd_0 V rppd\n.ends\n"
    with pytest.raises(CheckError, match="must be flat"):
        cross_check(tmp_path, text, [Unit("rppd", 2.0, 10.0, ("a", "b"))])


def test_garbled_extraction_through_the_command(capsys, tmp_path):
    gds_path, schematic = build(tmp_path, [cases.Array(cases.clean)], [cases.clean])
    extracted = cases.write_extracted(tmp_path / "extracted.spice", cases.clean)
    text = extracted.read_text()
    extracted.write_text(text.replace(" l=10u w=2u ", " l=10u w=2 ", 1))
    assert "cannot read the poly resistor" in failed(capsys, gds_path, schematic, cell, "--extracted", str(extracted))


# Resistor kinds from the layers over the body

def test_kinds_of_the_kit_pcells(tmp_path):
    # rppd and rhigh, drawn by the SG13_dev PCells, as the kit draws them
    assert shutil.which("klayout"), "klayout is not installed"
    script = tmp_path / "draw.py"
    gds_path = tmp_path / "pcells.gds"
    script.write_text(
        "import pya\n"
        "layout = pya.Layout()\n"
        "layout.dbu = 0.001\n"
        "top = layout.create_cell('top')\n"
        "for index, (name, w, l) in enumerate([('rppd', '1u', '10u'), ('rhigh', '2u', '5u'), ('rsil', '1u', '4u')]):\n"
        "    cell = layout.create_cell(name, 'SG13_dev', {'w': w, 'l': l, 'b': 0})\n"
        "    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(index * 20000, 0)))\n"
        f"layout.write({str(gds_path)!r})\n")
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                            env={**os.environ, **kit.environment}, stdin=subprocess.DEVNULL)
    assert result.returncode == 0 and gds_path.is_file(), result.stdout + result.stderr
    units, _ = gds.read_units(gds_path, "top", kit)
    assert sorted(unit.size for unit in units) == [("rhigh", 2.0, 5.0), ("rppd", 1.0, 10.0), ("rsil", 1.0, 4.0)]
    assert all(not unit.shorted for unit in units)


def lone_unit(path, layers_over, partial=None):
    """One rppd-sized unit with the given layers over its whole body, and one over half of it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("one")
    unit = cases.unit_cell(layout, "rsil", 10.0)
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans()))
    for name in layers_over:
        top.shapes(layout.layer(*kit.layers[name])).insert(db.DBox(-1.0, -6.0, 1.0, 6.0))
    if partial:
        top.shapes(layout.layer(*kit.layers[partial])).insert(db.DBox(-1.0, 0.0, 1.0, 6.0))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("over, kind", [
    ((), "rsil"),
    (("pSD", "SalBlock"), "rppd"),
    (("pSD", "nSD", "SalBlock"), "rhigh"),
])
def test_body_kinds(tmp_path, over, kind):
    units, _ = gds.read_units(lone_unit(tmp_path / "one.gds", over), "one", kit)
    assert [unit.kind for unit in units] == [kind]


@pytest.mark.parametrize("over, partial, message", [
    (("nSD", "SalBlock"), None, "which is no resistor of the kit"),
    (("pSD",), None, "which is no resistor of the kit"),
    (("SalBlock",), None, "which is no resistor of the kit"),
    (("SalBlock",), "pSD", "only partly under pSD"),
    (("pSD", "SalBlock"), "nSD", "only partly under nSD"),
])
def test_body_under_no_kind(tmp_path, over, partial, message):
    with pytest.raises(CheckError, match=message):
        gds.read_units(lone_unit(tmp_path / "one.gds", over, partial), "one", kit)


# Transistors

def transistor(layout, top, x, kind, thick=False):
    """A one-finger transistor 1 um wide and 0.13 um long as the SG13_dev PCells draw it, its
    source, drain and gate each carried out on Metal1."""
    layer = {key: layout.layer(*kit.layers[key]) for key in kit.layers}

    def box(name, left, bottom, right, top_edge):
        top.shapes(layer[name]).insert(db.DBox(x + left, bottom, x + right, top_edge))

    box("Activ", 0.0, 0.0, 0.81, 1.0)
    box("GatPoly", 0.34, -0.18, 0.47, 1.5)
    box("GatPoly", 0.25, 1.3, 0.56, 1.6)
    box("Cont", 0.33, 1.37, 0.48, 1.53)
    box("Metal1", 0.25, 1.32, 0.56, 1.58)
    for left in (0.07, 0.58):
        box("Cont", left, 0.42, left + 0.16, 0.58)
        box("Metal1", left, 0.0, left + 0.16, 1.0)
    if kind == "p":
        box("pSD", -0.18, -0.3, 0.99, 1.3)
        box("NWell", -0.31, -0.31, 1.12, 1.31)
    if thick:
        box("ThickGateOx", -0.3, -0.4, 1.1, 1.4)


def transistors_in(path, kinds):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    for index, (kind, thick) in enumerate(kinds):
        transistor(layout, top, index * 5.0, kind, thick)
    layout.write(str(path))
    return pairs.transistors_of(gds.read(path, "pair", kit))


def test_transistors_of_both_polarities(tmp_path):
    found = transistors_in(tmp_path / "pair.gds", [("n", False), ("p", False)])
    assert sorted(unit.size for unit in found) == [("sg13_lv_nmos", 1.0, 0.13), ("sg13_lv_pmos", 1.0, 0.13)]
    for unit in found:
        # Activ under the gate joins neither side to the other
        assert unit.diffusions[0] != unit.diffusions[1]
        assert unit.gate not in unit.diffusions


def test_thick_oxide_gate_is_no_transistor_the_check_reads(tmp_path):
    with pytest.raises(CheckError, match="no transistor that the check reads"):
        transistors_in(tmp_path / "pair.gds", [("n", False), ("n", True)])


def test_gate_partly_under_psd(tmp_path):
    path = tmp_path / "pair.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    transistor(layout, top, 0.0, "n")
    top.shapes(layout.layer(*kit.layers["pSD"])).insert(db.DBox(0.0, 0.5, 0.81, 1.3))
    layout.write(str(path))
    with pytest.raises(CheckError, match="only partly under pSD"):
        gds.read(path, "pair", kit)


@pytest.mark.parametrize("line, size", [
    ("XM1 D G S VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1", ("sg13_lv_nmos", 1.0, 0.13)),
    ("XM1 D G S VSS sg13_lv_nmos w=2e-6 l=0.13e-6 ng=2 m=1", ("sg13_lv_nmos", 1.0, 0.13)),
])
def test_schematic_transistors_in_metres(tmp_path, line, size):
    path = tmp_path / "one.spice"
    path.write_text(f".subckt one D G S VSS\n{line}\n.ends\n.end\n")
    units = netlist.declared_transistors(netlist.read(path), "one", kit, path=path)
    assert {unit.size for unit in units} == {size}
    assert len(units) == int(line.split("ng=")[1][0])


def test_schematic_thick_oxide_transistor_fails(tmp_path):
    path = tmp_path / "one.spice"
    path.write_text(".subckt one D G S VSS\nXM1 D G S VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1\n.ends\n.end\n")
    with pytest.raises(CheckError, match="which the check cannot read"):
        netlist.declared_transistors(netlist.read(path), "one", kit, path=path)
