import math
import tomllib
import types
from pathlib import Path

import pytest

from hadtick.kit import load
from hadtick.sizing import mismatch

root = Path(__file__).resolve().parent.parent
kit = load("sky130")
coefficients = mismatch.read_coefficients(kit)


def sizing():
    return tomllib.loads((root / "hadtick" / "sizing" / "sky130_resmix.toml").read_text())


def strings(table, stretch=1.0):
    """Each string as segments of (kind, w, l, count) branches."""
    units = {name: (unit["kind"], unit["w"], unit["l"] * stretch) for name, unit in table["unit"].items()}
    return {string: [[(*units[branch["unit"]], branch["count"]) for branch in segment]
                     for segment in table["string"][string]] for string in ("T", "R")}


def test_coefficients_are_the_kit_values():
    assert coefficients == mismatch.Coefficients(2000.0, 325.0, 1.0, 0.0464, 0.0206, 0.063)


def test_one_unit_of_each_kind():
    # res_xhigh_po 5.73 x 30.05: weff 5.674, two heads of 188.2 / (5.674 + 1.41), body 2000 * 30.0 / 5.674
    head, body = mismatch.unit_parts("res_xhigh_po", 5.73, 30.05, coefficients)
    assert head == pytest.approx(53.13, abs=0.01)
    assert body == pytest.approx(10571.0, abs=1.0)

    # res_high_po 1.41 x 13.17: weff 1.409, one head of 345.83 / 1.5648, body 325 * 13.417 / 1.409
    head, body = mismatch.unit_parts("res_high_po", 1.41, 13.17, coefficients)
    assert head == pytest.approx(221.0, abs=0.1)
    assert body == pytest.approx(3094.8, abs=0.5)


def test_formulas_agree_with_the_simulated_strings():
    """T and R from the subcircuit equations against the sizing table's libs.tech/combined figures."""
    table = sizing()
    for string in ("T", "R"):
        formula = mismatch.network_sigma(strings(table)[string], coefficients).ohm
        simulated = table["result"][f"{string.lower()}_ohm"]
        assert formula == pytest.approx(simulated, rel=0.01)


def test_long_units_fail_the_resistance_row():
    """Both unit lengths 30 % long put T far outside its row, as the planted fault does in signoff."""
    limits = tomllib.loads((root / "signoff" / "prims_sky130.limits.toml").read_text())
    row = {row["name"]: row for row in limits["spec"]}["resarray_t_ohm"]
    table = sizing()
    def t_ohm(stretch):
        return mismatch.network_sigma(strings(table, stretch)["T"], coefficients).ohm

    assert row["min"] <= t_ohm(1.0) <= row["max"]
    assert t_ohm(1.3) > row["max"]
    assert t_ohm(1.03) > row["max"]


def test_pelgrom_estimate_of_one_unit():
    # A lone res_high_po 1.41 x 13.17: body 2.06 % / sqrt(18.57) and head 6.3 % / sqrt(1.41)
    head, body = mismatch.unit_parts("res_high_po", 1.41, 13.17, coefficients)
    expected = math.hypot(body * 0.0206 / math.sqrt(1.41 * 13.17), head * 0.063 / math.sqrt(1.41))
    estimate = mismatch.string_sigma_pct([("res_high_po", 1.41, 13.17, 1)], coefficients)
    assert estimate == pytest.approx(100 * expected / (head + body), rel=1e-9)
    assert estimate == pytest.approx(0.569, abs=0.001)

    # Four in series average down by two
    four = mismatch.string_sigma_pct([("res_high_po", 1.41, 13.17, 4)], coefficients)
    assert four == pytest.approx(estimate / 2, rel=1e-9)


def test_committed_sizing_meets_the_mismatch_target():
    table = sizing()
    estimate = mismatch.network_sigma(strings(table)["T"], coefficients).sigma_pct
    assert estimate == pytest.approx(table["result"]["t_sigma_estimate_pct"], abs=1e-4)
    assert estimate <= mismatch.target_pct


