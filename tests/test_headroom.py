from pathlib import Path

import pytest

from hadtick.kit import load
from hadtick.sizing import headroom, models

root = Path(__file__).resolve().parent.parent
cases = root / "tests" / "cases"
kit = load("sky130")
pair_netlist = cases / "diffpair_cmp.spice"
mirror_netlist = cases / "mirror_tree.spice"
extracted_mirror = cases / "mirror_tree_extracted.spice"
point = headroom.header(kit, headroom.corner, headroom.temperature, headroom.supply)


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def output(values):
    """ngspice's lines for devices given as name: (vds, vgs, vdsat)."""
    return "\n".join(f"headroom {name.lower()} vds {vds} vgs {vgs} vdsat {vdsat}"
                     for name, (vds, vgs, vdsat) in values.items())


def one_device(tmp_path):
    text = ".subckt diffpair_cmp INP INN DP DN S B\nXM1 DP INP S B sky130_fd_pr__pfet_01v8_lvt L=5 W=8\n.ends\n"
    return headroom.read_cell(write(tmp_path, text), "diffpair_cmp", kit)


# Netlists

def test_pair_devices():
    cell = headroom.read_cell(pair_netlist, "diffpair_cmp", kit)
    assert len(cell.devices) == 10
    assert sum(device.dummy for device in cell.devices) == 2
    assert cell.stacks == ()
    assert cell.pins == ("inp", "inn", "dp", "dn", "s", "b")


def test_mirror_stacks_in_both_forms():
    schematic = headroom.read_cell(mirror_netlist, "mirror_tree", kit)
    extracted = headroom.read_cell(extracted_mirror, "mirror_tree", kit)
    for cell in (schematic, extracted):
        assert len(cell.devices) == 38
        assert sum(device.dummy for device in cell.devices) == 2
        assert len(cell.stacks) == 12
        assert all(len(stack) == 3 for stack in cell.stacks)


@pytest.mark.parametrize("line, message", [
    ("XM1 DP INP S B sky130_fd_pr__pfet_01v8_lvt L=5 W=8 'open", "unclosed"),
    ("%%% DP INP", "cannot read"),
    ("XM1 DP INP S sky130_fd_pr__pfet_01v8_lvt L=5 W=8", "3 terminals"),
    ("XM1 DP INP S B sky130_fd_pr__pfet_nokit L=5 W=8", "not a MOS device"),
    ("XM1 DP INP S B", "not a MOS device"),
    ("D1 DP B sky130_fd_pr__diode_pw2nd_05v5", "neither a MOS device"),
    ("MM1 DP INP S B plowvt_model L=5 W=8", "neither a MOS device"),
    (".unknown card", "unknown card"),
])
def test_garbled_or_foreign_lines_fail(tmp_path, line, message):
    text = f".subckt diffpair_cmp INP INN DP DN S B\nXM2 DN INN S B sky130_fd_pr__pfet_01v8_lvt L=5 W=8\n{line}\n.ends\n"
    with pytest.raises(headroom.HeadroomError, match=message):
        headroom.read_cell(write(tmp_path, text), "diffpair_cmp", kit)


def test_missing_netlist_cell_or_devices(tmp_path):
    with pytest.raises(headroom.HeadroomError, match="does not exist"):
        headroom.read_cell(tmp_path / "absent.spice", "diffpair_cmp", kit)
    with pytest.raises(headroom.HeadroomError, match="no .subckt diffpair_cmp"):
        headroom.read_cell(mirror_netlist, "diffpair_cmp", kit)
    empty = write(tmp_path, ".subckt diffpair_cmp INP INN DP DN S B\nR1 DP DN 100\n.ends\n")
    with pytest.raises(headroom.HeadroomError, match="no MOS device"):
        headroom.read_cell(empty, "diffpair_cmp", kit)


def test_ports_out_of_order_fail(tmp_path):
    # The bench connects by position, so INN first would swap the inputs unseen
    text = ".subckt diffpair_cmp INN INP DP DN S B\nXM1 DP INP S B sky130_fd_pr__pfet_01v8_lvt L=5 W=8\n.ends\n"
    with pytest.raises(headroom.HeadroomError, match="ports INN INP"):
        headroom.read_cell(write(tmp_path, text), "diffpair_cmp", kit)


