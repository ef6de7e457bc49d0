import os
import stat
import types

import klayout.db as db
import pytest

from hadtick.device import pcell
from hadtick.device.pcell import Device, PCellError, check, generate
from hadtick.kit import load, sg13g2

kit = load("sg13g2")


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def layers_of(layout):
    top = layout.top_cell()
    return {(info.layer, info.datatype) for info in layout.layer_infos()
            if not top.bbox_per_layer(layout.layer(info)).empty()}


def contacts(path):
    layout = read(path)
    return layout.top_cell().shapes(layout.layer(6, 0)).size()


# Each drawing starts klayout once, about 2 to 3 s
drawn = [
    (Device("rppd_w1_l10", "rppd", {"w": 1.0, "l": 10.0}),
     {(5, 0), (128, 0), (6, 0), (8, 0), (14, 0), (111, 0)}),
    (Device("rhigh_w05_l5", "rhigh", {"w": 0.5, "l": 5.0}),
     {(5, 0), (128, 0), (6, 0), (8, 0), (14, 0), (7, 0), (111, 0), (28, 0)}),
    (Device("nmos_w1_ng2", "nmos", {"w": 1.0, "l": 0.13, "ng": 2}),
     {(1, 0), (5, 0), (6, 0), (8, 0)}),
    (Device("pmos_w2_ng4", "pmos", {"w": 2.0, "l": 0.5, "ng": 4}),
     {(1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)}),
    (Device("cmim_5", "cmim", {"w": 5.0, "l": 5.0}),
     {(36, 0), (129, 0), (67, 0), (126, 0)}),
    (Device("ptap_default", "ptap1", {}),
     {(1, 0), (6, 0), (8, 0), (14, 0)}),
]


@pytest.mark.parametrize("device, layers", drawn, ids=[device.pcell for device, _ in drawn])
def test_device_is_one_centred_cell_with_its_layers(tmp_path, device, layers):
    path = generate(kit, device, tmp_path)
    assert path == tmp_path / device.name / f"{device.name}.gds"
    layout = read(path)
    assert [cell.name for cell in layout.each_cell()] == [device.name]
    box = layout.top_cell().dbbox()
    assert abs(box.center().x) <= 0.0025 and abs(box.center().y) <= 0.0025
    assert layers <= layers_of(layout)


def test_rppd_body_has_the_asked_size(tmp_path):
    layout = read(generate(kit, Device("rppd_w1_l10", "rppd", {"w": 1.0, "l": 10.0}), tmp_path))
    body = layout.top_cell().dbbox_per_layer(layout.layer(128, 0))
    assert round(body.width(), 3) == 1.0 and round(body.height(), 3) == 10.0
    assert (31, 0) not in layers_of(layout)


def test_run_folder_is_emptied_first(tmp_path):
    stale = tmp_path / "ptap_default" / "stale.gds"
    stale.parent.mkdir()
    stale.write_text("old")
    generate(kit, Device("ptap_default", "ptap1", {}), tmp_path)
    assert not stale.exists()
    assert (tmp_path / "ptap_default" / "klayout.log").exists()


# Traps: one case just past each limit is refused before klayout runs