def test_narrow_xhigh_units_miss_the_target():
    # The landed array's 2.85 um res_xhigh_po units, which the target was set against
    narrow = [("res_xhigh_po", 2.85, 14.89, 6), ("res_high_po", 1.41, 13.13, 54)]
    assert mismatch.string_sigma_pct(narrow, coefficients) == pytest.approx(0.0953, abs=0.0005)
    assert mismatch.string_sigma_pct(narrow, coefficients) > mismatch.target_pct


@pytest.mark.parametrize("units", [[], [("res_high_po", 1.41, 13.17, 0)], [("res_high_po", 1.41, 13.17, 1.5)],
                                   [("res_high_po", 0.0, 13.17, 2)], [("res_generic_po", 1.41, 13.17, 2)]])
def test_unusable_units_fail(units):
    with pytest.raises(ValueError):
        mismatch.string_sigma_pct(units, coefficients)


def test_unknown_kit_and_missing_library(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        mismatch.read_coefficients(types.SimpleNamespace(name="nokit"))
    moved = types.SimpleNamespace(name="sky130", library_combined=tmp_path / "sky130.lib.spice")
    with pytest.raises(ValueError, match="can't read"):
        mismatch.read_coefficients(moved)
    (tmp_path / "continuous").mkdir()
    for name in ("parameters_res_nom.spice", "models_global.spice"):
        (tmp_path / "continuous" / name).write_text("* nothing here\n.param other = 1\n")
    with pytest.raises(ValueError, match="no value"):
        mismatch.read_coefficients(moved)


sg13g2 = load("sg13g2")
r3 = mismatch.read_coefficients(sg13g2)


def test_sg13g2_coefficients_are_the_kit_values():
    assert r3.models["rhigh"] == mismatch.R3Model(1360.0, -0.04, -0.04, 80.0, 5.0, 0.01, 0.01)
    assert r3.models["rppd"] == mismatch.R3Model(260.0, 0.006, 0.006, 35.0, 1.5, 0.01, 0.01)
    assert r3.models["rsil"].sheet == 7.0


def test_sg13g2_unit_by_hand():
    # rhigh 3 x 12.3: the model sees W = 2.96 and adds xw, so 1360 * 12.3 / 2.92, and two
    # contacts of 80 / 3 ohm
    head, body = mismatch.unit_parts("rhigh", 3.0, 12.3, r3)
    assert head == pytest.approx(53.333, abs=1e-3)
    assert body == pytest.approx(5728.77, abs=0.01)

    # Its sigma: 5 % um over sqrt(12.3 * 2.96), 0.01 um^1.5 over sqrt(12.3) on 2.92 um of width
    # and 0.01 over sqrt(2.96) on 12.3 um of length, on the body's share
    relative = math.sqrt((0.05 ** 2) / (12.3 * 2.96) + (0.01 / 2.92) ** 2 / 12.3 + (0.01 / 12.3) ** 2 / 2.96)
    estimate = mismatch.string_sigma_pct([("rhigh", 3.0, 12.3, 1)], r3)
    assert estimate == pytest.approx(100 * relative * body / (head + body), rel=1e-9)


@pytest.mark.parametrize("first, second", [(("rhigh", 3.0, 12.3, 3), ("rppd", 1.2, 19.16, 54)),
                                           (("rppd", 1.2, 19.16, 54), ("rhigh", 3.0, 12.3, 3))])
def test_sg13g2_string_in_either_order(first, second):
    assert mismatch.string_sigma_pct([first, second], r3) == pytest.approx(0.0572, abs=1e-4)
    assert mismatch.string_ohm([first, second], r3) == pytest.approx(242448.8, abs=0.1)


def test_sg13g2_unknown_unit_and_broken_library(tmp_path):
    with pytest.raises(ValueError, match="no formula for res_high_po"):
        mismatch.unit_parts("res_high_po", 1.41, 13.17, r3)
    moved = types.SimpleNamespace(name="sg13g2", resistor_library=tmp_path / "cornerRES.lib",
                                  resistor_models_mismatch=sg13g2.resistor_models_mismatch, resistor_typical="res_typ")
    with pytest.raises(ValueError, match="can't read"):
        mismatch.read_coefficients(moved)
    moved.resistor_library.write_text(".LIB res_typ\n.param rsh_rhigh = 1360\n.ENDL res_typ\n")
    with pytest.raises(ValueError, match="no value for rsh_rppd"):
        mismatch.read_coefficients(moved)
    moved.resistor_library.write_text(".LIB res_bcs\n.param rsh_rhigh = 1020\n.ENDL res_bcs\n")
    with pytest.raises(ValueError, match="no section res_typ"):
        mismatch.read_coefficients(moved)


def test_sg13g2_narrow_units_miss_the_line():
    # rhigh 2 um and rppd 0.8 um wide at the same resistances: h, which adds T and R, goes past 0.1 %
    strings = {"T": [("rhigh", 2.0, 8.45, 3), ("rppd", 0.8, 12.7, 54)],
               "R": [("rhigh", 2.0, 8.45, 4), ("rppd", 0.8, 12.7, 72)]}
    sigma = {string: mismatch.string_sigma_pct(units, r3) for string, units in strings.items()}
    assert sigma["T"] < mismatch.line_pct
    assert math.hypot(sigma["T"], sigma["R"]) == pytest.approx(0.119, abs=0.001)
    assert math.hypot(sigma["T"], sigma["R"]) > mismatch.line_pct


def test_one_branch_segments_are_a_series_string():
    units = [("res_xhigh_po", 2.85, 22.83, 9), ("res_high_po", 1.41, 24.92, 24)]
    found = mismatch.network_sigma([[units[0]], [units[1]]], coefficients)
    assert found.ohm == pytest.approx(mismatch.string_ohm(units, coefficients), rel=1e-12)
    assert found.sigma_pct == pytest.approx(mismatch.string_sigma_pct(units, coefficients), rel=1e-12)
    assert sum(found.sensitivity) == pytest.approx(1.0, rel=1e-12)


def test_two_equal_branches_in_parallel():
    # Each branch carries half of the sensitivity, so sigma is the branch's over sqrt(2)
    branch = ("res_high_po", 1.41, 20.0, 10)
    alone = mismatch.network_sigma([[branch]], coefficients)
    pair = mismatch.network_sigma([[branch, branch]], coefficients)
    assert pair.ohm == pytest.approx(alone.ohm / 2, rel=1e-12)
    assert pair.sensitivity == pytest.approx((0.5, 0.5), rel=1e-12)
    assert pair.sigma_pct == pytest.approx(alone.sigma_pct / math.sqrt(2), rel=1e-12)


def test_small_branch_carries_more_than_its_area():
    # The review's network: 5 res_xhigh_po in parallel with 59 res_high_po, plus 29 in series,
    # all 1.41 x 20 um. The xhigh branch holds 5 of 93 units but some 27 % of the sensitivity.
    found = mismatch.network_sigma([[("res_xhigh_po", 1.41, 20.0, 5), ("res_high_po", 1.41, 20.0, 59)],
                                    [("res_high_po", 1.41, 20.0, 29)]], coefficients)
    assert found.sensitivity[0] == pytest.approx(0.27, abs=0.005)
    assert found.parts[0] == max(found.parts)
    as_string = mismatch.string_sigma_pct([("res_xhigh_po", 1.41, 20.0, 5), ("res_high_po", 1.41, 20.0, 88)],
                                          coefficients)
    assert found.sigma_pct > as_string


@pytest.mark.parametrize("segments", [[], [[]], [[("res_high_po", 1.41, 20.0, 0)]],
                                      [[("res_high_po", 1.41, 20.0, 1.5)]], [[("res_high_po", 1.41, 20.0, True)]],
                                      [[("res_generic_po", 1.41, 20.0, 2)]]])
def test_unusable_networks_fail(segments):
    with pytest.raises(ValueError):
        mismatch.network_sigma(segments, coefficients)


def test_sg13g2_committed_network():
    table = tomllib.loads((root / "hadtick" / "sizing" / "sg13g2_resmix.toml").read_text())
    found = {string: mismatch.network_sigma(segments, r3) for string, segments in strings(table).items()}
    assert found["T"].ohm == pytest.approx(table["result"]["t_formula_ohm"], abs=0.1)
    h_sigma = mismatch.ratio_sigma_pct(found["T"], found["R"])
    assert h_sigma == pytest.approx(table["result"]["h_sigma_estimate_pct"], abs=1e-4)
    assert h_sigma <= mismatch.target_pct
