"""The timing network T = (X parallel P) + S: its drift, its shares, unit counts, lengths and widths."""

import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from hadtick.layout.patterns import arrangement
from hadtick.sizing import mismatch

groups = ("negative", "parallel", "series")
strings = ("T", "R")
reference = 27.0

# R holds 4/3 of T's units in every group, so h = 3/4 exactly
h_units = (3, 4)

# Length at which the unit curves are read when only the shares are solved
share_length = 20.0

# The array's gap between neighbouring units in um, for the footprint
unit_gap = 1.0


def footprint(widths_and_counts, longest):
    """Row width of the units, each its width plus the gap, times the row height, in um²."""
    return sum(count * (width + unit_gap) for width, count in widths_and_counts) * longest


def parallel(first, second):
    return first * second / (first + second)


def ohm(values):
    """Network resistance from each group's resistance, any array shape."""
    return parallel(values["negative"], values["parallel"]) + values["series"]


def sensitivities(values):
    """d ln T / d ln R of each group, from the groups' resistances."""
    negative, positive, series = values["negative"], values["parallel"], values["series"]
    pair = parallel(negative, positive)
    total = pair + series
    return {"negative": (pair / total) * positive / (negative + positive),
            "parallel": (pair / total) * negative / (negative + positive),
            "series": series / total}


@dataclass
class Network:
    """T's unit counts, lengths and widths by group, and the worst drift that the design tables give."""

    counts: dict
    lengths: dict
    widths: dict
    worst_pct: float = math.nan
    worst_corner: str = ""
    worst_temp: float = math.nan
    drifts: dict = field(default_factory=dict)

    def count(self, string, group):
        value = self.counts[group]
        return value if string == "T" else value * h_units[1] // h_units[0]

    @property
    def units(self):
        return sum(self.count(string, group) for string in strings for group in groups)

    @property
    def longest(self):
        return max(self.lengths.values())

    @property
    def ratio(self):
        return self.longest / min(self.lengths.values())

    @property
    def footprint(self):
        """The units' widths and gaps times the longest unit, since every row is as tall as its longest unit."""
        return footprint([(self.widths[group], self.count(string, group)) for string in strings for group in groups],
                         self.longest)

    def worst_at(self, corner):
        return max(abs(value) for value in self.drifts[corner].values())

    def layout_counts(self, names):
        return {(string, names[group]): self.count(string, group) for string in strings for group in groups}

    def body_area(self, string=None):
        """Drawn body area in um² of one string's units, or of both."""
        chosen = strings if string is None else (string,)
        return sum(self.count(name, group) * self.widths[group] * self.lengths[group]
                   for name in chosen for group in groups)


def layable(counts, rows=3):
    try:
        arrangement(counts, rows)
    except ValueError:
        return False
    return True


def check_counts(counts):
    """Refuse T counts that R can't hold at 4/3 or that the array can't lay out point-symmetric."""
    for group in groups:
        value = counts.get(group)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1 or value % h_units[0]:
            raise ValueError(f"the {group} group needs a whole count of T units in steps of {h_units[0]},"
                             f" not {value!r}")
    network = Network(dict(counts), dict.fromkeys(groups, 1.0), dict.fromkeys(groups, 1.0))
    layout = network.layout_counts({group: group for group in groups})
    if not layable(layout):
        raise ValueError(f"counts {layout} can't be laid out point-symmetric in 3 rows")
    return network


def values(table, keys, counts, lengths):
    """T over the table's temperatures, keys naming each group's unit table."""
    return ohm({group: counts[group] * table.at(keys[group], lengths[group]) for group in groups})


def drift_pct(table, series, temps):
    base = series[table.index(reference)]
    return {temp: float((series[table.index(temp)] / base - 1) * 100) for temp in temps}


def judge(design, keys, counts, lengths, temps):
    return {corner: drift_pct(table, values(table, keys, counts, lengths), temps) for corner, table in design.items()}


def worst_over(drifts_by_corner):
    """Corner and temperature of the largest drift in size, and that drift."""
    corner, temp = max(((corner, temp) for corner, drifts in drifts_by_corner.items() for temp in drifts),
                       key=lambda key: abs(drifts_by_corner[key[0]][key[1]]))
    return corner, temp, drifts_by_corner[corner][temp]