refused = [
    ("finger under 0.3 um off the 10 nm grid", "nmos", {"w": 0.295, "l": 0.13}, "multiple of 0.01"),
    ("two fingers of 0.295 um", "nmos", {"w": 0.59, "l": 0.13, "ng": 2}, "multiple of 0.01"),
    ("pmos finger of 0.155 um", "pmos", {"w": 0.155, "l": 0.13}, "multiple of 0.01"),
    ("even b with ps of 0.4 um", "rppd", {"w": 0.5, "l": 5.0, "b": 2, "ps": 0.4}, "even b"),
    ("even b with a wide ps", "rppd", {"w": 0.5, "l": 5.0, "b": 4, "ps": 0.9}, "even b"),
    ("rhigh even b with ps of 0.4 um", "rhigh", {"w": 0.5, "l": 5.0, "b": 2, "ps": 0.4}, "even b"),
    ("bend ps just over the merge", "rppd", {"w": 0.5, "l": 5.0, "b": 1, "ps": 0.365}, "notch"),
    ("bend ps just under the notch space", "rhigh", {"w": 0.5, "l": 5.0, "b": 3, "ps": 0.815}, "notch"),
    ("bend ps between the notch spaces", "rhigh", {"w": 0.5, "l": 5.0, "b": 3, "ps": 0.67}, "notch"),
    ("ntap1 narrower than 1 um", "ntap1", {"w": 0.995}, "NBL.a"),
    ("ntap1 wider than 1 um", "ntap1", {"w": 1.005}, "NBL.a"),
    ("ntap1 at its default width", "ntap1", {}, "NBL.a"),
    ("segments closer than the poly space", "rppd",
     {"w": 1.0, "l": 5.0, "NumberOfSegments": 2, "SegmentSpacing": 1.175}, "overlap"),
    ("segments on top of each other", "rsil",
     {"w": 1.0, "l": 5.0, "NumberOfSegments": 3, "SegmentSpacing": 1.0}, "overlap"),
    ("bent segments closer than the poly space", "rppd",
     {"w": 0.5, "l": 5.0, "b": 1, "ps": 0.18, "NumberOfSegments": 2, "SegmentSpacing": 1.355}, "overlap"),
    ("segment implants just apart", "rppd",
     {"w": 1.0, "l": 5.0, "NumberOfSegments": 2, "SegmentSpacing": 1.365}, "notch"),
    ("segment salicide block notch", "rhigh",
     {"w": 1.0, "l": 5.0, "NumberOfSegments": 2, "SegmentSpacing": 1.815}, "notch"),
    ("rsil segment notch", "rsil",
     {"w": 1.0, "l": 5.0, "NumberOfSegments": 2, "SegmentSpacing": 1.665}, "notch"),
    ("segments with no spacing", "rppd", {"w": 1.0, "l": 5.0, "NumberOfSegments": 2}, "SegmentSpacing"),
    ("rppd under its width", "rppd", {"w": 0.495, "l": 5.0}, "under the least 0.5"),
    ("rhigh under its length", "rhigh", {"w": 0.5, "l": 0.955}, "under the least 0.96"),
    ("rsil under its length", "rsil", {"w": 0.5, "l": 0.495}, "under the least 0.5"),
    ("ps under its least", "rppd", {"w": 0.5, "l": 5.0, "b": 1, "ps": 0.175}, "under the least 0.18"),
    ("nmos under its width", "nmos", {"w": 0.145, "l": 0.13}, "under the least 0.15"),
    ("pmos under its length", "pmos", {"w": 1.0, "l": 0.125}, "under the least 0.13"),
    ("finger under the least width", "nmos", {"w": 0.28, "l": 0.13, "ng": 2}, "under the least 0.15"),
    ("cmim under its side", "cmim", {"w": 1.135, "l": 5.0}, "under the least 1.14"),
    ("cmim with one row of vias", "cmim", {"w": 5.0, "l": 2.395}, "under the least 2.4"),
    ("cmim over its area", "cmim", {"w": 75.0, "l": 75.005}, "largest MIM area"),
    ("ptap1 under its side", "ptap1", {"w": 0.775}, "under the least 0.78"),
    ("length off the grid", "rppd", {"w": 1.0, "l": 10.002}, "off the 0.005 um grid"),
    ("width off the grid", "nmos", {"w": 1.003, "l": 0.13}, "off the 0.005 um grid"),
    ("finger off the grid", "nmos", {"w": 1.0, "l": 0.13, "ng": 3}, "off the 0.005 um grid"),
    ("segment spacing off the grid", "rppd",
     {"w": 1.0, "l": 5.0, "NumberOfSegments": 2, "SegmentSpacing": 2.001}, "off the 0.005 um grid"),
    ("negative bends", "rppd", {"w": 1.0, "l": 5.0, "b": -1}, "negative"),
    ("no gates", "nmos", {"w": 1.0, "l": 0.13, "ng": 0}, "under 1"),
    ("a parameter the PCell does not take", "rsil", {"w": 1.0, "b": 1}, "unknown parameters b"),
    ("a length as text", "rppd", {"w": "1u"}, "length in um"),
    ("a count as a float", "rppd", {"b": 1.0}, "whole number"),
    ("a count as a bool", "nmos", {"ng": True}, "whole number"),
]


@pytest.mark.parametrize("pcell_name, params, message", [case[1:] for case in refused],
                         ids=[case[0] for case in refused])
def test_trap_is_refused_before_klayout(tmp_path, pcell_name, params, message):
    with pytest.raises(ValueError, match=message):
        generate(kit, Device("trap", pcell_name, params), tmp_path)
    assert not (tmp_path / "trap").exists()


# One case just inside each limit passes the checks