def test_a_loop_of_series_gates_fails(tmp_path):
    text = (".subckt mirror_tree VDD G P A B T C\n"
            "X1 n1 G n2 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=8\n"
            "X2 n2 G n3 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=8\n"
            "X3 n3 G n1 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=8\n.ends\n")
    with pytest.raises(headroom.HeadroomError, match="loop"):
        headroom.read_cell(write(tmp_path, text), "mirror_tree", kit)


def test_a_net_with_a_third_terminal_is_no_stack(tmp_path):
    # n1 also reaches a third device, so the two gates above it are judged on their own
    text = (".subckt mirror_tree VDD G P A B T C\n"
            "X1 n1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=8\n"
            "X2 P G n1 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=8\n"
            "X3 A G n1 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=8\n.ends\n")
    assert headroom.read_cell(write(tmp_path, text), "mirror_tree", kit).stacks == ()


# ngspice's output

def test_every_value_is_read_once(tmp_path):
    cell = one_device(tmp_path)
    values = headroom.parse(output({"XM1": (0.49, 0.52, 0.07)}), cell)
    assert values == {"XM1": {"vds": 0.49, "vgs": 0.52, "vdsat": 0.07}}


@pytest.mark.parametrize("text, message", [
    ("", "no values for XM1"),
    ("headroom xm1 vds  vgs 0.5 vdsat 0.07", "can't read"),
    ("headroom xm1 vds 0.49 vgs 0.5 vdsat nan", "vdsat of XM1"),
    ("headroom xm1 vds 0.49 vgs 0.5 vdsat 0.07\nheadroom xm1 vds 0.49 vgs 0.5 vdsat 0.07", "unexpected device"),
    ("headroom xm9 vds 0.49 vgs 0.5 vdsat 0.07", "unexpected device"),
    ("Error: no such device or model name m.xdut.xm1\nheadroom xm1 vds 0.49 vgs 0.5 vdsat 0.07", "no such device"),
    ("doAnalyses: TRAN:  Timestep too small\nop simulation(s) aborted", "aborted"),
])
def test_missing_or_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(headroom.HeadroomError, match=message):
        headroom.parse(text, one_device(tmp_path))


def test_just_under_and_just_over_zero(tmp_path):
    cell = one_device(tmp_path)
    under = headroom.margins(cell, headroom.parse(output({"XM1": (0.1, 0.5, 0.1001)}), cell))
    assert headroom.least(under).margin == pytest.approx(-1e-4)
    assert "NOT MET" in headroom.table(cell, under, "a test point")
    over = headroom.margins(cell, headroom.parse(output({"XM1": (0.1001, 0.5, 0.1)}), cell))
    assert headroom.least(over).margin == pytest.approx(1e-4)
    assert ", met" in headroom.table(cell, over, "a test point")


def test_least_of_two_in_both_orders():
    rows = [headroom.Margin("XM1", "active", 0.40, 0.10), headroom.Margin("XM2", "active", 0.35, 0.10),
            headroom.Margin("XM3", "stack", 0.05, 0.25), headroom.Margin("XMdummy1", "dummy", 0.0, 0.03)]
    assert headroom.least(rows).device == "XM2"
    assert headroom.least(rows[::-1]).device == "XM2"


def test_nothing_judged_fails():
    rows = [headroom.Margin("XM3", "stack", 0.05, 0.25), headroom.Margin("XMdummy1", "dummy", 0.0, 0.03)]
    with pytest.raises(headroom.HeadroomError, match="no device is judged"):
        headroom.least(rows)


def test_stack_drain_end_from_either_orientation(tmp_path):
    # pMOS stack VDD > n1 > out with its gate at 0: drain end is the device on out, whichever
    # way round the netlist names its drain and source
    text = (".subckt mirror_tree VDD G P A B T C\n"
            "X1 n1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=8\n"
            "X2 n1 G P VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=8\n.ends\n")
    cell = headroom.read_cell(write(tmp_path, text), "mirror_tree", kit)
    assert cell.stacks == (("X1", "X2"),)
    # v(VDD) = 1.8, v(n1) = 1.75, v(P) = 0.35, v(G) = 0.8, values as type * (v(d) - v(s))
    values = {"X1": {"vds": 0.05, "vgs": 1.0, "vdsat": 0.25}, "X2": {"vds": -1.4, "vgs": -0.45, "vdsat": 0.16}}
    assert headroom.roles(cell, values) == {"X1": "stack", "X2": "active"}


# Simulations

