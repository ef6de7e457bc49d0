import json
import re
import types

import pytest

from hadtick.kit import cut, cut_rules, device, load, metal, metal_rules, spiceinit, tap
from hadtick.kit import sg13g2, sky130


@pytest.fixture(params=["sky130", "sg13g2"])
def kit(request):
    return load(request.param)


def technology():
    return json.loads(sg13g2.tech_json.read_text())["techParams"]


def test_load_gives_the_module():
    assert load("sky130") is sky130
    assert load("sg13g2") is sg13g2


def test_unknown_kit_is_refused():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        load("nokit")


def test_each_kit_says_how_it_draws_devices():
    assert sky130.generator == "magic"
    assert sg13g2.generator == "pcell"


@pytest.mark.parametrize("name, index, layer", [
    ("sky130", 0, "li1"), ("sky130", 1, "met1"), ("sky130", 5, "met5"),
    ("sg13g2", 0, "Metal1"), ("sg13g2", 4, "Metal5"), ("sg13g2", 5, "TopMetal1"),
])
def test_metal_by_index(name, index, layer):
    assert metal(load(name), index) == layer


@pytest.mark.parametrize("index", [-1, 6, 1.0, True, "1", None])
def test_metal_out_of_range_is_refused(kit, index):
    with pytest.raises(ValueError, match=f"{kit.name} has metals 0 to 5"):
        metal(kit, index)


@pytest.mark.parametrize("name, lower, layer", [
    ("sky130", 0, "mcon"), ("sky130", 1, "via"), ("sky130", 4, "via4"),
    ("sg13g2", 0, "Via1"), ("sg13g2", 3, "Via4"), ("sg13g2", 4, "TopVia1"),
])
def test_cut_between_neighbours(name, lower, layer):
    assert cut(load(name), lower, lower + 1) == layer


@pytest.mark.parametrize("lower, upper", [(0, 2), (1, 0), (2, 2), (3, 5)])
def test_cut_between_metals_that_are_not_neighbours_is_refused(kit, lower, upper):
    with pytest.raises(ValueError, match=f"no single cut joins metals {lower} and {upper}"):
        cut(kit, lower, upper)


@pytest.mark.parametrize("lower, upper", [(5, 6), (-1, 0), (6, 7)])
def test_cut_off_the_stack_is_refused(kit, lower, upper):
    with pytest.raises(ValueError, match="has metals 0 to 5"):
        cut(kit, lower, upper)


def test_every_metal_and_cut_layer_is_drawn_in_the_layer_table(kit):
    for index in range(6):
        assert metal(kit, index) in kit.layers
    for lower in range(5):
        assert cut(kit, lower, lower + 1) in kit.layers
    assert kit.contact in kit.layers and kit.diffusion in kit.layers and kit.well in kit.layers


def test_metal_rules_sky130():
    assert metal_rules(sky130, 1) == {"width": 0.14, "space": 0.14, "area": 0.083}
    assert metal_rules(sky130, 5) == {"width": 1.6, "space": 1.6, "area": 4.0}


def test_metal_rules_sg13g2_come_from_the_technology_file():
    table = technology()
    assert metal_rules(sg13g2, 0) == {"width": 0.16, "space": 0.18, "area": 0.09}
    assert metal_rules(sg13g2, 0)["width"] == table["M1_a"]
    for index in range(1, 5):
        assert metal_rules(sg13g2, index) == {"width": table["Mn_a"], "space": table["Mn_b"], "area": table["Mn_d"]}
    assert metal_rules(sg13g2, 5)["width"] == table["TM1_a"] == 1.64


def test_metal_rules_are_a_copy(kit):
    rules = metal_rules(kit, 1)
    rules["width"] = 99.0
    assert metal_rules(kit, 1)["width"] != 99.0


def test_cut_rules_sky130():
    assert cut_rules(sky130, 1) == {"size": 0.15, "space": 0.17, "below": 0.085, "above": 0.085}


def test_cut_rules_sg13g2_come_from_the_technology_file():
    table = technology()
    via1 = cut_rules(sg13g2, 0)
    assert via1["size"] == table["V1_a"] == 0.19
    assert via1 == {"size": 0.19, "space": 0.22, "below": table["V1_c1"], "above": table["Mn_c1"]}
    for lower in range(1, 4):
        assert cut_rules(sg13g2, lower)["size"] == table["Vn_a"]
    assert cut_rules(sg13g2, 4) == {"size": 0.42, "space": 0.42, "below": table["TV1_c"], "above": table["TV1_d"]}


@pytest.mark.parametrize("lower", [-1, 5])
def test_cut_rules_off_the_stack_are_refused(kit, lower):
    with pytest.raises(ValueError):
        cut_rules(kit, lower)


def test_sg13g2_drawing_rules_equal_the_technology_file():
    table = technology()
    assert sg13g2.rules["grid"] == table["grid"] == 0.005
    assert sg13g2.rules["contact.size"] == table["Cnt_a"] == 0.16
    assert sg13g2.rules["contact.space"] == table["Cnt_b"]
    assert sg13g2.rules["well.tap.enclosure"] == table["NW_e"]
    assert sg13g2.mim["wmin"] == table["Mim_a"] == 1.14
    assert sg13g2.mim["wmax"] ** 2 == pytest.approx(table["Mim_g"])
    assert sg13g2.nmos["wmin"] == float(table["nmos_minW"].rstrip("u"))
    assert sg13g2.nmos["lmin"] == float(table["nmos_minL"].rstrip("u"))
    for kind, limits in sg13g2.resistors.items():
        assert limits["wmin"] == float(table[f"{kind}_minW"].rstrip("u"))
        assert limits["lmin"] == float(table[f"{kind}_minL"].rstrip("u"))