accepted = [
    ("finger of 0.29 um", "nmos", {"w": 0.29, "l": 0.13}),
    ("finger of 0.3 um", "nmos", {"w": 0.3, "l": 0.13}),
    ("finger of 0.305 um", "pmos", {"w": 0.305, "l": 0.13}),
    ("even b with ps under 0.4 um", "rppd", {"w": 0.5, "l": 5.0, "b": 2, "ps": 0.36}),
    ("odd b with a wide ps", "rppd", {"w": 0.5, "l": 5.0, "b": 1, "ps": 0.9}),
    ("bend ps at the merge", "rppd", {"w": 0.5, "l": 5.0, "b": 1, "ps": 0.36}),
    ("bend ps at the notch space", "rhigh", {"w": 0.5, "l": 5.0, "b": 3, "ps": 0.82}),
    ("ntap1 1 um wide", "ntap1", {"w": 1.0, "l": 3.0}),
    ("segments at the poly space", "rppd", {"w": 1.0, "l": 5.0, "NumberOfSegments": 2, "SegmentSpacing": 1.18}),
    ("segment implants merged", "rppd", {"w": 1.0, "l": 5.0, "NumberOfSegments": 2, "SegmentSpacing": 1.36}),
    ("segments past the notch", "rhigh", {"w": 1.0, "l": 5.0, "NumberOfSegments": 2, "SegmentSpacing": 1.82}),
    ("rsil segments past the notch", "rsil", {"w": 1.0, "l": 5.0, "NumberOfSegments": 2, "SegmentSpacing": 1.67}),
    ("rppd at its width", "rppd", {"w": 0.5, "l": 5.0}),
    ("rhigh at its length", "rhigh", {"w": 0.5, "l": 0.96}),
    ("ps at its least", "rppd", {"w": 0.5, "l": 5.0, "b": 1, "ps": 0.18}),
    ("nmos at its least", "nmos", {"w": 0.15, "l": 0.13}),
    ("cmim at two rows of vias", "cmim", {"w": 2.4, "l": 2.4}),
    ("cmim at its area", "cmim", {"w": 75.0, "l": 75.0}),
    ("ptap1 at its side", "ptap1", {"w": 0.78, "l": 0.78}),
]


@pytest.mark.parametrize("pcell_name, params", [case[1:] for case in accepted], ids=[case[0] for case in accepted])
def test_case_inside_the_limits_passes(pcell_name, params):
    check(kit, Device("inside", pcell_name, params))


def test_narrow_finger_on_the_10nm_grid_draws_its_contacts(tmp_path):
    assert contacts(generate(kit, Device("nmos_w029", "nmos", {"w": 0.29, "l": 0.13}), tmp_path)) == 2


def test_even_bends_under_the_limit_draw_whole(tmp_path):
    generate(kit, Device("rppd_b2", "rppd", {"w": 0.5, "l": 5.0, "b": 2, "ps": 0.36}), tmp_path)


def test_segments_at_the_poly_space_draw_whole(tmp_path):
    params = {"w": 1.0, "l": 5.0, "NumberOfSegments": 2, "SegmentSpacing": 1.18}
    layout = read(generate(kit, Device("rppd_two", "rppd", params), tmp_path))
    bodies = layout.top_cell().shapes(layout.layer(128, 0)).size()
    assert bodies == 2


def test_ntap_one_um_wide_draws(tmp_path):
    layout = read(generate(kit, Device("ntap_w1", "ntap1", {"w": 1.0}), tmp_path))
    assert round(layout.top_cell().dbbox_per_layer(layout.layer(1, 0)).width(), 3) == 1.0


def test_kit_that_draws_with_magic_is_refused(tmp_path):
    with pytest.raises(ValueError, match="sky130 does not draw its devices with PCells"):
        generate(load("sky130"), Device("rppd_w1", "rppd", {"w": 1.0}), tmp_path)


def test_device_name_must_be_a_plain_word(tmp_path):
    with pytest.raises(ValueError, match="device name"):
        generate(kit, Device("../rppd", "rppd", {"w": 1.0}), tmp_path)


# Failures at run time

def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PCellError, match=r"rppd_w1: klayout is not on PATH, see .*klayout\.log"):
        generate(kit, Device("rppd_w1", "rppd", {"w": 1.0}), tmp_path)


def test_unknown_pcell_fails(tmp_path):
    with pytest.raises(PCellError, match=r"nothing: .*SG13_dev has no PCell nosuch.*klayout\.log"):
        generate(kit, Device("nothing", "nosuch", {}), tmp_path)


def test_unknown_parameter_of_another_pcell_fails(tmp_path):
    with pytest.raises(PCellError, match="via_stack has no parameter bogus"):
        generate(kit, Device("via", "via_stack", {"bogus": "1"}), tmp_path)