def test_pair_and_mirror_at_the_headroom_point(tmp_path):
    pair = headroom.read_cell(pair_netlist, "diffpair_cmp", kit)
    rows = headroom.simulate(pair, [pair_netlist], point, tmp_path / "pair", kit)
    assert [row.role for row in rows].count("active") == 8
    assert 0.3 < headroom.least(rows).margin < 0.6

    mirror = headroom.read_cell(mirror_netlist, "mirror_tree", kit)
    rows = headroom.simulate(mirror, [mirror_netlist, pair_netlist], point, tmp_path / "mirror", kit)
    roles = [row.role for row in rows]
    assert (roles.count("active"), roles.count("stack"), roles.count("dummy")) == (12, 24, 2)
    # The stack's upper gates sit below |vdsat|, as a long device's source end does
    assert all(row.margin < 0 for row in rows if row.role == "stack")
    assert headroom.least(rows).device.startswith("XMC")


def test_drains_near_the_source_go_below_zero(tmp_path, monkeypatch):
    # With the drains at 0.95 V the units keep some 40 mV against about 70 mV of vdsat
    monkeypatch.setattr(headroom, "pair_drain", 0.95)
    pair = headroom.read_cell(pair_netlist, "diffpair_cmp", kit)
    rows = headroom.simulate(pair, [pair_netlist], point, tmp_path, kit)
    assert -0.05 < headroom.least(rows).margin < 0
    assert "NOT MET" in headroom.table(pair, rows, "drains at 0.95 V")


def test_extracted_form_gives_the_same_margin(tmp_path):
    schematic = headroom.read_cell(mirror_netlist, "mirror_tree", kit)
    extracted = headroom.read_cell(extracted_mirror, "mirror_tree", kit)
    first = headroom.simulate(schematic, [mirror_netlist, pair_netlist], point, tmp_path / "schematic", kit)
    second = headroom.simulate(extracted, [extracted_mirror, pair_netlist], point, tmp_path / "extracted", kit)
    assert [row.role for row in second].count("active") == 12
    assert headroom.least(second).margin == pytest.approx(headroom.least(first).margin, abs=2e-3)


def test_failed_simulation_fails(tmp_path):
    cell = headroom.read_cell(pair_netlist, "diffpair_cmp", kit)
    broken = point + '.include "/nonexistent/models.spice"\n'
    with pytest.raises(headroom.HeadroomError):
        headroom.simulate(cell, [pair_netlist], broken, tmp_path, kit)


def test_command_prints_the_figure(tmp_path, capsys):
    header = write(tmp_path, point, "header.spice")
    status = headroom.main(["--kit", "sky130", "--cell", "diffpair_cmp", "--netlist", str(pair_netlist),
                            "--header", str(header), "--out", str(tmp_path / "run")])
    assert status == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("least_margin_mv = ")]
    assert len(lines) == 1
    assert 300 < float(lines[0].split("=")[1]) < 600


@pytest.mark.parametrize("arguments", [
    ["--cell", "diffpair_cmp", "--netlist", "/nonexistent/diffpair_cmp.spice"],
    ["--cell", "diffpair_cmp", "--netlist", str(pair_netlist), "--header", "/nonexistent/header.spice"],
    ["--cell", "mirror_tree", "--netlist", str(mirror_netlist), "--pair", "/nonexistent/diffpair_cmp.spice"],
    ["--cell", "diffpair_cmp"],
    ["--netlists", "/nonexistent"],
])
def test_command_fails_without_its_inputs(tmp_path, arguments, capsys):
    assert headroom.main(["--kit", "sky130", *arguments, "--out", str(tmp_path)]) == 1
    assert "headroom: error:" in capsys.readouterr().err


def test_unknown_kit_fails(tmp_path, capsys):
    assert headroom.main(["--kit", "nokit", "--out", str(tmp_path)]) == 1


# Models

def test_section_of_the_library(tmp_path):
    text = models.section(kit, "tt_mm")
    assert ".param MC_MM_SWITCH=1" in text
    assert text.count(".include") == 13
    with pytest.raises(ValueError, match="no section"):
        models.section(kit, "nokit")


@pytest.mark.parametrize("body, message", [
    (".lib tt\n.include a.spice\n", "no .endl"),
    (".lib tt\n.option scale=1u\n.endl tt\n", "can't read"),
    (".lib tt\n.param x=1\n.endl tt\n", "includes no model"),
])
def test_section_refuses_what_it_cannot_read(tmp_path, body, message):
    library = write(tmp_path, body, "sky130.lib.spice")
    moved = type("Kit", (), {"library_combined": library})
    with pytest.raises(ValueError, match=message):
        models.section(moved, "tt")
