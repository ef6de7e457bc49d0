import numpy as np
import pytest

from hadtick.sizing import network, resmix

temps = (-40.0, 0.0, 27.0, 60.0, 125.0)
drift_temps = (-40.0, 0.0, 60.0, 125.0)
lengths = (0.5, 2.0, 10.0, 30.0, 60.0)


def curved(tc1, tc2, sheet=1000.0):
    return lambda length, temp: sheet * length * (1 + tc1 * (temp - 27) + tc2 * (temp - 27) ** 2)


def table(**units):
    return resmix.UnitTable(temps, lengths, {
        key: np.array([[unit(length, temp) for length in lengths] for temp in temps]) for key, unit in units.items()})


keys = {group: group for group in network.groups}
counts = {"negative": 3, "parallel": 6, "series": 6}
unit_lengths = {"negative": 20.0, "parallel": 30.0, "series": 25.0}


def same_curve(tc2):
    return table(negative=curved(0.0, tc2), parallel=curved(0.0, tc2), series=curved(0.0, tc2))


@pytest.mark.parametrize("tc2, met", [
    # Every unit reads 1 + tc2 dT², so the network does too, 9604 tc2 at 125 C. The line is 0.9 %.
    (0.9001 / 9604 / 100, False),
    (0.8999 / 9604 / 100, True),
])
def test_network_drift_just_past_the_line(tc2, met):
    drifts = network.judge({"tt": same_curve(tc2)}, keys, counts, unit_lengths, drift_temps)
    corner, temp, value = network.worst_over(drifts)
    assert (corner, temp) == ("tt", 125.0)
    assert value == pytest.approx(9604 * tc2 * 100, rel=1e-9)
    assert resmix.budget_met(value, resmix.budget_line_pct) is met


@pytest.mark.parametrize("hh, ll, where", [(2e-6, 1e-6, "hh"), (1e-6, 2e-6, "ll")])
def test_network_worst_corner_in_both_orders(hh, ll, where):
    design = {"tt": same_curve(0.5e-6), "hh": same_curve(hh), "ll": same_curve(ll)}
    corner, temp, value = network.worst_over(network.judge(design, keys, counts, unit_lengths, drift_temps))
    assert (corner, temp) == (where, 125.0)
    assert value == pytest.approx(1.9208, abs=1e-9)


def test_parallel_branches_of_unequal_slope():
    # X at -2e-3/K and P at +1e-3/K in parallel, no curvature: at 125 C the pair reads 1/(1/X + 1/P)
    units = table(negative=curved(-2e-3, 0.0), parallel=curved(1e-3, 0.0), series=curved(0.0, 0.0))
    values = network.values(units, keys, counts, unit_lengths)
    hot, base = units.index(125.0), units.index(27.0)
    x, p, s = 3 * 1000 * 20.0, 6 * 1000 * 30.0, 6 * 1000 * 25.0
    expected = network.parallel(x * (1 - 0.196), p * (1 + 0.098)) + s
    assert values[hot] == pytest.approx(expected, rel=1e-9)
    assert values[base] == pytest.approx(network.parallel(x, p) + s, rel=1e-9)


@pytest.mark.parametrize("group", network.groups)
def test_sensitivity_against_a_finite_difference(group):
    values = {"negative": 140e3, "parallel": 305e3, "series": 146e3}
    step = 1e-6
    moved = dict(values, **{group: values[group] * (1 + step)})
    numeric = (np.log(network.ohm(moved)) - np.log(network.ohm(values))) / np.log(1 + step)
    assert network.sensitivities(values)[group] == pytest.approx(numeric, rel=1e-5)
    assert sum(network.sensitivities(values).values()) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("bad", [
    {"negative": 3, "parallel": 3, "series": 6},   # two odd groups
    {"negative": 9, "parallel": 3, "series": 6},   # two odd groups, the other order
    {"negative": 4, "parallel": 24, "series": 24},  # R can't take 4/3 of it
    {"negative": 0, "parallel": 24, "series": 24},
    {"negative": True, "parallel": 24, "series": 24},
    {"negative": 9.0, "parallel": 24, "series": 24},
    {"parallel": 24, "series": 24},
])
def test_unlayable_counts_are_refused(bad):
    with pytest.raises(ValueError):
        network.check_counts(bad)


