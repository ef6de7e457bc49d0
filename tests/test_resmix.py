import math
import os
import tomllib
import types
from pathlib import Path

import numpy as np
import pytest

from hadtick import kit as kits
from hadtick.layout.patterns import arrangement
from hadtick.sizing import mismatch, network, resmix

kit = kits.load("sky130")
temps = (-40.0, 0.0, 27.0, 60.0, 125.0)
lengths = (0.5, 2.0, 10.0, 30.0, 60.0)


def table(xhigh, high, sampled=lengths):
    """A UnitTable from two functions R(l, T) in ohm, the negative unit first."""
    return resmix.UnitTable(temps, sampled, {
        "negative": np.array([[xhigh(length, temp) for length in sampled] for temp in temps]),
        "positive": np.array([[high(length, temp) for length in sampled] for temp in temps]),
    })


def curved(tc1, tc2, sheet=1000.0):
    return lambda length, temp: sheet * length * (1 + tc1 * (temp - 27) + tc2 * (temp - 27) ** 2)


def tt(units):
    return {"tt": units}


def test_opposite_linear_coefficients_cancel():
    # xhigh falls by 2e-3/K at 1000 ohm/um, high rises by 1e-3/K at 250 ohm/um. The T string's
    # slope is (-2 t_xhigh l_xhigh + 0.25 t_high l_high) 1e-3, zero for 3/24 at l_xhigh = l_high.
    # 3000 l + 6000 l = 242500 gives l = 26.944, and on the grid l_xhigh = 26.945 takes
    # l_high = 26.94417, which rounds to 26.945, so the drift is exactly zero at equal lengths.
    # Every other pair can only come close, at unequal lengths or with more units.
    units = table(curved(-2e-3, 0.0), curved(1e-3, 0.0, sheet=250.0))
    mix, ranking = resmix.solve(tt(units), units)
    assert (mix.t_negative, mix.t_positive, mix.r_negative, mix.r_positive) == (3, 24, 4, 32)
    assert mix.units == 63
    assert (mix.l_negative, mix.l_positive) == (26.945, 26.945)
    assert mix.ratio == 1.0
    assert mix.worst_pct == pytest.approx(0.0, abs=1e-12)
    assert ranking[0] is mix
    assert len(ranking) > 1 and all(other.ratio > 1.0 or other.units > 63 for other in ranking[1:])


def test_high_length_puts_the_string_on_target():
    units = table(lambda length, temp: 200 + 700 * length, lambda length, temp: 250 + 230 * length)
    grid = resmix.grid_points(0.5, 60.0, 0.005)
    l_high = resmix.positive_lengths(units, 3, 24, np.array([30.0, 59.0, 0.5]), resmix.target_ohm, grid)
    for l_xhigh, found in zip((30.0, 59.0), l_high[:2]):
        exact = (resmix.target_ohm - 3 * (200 + 700 * l_xhigh) - 24 * 250) / (24 * 230)
        assert abs(found - exact) <= 0.0025
        assert round(found / 0.005, 6) == round(found / 0.005)
    # At l_xhigh = 0.5 the 24 high units need 42.5 um, still in bounds, but 3 high units can't
    # reach the target below 60 um.
    assert np.isfinite(l_high[2])
    assert np.isnan(resmix.positive_lengths(units, 3, 3, np.array([30.0]), resmix.target_ohm, grid)[0])


@pytest.mark.parametrize("tc1, where, value", [
    # Only 3/3 fits in 6 units, so the drift is tc1 dT + tc2 dT^2 with tc2 = 1e-6 whatever the lengths.
    # tc1 = -1e-4: +1.1189 % at -40 (dT -67), -0.0196 % at 125 (dT 98)
    (-1e-4, -40.0, 1.1189),
    # tc1 = +1e-4: -0.2211 % at -40, +1.9404 % at 125
    (1e-4, 125.0, 1.9404),
])
def test_worst_drift_at_either_end(tc1, where, value):
    units = table(curved(tc1, 1e-6), curved(tc1, 1e-6))
    mix, _ = resmix.solve(tt(units), units, limit=6)
    assert (mix.t_negative, mix.t_positive) == (3, 3)
    assert mix.worst_temp == where
    assert mix.worst_pct == pytest.approx(value, abs=1e-9)
    # Any pair of lengths gives the same drift, so the most equal pair is taken
    assert mix.ratio < 1.0003