def unit_curves(design, typical, key, length, temps):
    """A unit's resistance at 27 C and the drift temperatures, at each corner, against tt at 27 C."""
    base = design[typical].at(key, length)[design[typical].index(reference)]
    rows = []
    for table in design.values():
        series = table.at(key, length)
        rows.append([series[table.index(temp)] / base for temp in (reference, *temps)])
    return np.array(rows)


def spread(curves, negative, positive):
    """Worst drift of networks holding negative and positive (arrays) of T at tt and 27 C in X and P,
    the rest in S, over the columns of curves; a share that leaves S negative reads infinite."""
    negative, positive = np.asarray(negative, dtype=float), np.asarray(positive, dtype=float)
    series = 1 - parallel(negative, positive)
    usable = series >= 0
    shares = {"negative": negative, "parallel": positive, "series": np.where(usable, series, 0.0)}
    total = ohm({group: shares[group][..., None, None] * curves[group] for group in groups})
    worst = np.abs(total[..., 1:] / total[..., :1] - 1).max(axis=(-1, -2))
    return np.where(usable, worst, np.inf)


def solve_shares(curves, low=0.01, high=50.0, points=301, rounds=60):
    """Shares of T in X, P and S at tt and 27 C that minimise the worst drift, and that drift in %.

    A log grid over X and P finds the basin, and ever finer grids about the best point close in.
    """
    logs = np.linspace(math.log(low), math.log(high), points)
    first, second = np.meshgrid(logs, logs, indexing="ij")
    found = spread(curves, np.exp(first), np.exp(second))
    best = np.unravel_index(np.argmin(found), found.shape)
    centre = np.array([first[best], second[best]])
    value = found[best]
    span = 4 * (logs[1] - logs[0])
    steps = np.linspace(-1, 1, 21)
    for _ in range(rounds):
        first, second = np.meshgrid(centre[0] + span * steps, centre[1] + span * steps, indexing="ij")
        found = spread(curves, np.exp(first), np.exp(second))
        best = np.unravel_index(np.argmin(found), found.shape)
        if found[best] <= value:
            centre, value = np.array([first[best], second[best]]), found[best]
        span /= 2
    negative, positive = np.exp(centre)
    shares = {"negative": float(negative), "parallel": float(positive),
              "series": float(1 - parallel(negative, positive))}
    return shares, float(value) * 100


def series_solve(curves):
    """The series mix of X and S alone on the same curves: X's share and the worst drift in %."""
    fractions = np.linspace(0, 1, 100001)
    total = (fractions[:, None, None] * curves["negative"] + (1 - fractions[:, None, None]) * curves["series"])
    worst = np.abs(total[..., 1:] / total[..., :1] - 1).max(axis=(1, 2))
    best = int(np.argmin(worst))
    return float(fractions[best]), float(worst[best]) * 100


def sigma_estimate(kinds, widths, resistances, coefficients, length=share_length):
    """T's sigma in % and each group's part for group resistances in ohm, units of the given length.

    Counts may be fractional here, which is how widths are compared before counts exist.
    """
    sensitivity = sensitivities(resistances)
    parts = {}
    for group in groups:
        head, body = mismatch.unit_parts(kinds[group], widths[group], length, coefficients)
        count = resistances[group] / (head + body)
        variance = count * mismatch.unit_variance(kinds[group], widths[group], length, coefficients)
        parts[group] = 100 * sensitivity[group] * math.sqrt(variance) / resistances[group]
    return math.sqrt(sum(part ** 2 for part in parts.values())), parts


def body_area(kinds, widths, resistances, coefficients, length=share_length):
    """Body area in um² of T and R together for group resistances of T in ohm."""
    area = 0.0
    for group in groups:
        head, body = mismatch.unit_parts(kinds[group], widths[group], length, coefficients)
        area += resistances[group] / (head + body) * widths[group] * length
    return area * (h_units[0] + h_units[1]) / h_units[0]