def test_sg13g2_rule_that_is_missing_is_refused():
    with pytest.raises(ValueError, match="no rule Nothing_a"):
        sg13g2.rule("Nothing_a")


def test_rhigh_sheet_matches_the_models():
    corners = (sg13g2.models / "cornerRES.lib").read_text()
    typical = float(re.search(r"rsh_rhigh\s*=\s*([0-9.]+)", corners).group(1))
    assert sg13g2.resistors["rhigh"]["sheet"] == typical


def test_rppd_and_rsil_sheets_match_the_models():
    corners = (sg13g2.models / "cornerRES.lib").read_text()
    for kind in ("rppd", "rsil"):
        typical = float(re.search(rf"rsh_{kind}\s*=\s*([0-9.]+)", corners).group(1))
        assert sg13g2.resistors[kind]["sheet"] == typical


def test_load_rules_of_a_missing_file_is_refused(tmp_path):
    with pytest.raises(ValueError, match="can't read the SG13G2 drawing rules"):
        sg13g2.load_rules(tmp_path / "none.json")


@pytest.mark.parametrize("text", ['{"techParams": {"M1_a": 0.16', "not json", '{"other": {}}', ""])
def test_load_rules_of_a_garbled_file_is_refused(tmp_path, text):
    path = tmp_path / "tech.json"
    path.write_text(text)
    with pytest.raises(ValueError, match="can't read the SG13G2 drawing rules"):
        sg13g2.load_rules(path)


def test_load_rules_keeps_the_numbers_only(tmp_path):
    path = tmp_path / "tech.json"
    path.write_text(json.dumps({"techParams": {"M1_a": 0.16, "rppd_minW": "0.50u", "Cnt_b1_nr": 4}}))
    assert sg13g2.load_rules(path) == {"M1_a": 0.16, "Cnt_b1_nr": 4}


@pytest.mark.parametrize("role, name", [
    ("resistor.negative", "rhigh"), ("resistor.positive", "rppd"), ("mim", "cap_cmim"),
    ("nmos", "sg13_lv_nmos"), ("pmos", "sg13_lv_pmos"),
])
def test_sg13g2_device_by_role(role, name):
    assert device(sg13g2, role) == name


def test_sky130_device_by_role():
    assert device(sky130, "resistor.negative") == "res_xhigh_po"
    assert device(sky130, "pmos_lvt") == "sky130_fd_pr__pfet_01v8_lvt"


def test_role_that_sg13g2_lacks_is_refused():
    with pytest.raises(ValueError, match="sg13g2 has no device for the role 'pmos_lvt'; it has resistor.negative"):
        device(sg13g2, "pmos_lvt")


def test_tap_layers(kit):
    assert tap(kit, "ptap")["well"] is None
    assert tap(kit, "ntap")["well"] == kit.well
    with pytest.raises(ValueError, match="a tap is one of ptap, ntap"):
        tap(kit, "pwell")


@pytest.mark.parametrize("width", [0.5, 0.505, 2.0])
def test_sg13g2_resistor_width_on_grid_and_over_the_least(width):
    assert sg13g2.resistor_device("rppd", width) == "rppd"


@pytest.mark.parametrize("kind, width, message", [
    ("rppd", 0.495, "at least 0.5 um wide"),
    ("rhigh", 0.4, "at least 0.5 um wide"),
    ("rppd", 0.502, "off the 0.005 um grid"),
    ("rsil", 1.0001, "off the 0.005 um grid"),
    ("rxhigh", 1.0, "no resistor 'rxhigh'"),
])
def test_sg13g2_resistor_width_is_refused(kind, width, message):
    with pytest.raises(ValueError, match=message):
        sg13g2.resistor_device(kind, width)


def test_sky130_resistor_comes_in_fixed_widths():
    assert sky130.resistor_device("res_high_po", 0.35) == "sky130_fd_pr__res_high_po_0p35"
    with pytest.raises(ValueError, match="comes in widths"):
        sky130.resistor_device("res_high_po", 0.5)


def test_sky130_resistor_width_read_back_from_the_layout():
    """The layout check reads 0.69 um as 0.6900000000000001 from the extracted netlist."""
    assert sky130.resistor_device("res_high_po", 0.69 + 1e-16) == "sky130_fd_pr__res_high_po_0p69"
    assert sky130.resistor_device("res_high_po", 0.6899995) == "sky130_fd_pr__res_high_po_0p69"
    with pytest.raises(ValueError, match="comes in widths"):
        sky130.resistor_device("res_high_po", 0.69 + 2e-6)
    with pytest.raises(ValueError, match="comes in widths"):
        sky130.resistor_device("res_high_po", 0.69 - 2e-6)


@pytest.mark.parametrize("name, value, snapped", [("sg13g2", 0.1234, 0.125), ("sky130", 1.0026, 1.005)])
def test_snap_onto_the_grid(name, value, snapped):
    assert load(name).snap(value) == snapped


def test_text_layers_are_drawn_layers(kit):
    for layer in kit.text_layers(metal(kit, 1)):
        assert layer in kit.layers


def test_spiceinit_runs_one_thread(kit):
    assert spiceinit(kit).endswith("set num_threads=1\n")


def test_spiceinit_missing_is_refused(tmp_path):
    missing = types.SimpleNamespace(name="sg13g2", spinit=tmp_path / "none")
    with pytest.raises(ValueError, match="no ngspice start-up file for sg13g2"):
        spiceinit(missing)