@pytest.mark.parametrize("hh_tc2, ll_tc2, where", [(2e-6, 1e-6, "hh"), (1e-6, 2e-6, "ll")])
def test_worst_corner_in_both_orders(hh_tc2, ll_tc2, where):
    # The larger tc2 reads 9604 tc2 at 125 C, 1.9208 % for 2e-6
    design = {"tt": table(curved(0.0, 0.5e-6), curved(0.0, 0.5e-6)),
              "hh": table(curved(0.0, hh_tc2), curved(0.0, hh_tc2)),
              "ll": table(curved(0.0, ll_tc2), curved(0.0, ll_tc2))}
    mix, _ = resmix.solve(design, design["tt"], limit=6)
    assert (mix.worst_corner, mix.worst_temp) == (where, 125.0)
    assert mix.worst_pct == pytest.approx(1.9208, abs=1e-9)
    assert mix.worst_at("tt") == pytest.approx(0.4802, abs=1e-9)


def test_solver_takes_the_all_corner_optimum():
    # xhigh reads 1000 ohm/um and -2e-3/K at every corner, high 250 ohm/um and +1e-3/K at tt
    # but 15 % more at hh and 15 % less at ll. With g the xhigh to high resistance at tt, the
    # xhigh share at a corner is x = g / (g + 1 + d) and the drift slope 1e-3 (1 - 3x), worst
    # at 125 C (dT 98). At tt alone g = 1/2 cancels, but leaves 9.8 (3 * 0.5 / 1.35 - 1) = 1.0889 %
    # at ll. Over the corners the optimum balances hh against ll, x_hh + x_ll = 2/3, which is
    # 4 g^2 + 2 g - 1.955 = 0, g = 0.49246, and leaves 9.8 (1 - 3 g / (g + 1.15)) = 0.9849 %.
    # Among the counts 3/24 comes closest to equal lengths, l_high = 242500 / (6000 (1 + g))
    # = 27.081 um and l_xhigh = 2 g l_high = 26.672 um.
    def high(scale):
        return curved(1e-3, 0.0, sheet=250.0 * scale)

    xhigh = curved(-2e-3, 0.0)
    design = {"tt": table(xhigh, high(1.0)), "hh": table(xhigh, high(1.15)), "ll": table(xhigh, high(0.85))}
    mix, _ = resmix.solve(design, design["tt"], limit=30)
    assert (mix.t_negative, mix.t_positive) == (3, 24)
    assert mix.l_negative == pytest.approx(26.672, abs=0.01)
    assert mix.l_positive == pytest.approx(27.081, abs=0.01)
    assert mix.worst_pct == pytest.approx(0.9849, abs=0.001)
    assert mix.worst_temp == 125.0
    assert mix.worst_at("tt") == pytest.approx(0.099, abs=0.002)

    alone, _ = resmix.solve(tt(design["tt"]), design["tt"], limit=30)
    assert (alone.t_negative, alone.t_positive, alone.l_negative, alone.l_positive) == (3, 24, 26.945, 26.945)
    assert alone.worst_pct == pytest.approx(0.0, abs=1e-12)
    over_corners = resmix.worst_over(resmix.judge(design, 3, 24, alone.l_negative, alone.l_positive))
    assert over_corners[:2] == ("ll", 125.0)
    assert over_corners[2] == pytest.approx(-1.0889, abs=0.001)


def test_own_lengths_reach_a_fraction_a_common_length_cannot():
    # Both types read 1000 ohm/um, xhigh at -2e-3/K and high at +1e-3/K, and only 3/3 fits. The
    # drift cancels when xhigh holds a third, so l_high = 2 l_xhigh, 9000 l_xhigh = 242500.
    # l_xhigh = 26.945 takes l_high = 53.8883, which rounds to 53.89 = 2 l_xhigh, exactly zero.
    # At one common length each type holds half, 1e-3 (1 - 1.5) 98 = -4.9 % at 125 C.
    units = table(curved(-2e-3, 0.0), curved(1e-3, 0.0))
    mix, _ = resmix.solve(tt(units), units, limit=6)
    assert (mix.t_negative, mix.t_positive, mix.l_negative, mix.l_positive) == (3, 3, 26.945, 53.89)
    assert mix.worst_pct == pytest.approx(0.0, abs=1e-9)
    common = resmix.judge(tt(units), 3, 3, 40.415, 40.42)
    assert resmix.worst(common["tt"]) == (125.0, pytest.approx(-4.9, abs=1e-3))