def test_library_that_does_not_load_fails(tmp_path):
    elsewhere = types.SimpleNamespace(**{key: getattr(sg13g2, key) for key in dir(sg13g2) if not key.startswith("__")})
    elsewhere.environment = {**sg13g2.environment, "KLAYOUT_PATH": str(tmp_path / "empty")}
    (tmp_path / "empty").mkdir()
    with pytest.raises(PCellError, match="SG13_dev did not load"):
        generate(elsewhere, Device("rppd_w1", "rppd", {"w": 1.0}), tmp_path)


def test_what_the_pcell_code_prints_fails(tmp_path, monkeypatch):
    # Without our own check the PCell clamps the width, prints it and draws on
    monkeypatch.delitem(pcell.known, "rppd")
    with pytest.raises(PCellError, match="reported a problem"):
        generate(kit, Device("rppd_narrow", "rppd", {"w": 0.2, "l": 5.0}), tmp_path)


def fake_klayout(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "klayout"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def prepared(tmp_path, build):
    layout = db.Layout()
    build(layout)
    path = tmp_path / "prepared.gds"
    layout.write(str(path))
    return path


def test_garbled_output_fails(tmp_path, monkeypatch):
    fake_klayout(tmp_path, monkeypatch, 'printf "not a layout" > "$(basename "$PWD").gds"')
    with pytest.raises(PCellError, match="can't read"):
        generate(kit, Device("rppd_w1", "rppd", {"w": 1.0}), tmp_path)


def test_missing_output_fails(tmp_path, monkeypatch):
    fake_klayout(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(PCellError, match="wrote no rppd_w1.gds"):
        generate(kit, Device("rppd_w1", "rppd", {"w": 1.0}), tmp_path)


def test_nonzero_exit_fails_even_with_output(tmp_path, monkeypatch):
    fake_klayout(tmp_path, monkeypatch, 'printf "x" > "$(basename "$PWD").gds"; exit 1')
    with pytest.raises(PCellError, match=r"exit 1"):
        generate(kit, Device("rppd_w1", "rppd", {"w": 1.0}), tmp_path)


def box_cell(name, box, extra=None):
    def build(layout):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(box)
        if extra:
            layout.create_cell(extra)
    return build


@pytest.mark.parametrize("build, message", [
    (box_cell("other", db.Box(-100, -100, 100, 100)), "not one cell rppd_w1"),
    (box_cell("rppd_w1", db.Box(-100, -100, 100, 100), extra="spare"), "not one cell rppd_w1"),
    (box_cell("rppd_w1", db.Box(0, 0, 200, 200)), "not centred"),
    (box_cell("rppd_w1", db.Box(-103, -100, 103, 100)), "off the grid"),
    (lambda layout: layout.create_cell("rppd_w1"), "is empty"),
], ids=["wrong name", "two cells", "off centre", "off grid", "empty"])
def test_wrong_output_fails(tmp_path, monkeypatch, build, message):
    source = prepared(tmp_path, build)
    fake_klayout(tmp_path, monkeypatch, f'cp "{source}" "$(basename "$PWD").gds"')
    with pytest.raises(PCellError, match=message):
        generate(kit, Device("rppd_w1", "rppd", {"w": 1.0}), tmp_path)


def test_odd_extent_is_centred_to_half_a_step_and_stays_on_grid(tmp_path):
    # A 0.135 um gate makes the device an odd number of grid steps long
    layout = read(generate(kit, Device("nmos_l0135", "nmos", {"w": 1.0, "l": 0.135}), tmp_path))
    box = layout.top_cell().dbbox()
    assert round(box.width() / 0.005) % 2 == 1
    assert abs(box.center().x) == pytest.approx(0.0025)


def test_each_run_has_its_own_temporary_folder(tmp_path, monkeypatch):
    """The kit's library writes and deletes /tmp/NAME_code_pre.py while it loads, and runs side by
    side then lost the library now and then; each run must point TMPDIR into its own folder."""
    fake_klayout(tmp_path, monkeypatch, 'printf "%s" "$TMPDIR" > tmpdir.txt; exit 1')
    with pytest.raises(PCellError):
        generate(kit, Device("rppd_w1", "rppd", {"w": 1.0}), tmp_path)
    folder = tmp_path / "rppd_w1"
    seen = (folder / "tmpdir.txt").read_text()
    assert seen == str(folder / "tmp")
    assert (folder / "tmp").is_dir()