def lagrange_areas(kinds, widths, lengths, resistances, coefficients, sigma_pct):
    """Body areas of T's groups that reach sigma_pct with the least total, area_g = lambda s_g A_g.

    A_g is the group's relative sigma times the square root of its area at the given unit.
    """
    sensitivity = sensitivities(resistances)
    weights = {}
    for group in groups:
        head, body = mismatch.unit_parts(kinds[group], widths[group], lengths[group], coefficients)
        relative = math.sqrt(mismatch.unit_variance(kinds[group], widths[group], lengths[group], coefficients))
        relative /= head + body
        weights[group] = sensitivity[group] * relative * math.sqrt(widths[group] * lengths[group])
    scale = sum(weights.values()) / (sigma_pct / 100) ** 2
    return {group: scale * weight for group, weight in weights.items()}


@dataclass(frozen=True)
class WidthChoice:
    widths: dict
    shares: dict
    worst_pct: float
    sigma_pct: float
    r_sigma_pct: float
    h_sigma_pct: float
    parts: dict
    area: float


def compare_widths(design, typical, kinds, candidates, coefficients, target_ohm, temps, keys_for):
    """Every combination of candidate widths, with its best shares, drift, sigma and area.

    candidates maps each group to its widths; keys_for(group, width) names the unit table.
    """
    choices = []
    for combination in itertools.product(*(candidates[group] for group in groups)):
        widths = dict(zip(groups, combination))
        curves = {group: unit_curves(design, typical, keys_for(group, widths[group]), share_length, temps)
                  for group in groups}
        shares, worst = solve_shares(curves)
        resistances = {group: share * target_ohm for group, share in shares.items()}
        if min(resistances.values()) <= 0:
            continue
        sigma, parts = sigma_estimate(kinds, widths, resistances, coefficients)
        r_sigma, _ = sigma_estimate(kinds, widths, {group: value * h_units[1] / h_units[0]
                                                    for group, value in resistances.items()}, coefficients)
        area = body_area(kinds, widths, resistances, coefficients)
        choices.append(WidthChoice(widths, shares, worst, sigma, r_sigma, math.hypot(sigma, r_sigma), parts, area))
    return choices


def rank_widths(choices, admissible, tie):
    """Admissible width choices, least drift first, and among those within tie of the least, least area."""
    kept = [choice for choice in choices if admissible(choice)]
    if not kept:
        return []
    least = min(choice.worst_pct for choice in kept)
    close = sorted((choice for choice in kept if choice.worst_pct <= least + tie), key=lambda choice: choice.area)
    rest = sorted((choice for choice in kept if choice.worst_pct > least + tie),
                  key=lambda choice: (choice.worst_pct, choice.area))
    return close + rest