@pytest.mark.parametrize("total, low, high, found", [
    # Same curve for both types, so only the bounds decide. 3/3 needs l_xhigh + l_high = total.
    (119.99, 0.5, 60.0, True),
    (120.01, 0.5, 60.0, False),
    (1.01, 0.5, 60.0, True),
    (0.99, 0.5, 60.0, False),
])
def test_length_bounds_just_past(total, low, high, found):
    sheet = resmix.target_ohm / (3 * total)
    units = table(curved(1e-4, 1e-6, sheet), curved(1e-4, 1e-6, sheet), sampled=(0.1, 0.5, 10.0, 60.0, 120.0))
    if not found:
        with pytest.raises(ValueError, match="no buildable mix"):
            resmix.solve(tt(units), units, limit=6, lmin=low, lmax=high)
        return
    mix, _ = resmix.solve(tt(units), units, limit=6, lmin=low, lmax=high)
    assert low <= mix.l_negative <= high and low <= mix.l_positive <= high
    assert mix.l_negative + mix.l_positive == pytest.approx(total, abs=0.005)


def test_length_held_at_its_bound():
    # The 3/3 case above wants l_high = 53.89. Held to 50 um, l_xhigh = (242500 - 150000) / 3000
    # and xhigh holds 92500 / 242500, so the slope 1e-3 (1 - 3 * 0.38144) leaves -1.4144 % at 125 C.
    units = table(curved(-2e-3, 0.0), curved(1e-3, 0.0))
    mix, _ = resmix.solve(tt(units), units, limit=6, lmax=50.0)
    assert mix.l_positive == 50.0
    assert mix.l_negative == pytest.approx(30.835, abs=0.0051)
    assert mix.worst_pct == pytest.approx(98e-3 * (3 * 92500 / 242500 - 1) * 100, abs=0.002)


@pytest.mark.parametrize("drifts, where", [
    ({-40.0: 0.9, 0.0: 0.2, 60.0: 0.0, 125.0: -0.7}, -40.0),
    ({-40.0: -0.7, 0.0: 0.2, 60.0: 0.0, 125.0: 0.9}, 125.0),
])
def test_worst_takes_the_largest_size(drifts, where):
    assert resmix.worst(drifts) == (where, 0.9)


@pytest.mark.parametrize("hh, ll, where", [(-1.3, 1.2, ("hh", -40.0)), (1.2, -1.3, ("ll", -40.0))])
def test_worst_over_corners_in_both_orders(hh, ll, where):
    drifts = {"tt": {-40.0: 1.0, 125.0: 0.9}, "hh": {-40.0: hh, 125.0: 0.5}, "ll": {-40.0: ll, 125.0: 0.5}}
    assert resmix.worst_over(drifts) == (*where, -1.3)


@pytest.mark.parametrize("scored, best", [
    # within 0.01 % the more equal lengths win, in either order
    ([(1.000, 1.20, 63), (1.009, 1.01, 126)], 1),
    ([(1.009, 1.01, 126), (1.000, 1.20, 63)], 0),
    # just past 0.01 % the least drift wins
    ([(1.000, 1.20, 63), (1.011, 1.01, 63)], 0),
    ([(1.011, 1.01, 63), (1.000, 1.20, 63)], 1),
    # equal lengths, the fewest units
    ([(1.000, 1.01, 126), (1.009, 1.01, 63)], 1),
    ([(1.009, 1.01, 63), (1.000, 1.01, 126)], 0),
    # all else equal, the least drift
    ([(1.005, 1.01, 63), (1.000, 1.01, 63)], 1),
    ([(1.000, 1.01, 63), (1.005, 1.01, 63)], 0),
])
def test_pick_breaks_ties_by_lengths_then_units(scored, best):
    assert resmix.pick(scored) == best


@pytest.mark.parametrize("line", [resmix.budget_line_pct, resmix.budget_lines_pct["sg13g2"], 0.6])
def test_budget_line_just_past(line):
    assert resmix.budget_met(line - 0.0001, line)
    assert resmix.budget_met(-(line - 0.0001), line)
    assert not resmix.budget_met(line + 0.0001, line)
    assert not resmix.budget_met(-(line + 0.0001), line)