def test_layable_counts_are_taken():
    chosen = network.check_counts({"negative": 9, "parallel": 24, "series": 24})
    assert chosen.count("R", "negative") == 12 and chosen.units == 133


def upward_corners():
    # Both positive units curve upward and move apart from X between corners
    def corner(scale):
        return table(negative=curved(-1.5e-3, 2.7e-6), parallel=curved(1.0e-3, 1.2e-6, 250.0 * scale),
                     series=curved(1.0e-3, 1.2e-6, 250.0 * scale))
    return {"tt": corner(1.0), "hh": corner(1.14), "ll": corner(0.86)}


def test_shares_beat_the_series_mix_and_match_a_scan():
    design = upward_corners()
    curves = {group: network.unit_curves(design, "tt", group, 20.0, drift_temps) for group in network.groups}
    shares, worst = network.solve_shares(curves)
    _, series = network.series_solve(curves)
    assert worst < series
    assert sum(shares.values()) > 1 and network.ohm(shares) == pytest.approx(1.0, rel=1e-9)

    grid = np.geomspace(0.05, 20, 400)
    first, second = np.meshgrid(grid, grid, indexing="ij")
    scan = network.spread(curves, first, second).min() * 100
    assert worst <= scan + 1e-9
    assert worst >= scan - 0.05


def test_solver_puts_the_network_on_target():
    design = upward_corners()
    curves = {group: network.unit_curves(design, "tt", group, 20.0, drift_temps) for group in network.groups}
    shares, continuous = network.solve_shares(curves)
    grids = {group: resmix.grid_points(0.5, 60.0, 0.01) for group in network.groups}
    names = {group: group for group in network.groups}
    widths = dict.fromkeys(network.groups, 1.0)
    best, ranked = network.solve(design, design["tt"], "tt", keys, widths, shares, grids, resmix.target_ohm,
                                 drift_temps, 60, names, 0.01)
    assert ranked[0] is best
    assert best.worst_pct >= continuous - 1e-6
    assert best.worst_pct <= continuous + 0.05
    t_ohm = network.values(design["tt"], keys, best.counts, best.lengths)[design["tt"].index(27.0)]
    assert t_ohm == pytest.approx(resmix.target_ohm, rel=1e-3)
    least = min(entry.worst_pct for entry in ranked)
    assert all(entry.footprint >= best.footprint for entry in ranked if entry.worst_pct <= least + 0.01)
    assert network.layable(best.layout_counts(names))


def test_solver_with_nothing_admissible_fails():
    design = upward_corners()
    curves = {group: network.unit_curves(design, "tt", group, 20.0, drift_temps) for group in network.groups}
    shares, _ = network.solve_shares(curves)
    grids = {group: resmix.grid_points(0.5, 60.0, 0.01) for group in network.groups}
    with pytest.raises(ValueError, match="no admissible network"):
        network.solve(design, design["tt"], "tt", keys, dict.fromkeys(network.groups, 1.0), shares, grids,
                      resmix.target_ohm, drift_temps, 60, {group: group for group in network.groups}, 0.01,
                      admissible=lambda found: False)


def test_garbled_unit_table_fails():
    broken = upward_corners()
    broken["hh"] = table(negative=curved(-1.5e-3, 2.7e-6), parallel=curved(1.0e-3, 1.2e-6))
    with pytest.raises(KeyError):
        network.judge(broken, keys, counts, unit_lengths, drift_temps)
    with pytest.raises(ValueError, match="no row"):
        network.judge({"tt": same_curve(1e-6)}, keys, counts, unit_lengths, (-40.0, 150.0))