class Grids:
    """Each group's unit read on its length grid: design values at the judged rows and sizing values at 27 C."""

    def __init__(self, design, sizing, keys, grids, temps):
        self.corners = list(design)
        self.grids = grids
        self.temps = tuple(temps)
        self.design, self.sizing = {}, {}
        for group in groups:
            rows = []
            for table in design.values():
                series = table.at(keys[group], grids[group])
                rows.append(series[[table.index(temp) for temp in (reference, *temps)]])
            self.design[group] = np.array(rows)
            self.sizing[group] = sizing.at(keys[group], grids[group])[sizing.index(reference)]
            if np.any(np.diff(self.sizing[group]) <= 0):
                raise ValueError(f"the {group} unit in the sizing table does not rise with l")

    def series_index(self, counts, negative, positive, target):
        """Grid index of the S length that puts T nearest the target, -1 where none can."""
        pair = parallel(counts["negative"] * self.sizing["negative"][negative],
                        counts["parallel"] * self.sizing["parallel"][positive])
        need = (target - pair) / counts["series"]
        on_grid = self.sizing["series"]
        upper = np.clip(np.searchsorted(on_grid, need), 1, len(on_grid) - 1)
        nearer = np.where(np.abs(on_grid[upper - 1] - need) <= np.abs(on_grid[upper] - need), upper - 1, upper)
        reachable = (need >= on_grid[0]) & (need <= on_grid[-1])
        return np.where(reachable, nearer, -1)

    def worst(self, counts, negative, positive, target):
        """Worst drift in % and the S index for arrays of X and P grid indices."""
        negative, positive = np.asarray(negative), np.asarray(positive)
        series = self.series_index(counts, negative, positive, target)
        found = {"negative": counts["negative"] * self.design["negative"][:, :, negative],
                 "parallel": counts["parallel"] * self.design["parallel"][:, :, positive],
                 "series": counts["series"] * self.design["series"][:, :, np.maximum(series, 0)]}
        total = ohm(found)
        worst = np.abs(total[:, 1:] / total[:, :1] - 1).max(axis=(0, 1)) * 100
        return np.where(series >= 0, worst, np.inf), series

    def start(self, counts, shares, typical_position, target, rounds=6):
        """Grid indices whose T at tt holds the given shares with T on target, or None out of bounds."""
        scale = target
        indices = {}
        for _ in range(rounds):
            for group in groups:
                wanted = shares[group] * scale / counts[group]
                row = self.design[group][typical_position, 0]
                position = int(np.searchsorted(row, wanted))
                if position == 0 and wanted < row[0] * (1 - 1e-9) or position >= len(row):
                    return None
                indices[group] = min(position, len(row) - 1)
            reached = ohm({group: counts[group] * self.sizing[group][indices[group]] for group in groups})
            scale *= target / reached
        return indices

    def refine(self, counts, indices, target, steps=(256, 64, 16, 4, 1), reach=3, limit=200):
        """Pattern search over the X and P grid indices, S following the target."""
        sizes = {group: len(self.grids[group]) for group in ("negative", "parallel")}
        centre = (indices["negative"], indices["parallel"])
        value, _ = self.worst(counts, [centre[0]], [centre[1]], target)
        value = float(value[0])
        offsets = np.arange(-reach, reach + 1)
        for step in steps:
            for _ in range(limit):
                first = np.clip(centre[0] + step * offsets, 0, sizes["negative"] - 1)
                second = np.clip(centre[1] + step * offsets, 0, sizes["parallel"] - 1)
                first, second = np.meshgrid(first, second, indexing="ij")
                found, _ = self.worst(counts, first.ravel(), second.ravel(), target)
                best = int(np.argmin(found))
                if not found[best] < value - 1e-12:
                    break
                centre, value = (int(first.ravel()[best]), int(second.ravel()[best])), float(found[best])
        _, series = self.worst(counts, [centre[0]], [centre[1]], target)
        return {"negative": centre[0], "parallel": centre[1], "series": int(series[0])}, value


def count_candidates(limit, step=h_units[0]):
    return [dict(zip(groups, triple)) for triple in itertools.product(range(step, limit + 1, step), repeat=3)
            if sum(triple) <= limit]


def solve(design, sizing, typical, keys, widths, shares, grids, target, temps, limit, names, tie, admissible=None):
    """Best network for the given widths and every one scored, best first.

    Each count triple starts at the lengths that hold the given shares and is refined on the
    grids. The pick is the least worst drift, then among those within tie of it the least
    footprint (widths and gaps times the longest unit), then the most equal lengths. admissible, when
    given, says whether a Network may be built.
    """
    reads = Grids(design, sizing, keys, grids, temps)
    typical_position = list(design).index(typical)
    scored = []
    for counts in count_candidates(limit):
        trial = Network(counts, dict.fromkeys(groups, 1.0), widths)
        if not layable(trial.layout_counts(names)):
            continue
        indices = reads.start(counts, shares, typical_position, target)
        if indices is None:
            continue
        indices, _ = reads.refine(counts, indices, target)
        if indices["series"] < 0:
            continue
        lengths = {group: float(grids[group][indices[group]]) for group in groups}
        drifts = judge(design, keys, counts, lengths, temps)
        corner, temp, value = worst_over(drifts)
        found = Network(dict(counts), lengths, dict(widths), abs(value), corner, temp, drifts)
        if admissible is None or admissible(found):
            scored.append(found)
    if not scored:
        raise ValueError(f"no admissible network of up to {limit} T units holds the shares with every length in bounds")
    least = min(network.worst_pct for network in scored)
    ranked = sorted(scored, key=lambda network: (network.worst_pct > least + tie, network.footprint
                                                 if network.worst_pct <= least + tie else network.worst_pct,
                                                 network.ratio, network.units))
    return ranked[0], ranked