def test_no_buildable_mix_fails():
    units = table(curved(-2e-3, 0.0), curved(1e-3, 0.0, sheet=250.0))
    with pytest.raises(ValueError, match="no buildable mix"):
        resmix.solve(tt(units), units, lmin=1000.0)
    with pytest.raises(ValueError, match="no buildable mix"):
        resmix.solve(tt(units), units, limit=30, admissible=lambda mix: False)


def test_table_short_of_the_searched_lengths_fails():
    units = table(curved(-2e-3, 0.0), curved(1e-3, 0.0, sheet=250.0), sampled=(10.0, 20.0, 40.0))
    with pytest.raises(ValueError, match="covers l from 10 to 40 um"):
        resmix.solve(tt(units), units)
    with pytest.raises(ValueError, match="outside the sampled"):
        units.at("positive", 45.0)


@pytest.mark.parametrize("sampled, change, message", [
    (lengths, lambda values: values.__setitem__((1, 2), np.nan), "not positive"),
    (lengths, lambda values: values.__setitem__((0, 0), -5.0), "not positive"),
    (lengths, lambda values: values.resize((4, 5), refcheck=False), "shape"),
    ((10.0, 40.0), lambda values: None, "three or more"),
    ((10.0, 40.0, 20.0), lambda values: None, "rising"),
])
def test_garbled_table_fails(sampled, change, message):
    values = np.full((len(temps), len(sampled)), 1000.0)
    change(values)
    with pytest.raises(ValueError, match=message):
        resmix.UnitTable(temps, sampled, {"negative": values,
                                          "positive": np.full((len(temps), len(sampled)), 1000.0)})


def test_missing_temperature_row_fails():
    units = table(curved(-2e-3, 0.0), curved(1e-3, 0.0, sheet=250.0))
    with pytest.raises(ValueError, match="no row at 85"):
        units.index(85.0)
    with pytest.raises(ValueError, match="no row at 85"):
        resmix.solve(tt(units), units, temps=(-40.0, 85.0))


def test_sizing_that_falls_with_length_fails():
    falling = table(curved(0.0, 0.0), lambda length, temp: 1e5 / length)
    units = table(curved(0.0, 0.0), curved(0.0, 0.0))
    with pytest.raises(ValueError, match="does not rise"):
        resmix.solve(tt(units), falling, limit=6)


def test_interpolation_follows_ends_and_body():
    # An end of 250 ohm with a 1/l term and a body of 230 ohm/um are exact in the basis 1, l, 1/l
    sampled = (0.5, 1.0, 4.0, 16.0, 60.0)
    law = lambda length: 250 * (1 + 0.18 / length) + 230 * length  # noqa: E731
    values = np.array([[law(length) for length in sampled]])
    wanted = np.array([0.5, 0.7, 3.3, 27.0, 60.0])
    assert resmix.interpolate(sampled, values, wanted)[0] == pytest.approx([law(length) for length in wanted])


def test_bend_just_past_the_limit():
    sampled, checks = (10.0, 20.0, 40.0), (14.142, 28.284)
    values = np.array([[1000.0, 2000.0, 4000.0]])
    straight = np.array([[1414.2, 2828.4]])
    assert resmix.bend(sampled, values, checks, straight) == pytest.approx(0.0, abs=1e-12)
    assert resmix.check_interpolation(resmix.bend(sampled, values, checks, straight * [1, 1 + 4.9e-4])) \
        < resmix.interpolation_limit
    with pytest.raises(ValueError, match="misses"):
        resmix.check_interpolation(resmix.bend(sampled, values, checks, straight * [1, 1 + 5.1e-4]))


def test_sample_lengths_are_geometric_and_end_on_the_bounds():
    samples, checks = resmix.sample_lengths(0.5)
    assert samples[0] == 0.5 and samples[-1] == 60.0 and len(samples) == resmix.sample_count
    assert all(low < check < high for low, check, high in zip(samples, checks, samples[1:]))


def test_continuous_mix_cancels_linear_coefficients():
    # -2e-3/K against +1e-3/K cancels at fractions 1/3 and 2/3
    offsets = np.array([-67.0, -27.0, 33.0, 98.0])
    fractions, spread = resmix.minimax_fractions([-2e-3 * offsets, 1e-3 * offsets])
    assert fractions == pytest.approx([1 / 3, 2 / 3], abs=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-12)


def test_third_type_is_never_worse_and_matches_a_scan():
    offsets = np.array([-67.0, -27.0, 33.0, 98.0])
    xhigh = -1.47e-3 * offsets + 2.7e-6 * offsets ** 2
    high = 0.49e-3 * offsets + 1.18e-6 * offsets ** 2
    flatter = 0.9e-3 * offsets - 0.5e-6 * offsets ** 2
    fractions, two = resmix.minimax_fractions([xhigh, high])

    share = np.linspace(0, 1, 200001)
    scan = np.abs(np.outer(share, xhigh) + np.outer(1 - share, high)).max(1)
    # The scan's step of 5e-6 in the fraction can only land above the exact optimum
    assert scan.min() - 1e-6 < two <= scan.min() + 1e-12
    assert fractions[0] == pytest.approx(share[np.argmin(scan)], abs=1e-4)

    _, three = resmix.minimax_fractions([xhigh, high, flatter])
    assert three < two * 0.9
    _, same = resmix.minimax_fractions([xhigh, high, high])
    assert same == pytest.approx(two, rel=1e-9)


def test_continuous_mix_over_corners_matches_a_scan():
    # The second type reads 15 % high at one corner and 15 % low at the other, which moves the
    # fractions there. The corner case above has its optimum at an xhigh share of
    # g / (1 + g) = 0.32997 at tt, where it leaves 0.9849 % at 125 C (dT 98).
    offsets = np.array([-67.0, -27.0, 33.0, 98.0])
    xhigh = np.tile(-2e-3 * offsets, 3)
    high = np.tile(1e-3 * offsets, 3)
    scales = [np.ones(12), np.repeat([1.0, 1.15, 0.85], 4)]
    fractions, spread = resmix.minimax_fractions([xhigh, high], scales)
    assert fractions[0] == pytest.approx(0.32997, abs=1e-5)
    assert spread * 100 == pytest.approx(0.98495, abs=1e-4)

    share = np.linspace(0, 1, 100001)[:, None]
    weights = (share * scales[0], (1 - share) * scales[1])
    scan = np.abs((weights[0] * xhigh + weights[1] * high) / (weights[0] + weights[1])).max(1)
    assert scan.min() - 1e-5 < spread <= scan.min() + 1e-12

    _, three = resmix.minimax_fractions([xhigh, high, high], [*scales, scales[1]])
    assert three == pytest.approx(spread, rel=1e-9)
    with pytest.raises(ValueError, match="scales"):
        resmix.minimax_fractions([xhigh, high], [np.ones(12), np.zeros(12)])
    with pytest.raises(ValueError, match="scales"):
        resmix.minimax_fractions([xhigh, high], [np.ones(11), np.ones(11)])


def test_layable():
    assert resmix.layable(resmix.Mix(3, 24, 31.5, 30.4, 1.0, "hh", 125.0))
    # 3 and 3 T units make two odd groups, which the point-symmetric array can't hold
    assert not resmix.layable(resmix.Mix(3, 3, 30.0, 30.0, 1.0, "hh", 125.0))


def network_for(plan):
    return network.Network({"negative": 9, "parallel": 24, "series": 24},
                           {"negative": 22.83, "parallel": 24.77, "series": 24.92},
                           {"negative": 2.85, "parallel": 0.69, "series": 1.41}, 0.84, "hh", -40.0)


def test_written_table_reads_back():
    plan = resmix.plan_for(kit)
    result = {"r_ohm": 323304.3, "t_ohm": 242478.2, "residual_pct": 0.84, "worst_corner": "hh", "worst_temp": -40.0}
    text = resmix.render_toml(kit, plan, network_for(plan), result)
    assert text.splitlines()[0] == ("# Generated by python3 -m hadtick.sizing.resmix --kit sky130 --write;"
                                    " edit the generator, not this file.")
    data = tomllib.loads(text)
    assert data["kit"] == "sky130" and data["h"] == 0.75
    assert data["unit"] == {
        "xhigh": {"kind": "res_xhigh_po", "device": "sky130_fd_pr__res_xhigh_po_2p85", "w": 2.85, "l": 22.83,
                  "tc": "negative"},
        "high": {"kind": "res_high_po", "device": "sky130_fd_pr__res_high_po_0p69", "w": 0.69, "l": 24.77,
                 "tc": "positive"},
        "high_series": {"kind": "res_high_po", "device": "sky130_fd_pr__res_high_po_1p41", "w": 1.41, "l": 24.92,
                        "tc": "positive"}}
    assert data["string"] == {
        "T": [[{"unit": "xhigh", "count": 9}, {"unit": "high", "count": 24}], [{"unit": "high_series", "count": 24}]],
        "R": [[{"unit": "xhigh", "count": 12}, {"unit": "high", "count": 32}], [{"unit": "high_series", "count": 32}]]}
    assert "count" not in data
    assert data["array"] == {"rows": 3, "dummy": "high_series"}
    assert data["result"] == result


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert resmix.main(["--kit", "sky130", "--out", str(tmp_path)]) != 0
    assert "not on PATH" in capsys.readouterr().err


def test_unknown_kit_fails(tmp_path, capsys):
    assert resmix.main(["--kit", "nokit", "--out", str(tmp_path)]) != 0
    assert "nokit" in capsys.readouterr().err


# SG13G2

sg13g2 = kits.load("sg13g2")
sg13g2_table = Path(__file__).resolve().parent.parent / "hadtick" / "sizing" / "sg13g2_resmix.toml"


def test_plans_take_the_kits_roles():
    plan = resmix.plan_for(sg13g2)
    assert [(shape.name, shape.kind) for shape in plan.shapes.values()] == [
        ("rhigh", "rhigh"), ("rppd", "rppd"), ("rsil", "rsil")]
    assert plan.corners == ("res_typ", "res_bcs", "res_wcs") and plan.typical == "res_typ"
    assert not plan.separate_sizing
    assert plan.line_pct == 0.25

    sky = resmix.plan_for(kit)
    assert [(shape.name, shape.kind, shape.width) for shape in sky.shapes.values()] == [
        ("xhigh", "res_xhigh_po", 5.73), ("high", "res_high_po", 1.41), ("generic", "res_generic_po", 1.41)]
    assert (sky.design_library, sky.sizing_library, sky.typical) == ("ngspice", "combined", "tt")
    with pytest.raises(ValueError, match="nokit"):
        resmix.plan_for(types.SimpleNamespace(name="nokit"))


@pytest.mark.parametrize("bcs_tc2, wcs_tc2, where", [
    (2e-6, 1e-6, "res_bcs"), (1e-6, 2e-6, "res_wcs")])
def test_worst_corner_by_sg13g2_names_in_both_orders(bcs_tc2, wcs_tc2, where):
    design = {"res_typ": table(curved(0.0, 0.5e-6), curved(0.0, 0.5e-6)),
              "res_bcs": table(curved(0.0, bcs_tc2), curved(0.0, bcs_tc2)),
              "res_wcs": table(curved(0.0, wcs_tc2), curved(0.0, wcs_tc2))}
    mix, _ = resmix.solve(design, design["res_typ"], limit=6)
    assert (mix.worst_corner, mix.worst_temp) == (where, 125.0)
    assert mix.worst_pct == pytest.approx(1.9208, abs=1e-9)
    assert mix.worst_at("res_typ") == pytest.approx(0.4802, abs=1e-9)


def test_sg13g2_table_reads_back():
    plan = resmix.plan_for(sg13g2)
    chosen = network.Network({"negative": 6, "parallel": 12, "series": 42},
                             {"negative": 17.11, "parallel": 16.76, "series": 19.35},
                             {"negative": 2.5, "parallel": 0.8, "series": 1.0})
    data = tomllib.loads(resmix.render_toml(sg13g2, plan, chosen, {"t_ohm": 242507.8}))
    assert list(data["unit"]) == ["rhigh", "rppd", "rppd_series"]
    assert data["unit"]["rppd_series"] == {"kind": "rppd", "device": "rppd", "w": 1.0, "l": 19.35, "tc": "positive"}
    assert data["string"]["R"] == [[{"unit": "rhigh", "count": 8}, {"unit": "rppd", "count": 16}],
                                   [{"unit": "rppd_series", "count": 56}]]
    assert data["array"] == {"rows": 3, "dummy": "rppd_series"}


def committed(path):
    data = tomllib.loads(path.read_text())
    units = data["unit"]
    strings = {string: [[(units[branch["unit"]]["kind"], units[branch["unit"]]["w"], units[branch["unit"]]["l"],
                          branch["count"]) for branch in segment] for segment in data["string"][string]]
               for string in ("T", "R")}
    return data, strings


sky130_table = Path(__file__).resolve().parent.parent / "hadtick" / "sizing" / "sky130_resmix.toml"


@pytest.mark.parametrize("chip, path", [(kit, sky130_table), (sg13g2, sg13g2_table)])
def test_committed_network_can_be_drawn_and_laid_out(chip, path):
    data, _ = committed(path)
    for name, unit in data["unit"].items():
        assert unit["l"] >= chip.resistors[unit["kind"]]["lmin"] and unit["l"] <= resmix.longest
        assert abs(unit["l"] / (2 * chip.rules["grid"]) - round(unit["l"] / (2 * chip.rules["grid"]))) < 1e-6
        assert unit["device"] == chip.resistor_device(unit["kind"], unit["w"])
    counts = {}
    for string in ("T", "R"):
        for position, segment in enumerate(data["string"][string]):
            for branch, entry in enumerate(segment):
                counts[(string, position, branch)] = entry["count"]
    for key, count in counts.items():
        if key[0] == "T":
            assert counts[("R", *key[1:])] * 3 == count * 4
    arrangement(counts, data["array"]["rows"])
    assert data["h"] == 0.75


@pytest.mark.parametrize("chip, path", [(kit, sky130_table), (sg13g2, sg13g2_table)])
def test_committed_network_meets_its_lines(chip, path):
    data, strings = committed(path)
    result = data["result"]
    plan = resmix.plan_for(chip)
    coefficients = mismatch.read_coefficients(chip)
    found = {string: mismatch.network_sigma(strings[string], coefficients) for string in ("T", "R")}
    assert found["T"].ohm == pytest.approx(result["t_formula_ohm"], abs=0.1)
    assert found["R"].ohm == pytest.approx(result["r_formula_ohm"], abs=0.1)
    assert result["t_ohm"] == pytest.approx(resmix.target_ohm, rel=0.002)
    assert found["T"].sigma_pct == pytest.approx(result["t_sigma_estimate_pct"], abs=1e-4)
    assert found["R"].sigma_pct == pytest.approx(result["r_sigma_estimate_pct"], abs=1e-4)
    h_sigma = mismatch.ratio_sigma_pct(found["T"], found["R"])
    assert h_sigma == pytest.approx(result["h_sigma_estimate_pct"], abs=1e-4)
    assert found["T"].sigma_pct <= mismatch.target_pct and h_sigma <= mismatch.line_pct
    if "h" in plan.sigma_rows:
        assert h_sigma <= mismatch.target_pct

    per_corner = [result[f"residual_{corner}_pct"] for corner in plan.corners]
    assert result["residual_pct"] == max(per_corner)
    assert result["residual_tt_pct"] == result[f"residual_{plan.typical}_pct"]
    assert result[f"residual_{result['worst_corner']}_pct"] == result["residual_pct"]
    assert resmix.budget_met(result["residual_pct"], plan.line_pct)
    assert result["h_residual_pct"] <= resmix.h_line_pct
    # The series mix, still solved beside the network, misses the line on both kits
    assert not resmix.budget_met(result["series_residual_pct"], plan.line_pct)


def test_committed_sg13g2_table_is_what_the_solver_writes(tmp_path):
    plan = resmix.plan_for(sg13g2)
    design, sizing, miss = resmix.tables(sg13g2, plan, tmp_path, 3)
    text, table = resmix.run(sg13g2, plan, design, sizing, miss)
    assert table == sg13g2_table.read_text()
    assert "Residual curve of T against each corner's 27 C, the series mix beside the network" in text

    # A series mix of two upward-curving types leaves half a per cent over the corners, and the
    # network less than half of that
    result = tomllib.loads(table)["result"]
    assert result["series_residual_pct"] == pytest.approx(0.52, abs=0.01)
    assert result["residual_pct"] < 0.25


@pytest.mark.parametrize("text", ["hadtick_temp -40\nres0 = 1e3\nres1 = 12..5\n", "garbage\n"])
def test_garbled_sg13g2_output_fails_the_command(tmp_path, monkeypatch, capsys, text):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'END'\n" + text + "END\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    assert resmix.main(["--kit", "sg13g2", "--out", str(tmp_path / "runs")]) == 1
    assert "resmix: error" in capsys.readouterr().err
