"""Unit counts, lengths and widths of the R and T networks, a minimax of T's drift over temperature and corners."""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hadtick import kit as kits
from hadtick.layout.patterns import arrangement
from hadtick.sizing import mismatch, network, rtc

# Half period T/2 = h R C / k + td, at 1 MHz
period = 1e-6
capacitance = 2e-12
mirror_ratio = 1.0
delay = 15e-9
target_ohm = (period / 2 - delay) * mirror_ratio / capacitance

# h as a ratio of unit counts, T units against R units
h_units = (3, 4)

reference = 27.0
corners = rtc.corners
drift_temperatures = (-40.0, 0.0, 60.0, 125.0)
curve_temperatures = tuple(sorted(set(range(-40, 130, 5)) | {27}))
longest = 60.0

# R(l) is read between geometric sample lengths and checked halfway between them. The ends of
# res_high_po carry a 1/l voltage term and the hh and ll sections add a hyperbolic l term, so
# the interpolation uses 1, l and 1/l over three neighbouring samples instead of a straight line.
sample_count = 21
interpolation_limit = 5e-4

count_step = 3
max_units = 60
keys_per_run = 3
tie_pct = 0.01

# Drift of T = h R and C after the mix, the budget line of the plan
budget_line_pct = 0.9
budget_lines_pct = {"sky130": budget_line_pct, "sg13g2": 0.25}
# Drift of h, the ratio of the two strings, the plan's tracking line
h_line_pct = 0.1

roles = ("negative", "positive")
kinds = ("negative", "positive", "third")

# Unit widths in um by kit and role, with the third type of the fractions study.
# res_xhigh_po at 5.73 um: at 2.85 um its bodies alone gave T a mismatch estimate of 0.076 %,
# and width is the only lever, since for a fixed resistance the body's area grows with w squared.
# On SG13G2 rhigh's sheet term (5 % um) weighs most per square, and rppd's width term (0.01 um^1.5
# over its width) is still some 37 % of its sheet term's variance at 1.2 um. 3 and 1.2 um bring the
# estimate of h, which adds those of T and R, under the 0.08 % aim.
unit_widths = {
    "sky130": {"negative": 5.73, "positive": 1.41, "third": 1.41},
    "sg13g2": {"negative": 3.0, "positive": 1.2, "third": 1.2},
}
third_kinds = {"sky130": "res_generic_po", "sg13g2": "rsil"}

# Widths tried for each group of the network. SKY130 takes every width its fixed-width devices
# come in. SG13G2's widths are free, so a short list spans the range where the series rppd,
# which carries most of the sensitivity, trades sigma against area.
network_widths = {
    "sg13g2": {"negative": (1.0, 1.5, 2.0, 2.5, 3.0, 4.0), "positive": (0.8, 1.0, 1.2, 1.6, 2.0)},
}

# The sigma rows that signoff samples over 40 seeds, each held to mismatch.target_pct
sigma_rows = {"sky130": ("T",), "sg13g2": ("T", "h")}

# Most T units of the network, the series array's 60, so the network has no more units than it
network_units = 60


@dataclass(frozen=True)
class Shape:
    name: str
    kind: str
    width: float


@dataclass(frozen=True)
class Plan:
    """What one kit's mix is made of and where it is simulated and judged."""

    kit: str
    shapes: dict
    corners: tuple
    typical: str
    design_library: str
    sizing_library: str
    line_pct: float
    candidates: dict = field(default_factory=dict)
    sigma_rows: tuple = ("T",)

    @property
    def negative(self):
        return self.shapes["negative"]

    @property
    def positive(self):
        return self.shapes["positive"]

    @property
    def separate_sizing(self):
        return self.sizing_library != self.design_library

    def group_kind(self, group):
        return self.negative.kind if group == "negative" else self.positive.kind

    def group_name(self, group):
        """Unit names of the tables: xhigh and high, and high_series for the series remainder."""
        return {"negative": self.negative.name, "parallel": self.positive.name,
                "series": f"{self.positive.name}_series"}[group]

    def group_names(self):
        return {group: self.group_name(group) for group in network.groups}

    def group_candidates(self, group):
        return self.candidates["negative" if group == "negative" else "positive"]

    def keys(self):
        """Every (kind, width) unit the tables hold, the series shapes first."""
        found = [(shape.kind, shape.width) for shape in self.shapes.values()]
        for group in network.groups:
            found += [(self.group_kind(group), width) for width in self.group_candidates(group)]
        return list(dict.fromkeys(found))


def unit_name(kind):
    """The unit type's name in the tables, res_xhigh_po as xhigh and rhigh as itself."""
    return kind.removeprefix("res_").removesuffix("_po")


def plan_for(kit):
    if kit.name not in unit_widths:
        raise ValueError(f"no resistor mix is set up for kit {kit.name}")
    simulation = rtc.setup(kit)
    widths = unit_widths[kit.name]
    chosen = {role: kits.device(kit, f"resistor.{role}") for role in roles}
    chosen["third"] = third_kinds[kit.name]
    shapes = {role: Shape(unit_name(kind), kind, widths[role]) for role, kind in chosen.items()}
    libraries = list(simulation.libraries)
    # SKY130 is judged for drift in the library that applies the stated coefficients and put on
    # value in the one signoff simulates; SG13G2 has one library for both.
    sizing = "combined" if "combined" in libraries else libraries[0]
    if kit.name in network_widths:
        candidates = network_widths[kit.name]
    else:
        candidates = {role: tuple(kit.resistors[chosen[role]]["widths"]) for role in roles}
    return Plan(kit.name, shapes, simulation.corners, simulation.typical, libraries[0], sizing,
                budget_lines_pct[kit.name], candidates, sigma_rows[kit.name])


toml_header = "# Generated by python3 -m hadtick.sizing.resmix --kit {kit} --write; edit the generator, not this file."


def interpolate(samples, values, lengths):
    """Values at the given lengths, from the three samples about each, in the basis 1, l, 1/l."""
    samples = np.asarray(samples, dtype=float)
    values = np.asarray(values, dtype=float)
    lengths = np.atleast_1d(np.asarray(lengths, dtype=float))
    if np.any(lengths < samples[0] - 1e-9) or np.any(lengths > samples[-1] + 1e-9):
        raise ValueError(f"l from {lengths.min():g} to {lengths.max():g} um lies outside the sampled"
                         f" {samples[0]:g} to {samples[-1]:g} um")
    first = np.clip(np.searchsorted(samples, lengths) - 2, 0, len(samples) - 3)
    picked = first[:, None] + np.arange(3)
    points = samples[picked]
    basis = np.stack([np.ones_like(points), points, 1 / points], axis=-1)
    wanted = np.stack([np.ones_like(lengths), lengths, 1 / lengths], axis=-1)
    weights = np.linalg.solve(np.transpose(basis, (0, 2, 1)), wanted[..., None])[..., 0]
    return np.einsum("mj,tmj->tm", weights, values[:, picked])


@dataclass(frozen=True)
class UnitTable:
    """Resistance of each unit kind over temperature (rows) at the sampled lengths (columns)."""

    temperatures: tuple
    lengths: tuple
    resistance: dict

    def __post_init__(self):
        lengths = np.asarray(self.lengths, dtype=float)
        if len(lengths) < 3 or np.any(np.diff(lengths) <= 0) or lengths[0] <= 0:
            raise ValueError(f"the unit table needs three or more rising positive lengths, not {list(self.lengths)}")
        for kind, values in self.resistance.items():
            values = np.asarray(values, dtype=float)
            if values.shape != (len(self.temperatures), len(lengths)):
                raise ValueError(f"unit {kind}: table of shape {values.shape} where"
                                 f" {(len(self.temperatures), len(lengths))} was expected")
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ValueError(f"unit {kind}: the table holds a resistance that is not positive")

    def at(self, kind, length):
        values = interpolate(self.lengths, self.resistance[kind], length)
        return values[:, 0] if np.ndim(length) == 0 else values

    def index(self, temp):
        for position, value in enumerate(self.temperatures):
            if abs(value - temp) < 1e-9:
                return position
        raise ValueError(f"the unit table has no row at {temp:g} C")

    def covers(self, low, high):
        return self.lengths[0] <= low + 1e-9 and self.lengths[-1] >= high - 1e-9


@dataclass
class Mix:
    t_negative: int
    t_positive: int
    l_negative: float
    l_positive: float
    worst_pct: float
    worst_corner: str
    worst_temp: float
    drifts: dict = field(default_factory=dict)

    @property
    def r_negative(self):
        return self.t_negative * h_units[1] // h_units[0]

    @property
    def r_positive(self):
        return self.t_positive * h_units[1] // h_units[0]

    @property
    def units(self):
        return self.t_negative + self.t_positive + self.r_negative + self.r_positive

    @property
    def ratio(self):
        return max(self.l_negative, self.l_positive) / min(self.l_negative, self.l_positive)

    def counts(self):
        return {("T", "negative"): self.t_negative, ("T", "positive"): self.t_positive,
                ("R", "negative"): self.r_negative, ("R", "positive"): self.r_positive}

    def worst_at(self, corner):
        return max(abs(value) for value in self.drifts[corner].values())


def string_ohm(table, negative, positive, l_negative, l_positive):
    return negative * table.at("negative", l_negative) + positive * table.at("positive", l_positive)


def drift_pct(table, values, temps, reference=reference):
    base = values[table.index(reference)]
    return {temp: float((values[table.index(temp)] / base - 1) * 100) for temp in temps}


def worst(drifts):
    """The temperature with the largest drift in size, and that drift."""
    temp = max(drifts, key=lambda key: abs(drifts[key]))
    return temp, drifts[temp]


def worst_over(drifts_by_corner):
    """Corner and temperature of the largest drift in size, and that drift."""
    corner, temp = max(((corner, temp) for corner, drifts in drifts_by_corner.items() for temp in drifts),
                       key=lambda key: abs(drifts_by_corner[key[0]][key[1]]))
    return corner, temp, drifts_by_corner[corner][temp]


def judge(design, t_negative, t_positive, l_negative, l_positive, temps=drift_temperatures):
    """T string drift against the same corner's 27 C, for every corner of the design tables."""
    return {corner: drift_pct(table, string_ohm(table, t_negative, t_positive, l_negative, l_positive), temps)
            for corner, table in design.items()}


def grid_points(low, high, grid):
    first, last = math.ceil(low / grid - 1e-9), math.floor(high / grid + 1e-9)
    return np.round(np.arange(first, last + 1) * grid, 6)


def bounds(lmin, lmax, role):
    low = lmin[role] if isinstance(lmin, dict) else lmin
    return float(low), float(lmax)


def positive_lengths(sizing, t_negative, t_positive, l_negative, target, positive_grid):
    """Grid length of the positive units that puts the T string nearest the target, NaN where none can."""
    row = sizing.index(reference)
    on_grid = sizing.at("positive", positive_grid)[row]
    if np.any(np.diff(on_grid) <= 0):
        raise ValueError("the positive unit in the sizing table does not rise with l")
    need = (target - t_negative * sizing.at("negative", np.atleast_1d(l_negative))[row]) / t_positive
    upper = np.clip(np.searchsorted(on_grid, need), 1, len(on_grid) - 1)
    nearer = np.where(np.abs(on_grid[upper - 1] - need) <= np.abs(on_grid[upper] - need), upper - 1, upper)
    reachable = (need >= on_grid[0]) & (need <= on_grid[-1])
    return np.where(reachable, positive_grid[nearer], np.nan)


def candidates(step=count_step, limit=max_units):
    return [(t_negative, t_positive) for t_negative in range(step, limit + 1, step)
            for t_positive in range(step, limit + 1 - t_negative, step)]


def score(design, sizing, target=target_ohm, temps=drift_temperatures, step=count_step, limit=max_units,
          grid=0.005, lmin=0.5, lmax=longest):
    """Every candidate at its best pair of lengths, judged on the worst drift over the design corners.

    design maps each corner to the unit table the drift is judged on, sizing is the table the
    string is put on target in. l_negative runs over the whole grid between its bounds, and each
    step takes the l_positive that meets the target.
    """
    grids = {}
    for role in roles:
        low, high = bounds(lmin, lmax, role)
        for table in (*design.values(), sizing):
            if not table.covers(low, high):
                raise ValueError(f"the unit table covers l from {table.lengths[0]:g} to {table.lengths[-1]:g} um,"
                                 f" short of the {low:g} to {high:g} um searched for the {role} unit")
        grids[role] = grid_points(low, high, grid)
    if min(len(points) for points in grids.values()) < 2:
        return []

    rows = [design[corner].index(temp) for corner in design for temp in (reference, *temps)]
    count = 1 + len(temps)
    shaped = {}
    for role in roles:
        shaped[role] = np.stack([table.at(role, grids[role])[rows[position * count:(position + 1) * count]]
                                 for position, table in enumerate(design.values())])

    mixes = []
    for t_negative, t_positive in candidates(step, limit):
        matched = positive_lengths(sizing, t_negative, t_positive, grids["negative"], target, grids["positive"])
        usable = np.flatnonzero(np.isfinite(matched))
        if not len(usable):
            continue
        positive_index = np.searchsorted(grids["positive"], matched[usable] - 1e-9)
        strings = t_negative * shaped["negative"][:, :, usable] + t_positive * shaped["positive"][:, :, positive_index]
        spread = np.abs(strings[:, 1:] / strings[:, :1] - 1).max(axis=(0, 1)) * 100

        lengths_negative, lengths_positive = grids["negative"][usable], matched[usable]
        ratios = np.maximum(lengths_negative, lengths_positive) / np.minimum(lengths_negative, lengths_positive)
        close = np.flatnonzero(spread <= spread.min() + 1e-12)
        best = close[np.argmin(ratios[close])]
        l_negative, l_positive = float(lengths_negative[best]), float(lengths_positive[best])

        drifts = judge(design, t_negative, t_positive, l_negative, l_positive, temps)
        corner, temp, value = worst_over(drifts)
        mixes.append(Mix(t_negative, t_positive, l_negative, l_positive, abs(value), corner, temp, drifts))
    return mixes


def pick(scored, tie=tie_pct):
    """Index of the least worst drift, among those within `tie` of it the most equal lengths, then fewest units.

    scored holds (worst_pct, length ratio, units) per candidate.
    """
    least = min(entry[0] for entry in scored)
    close = [index for index, entry in enumerate(scored) if entry[0] <= least + tie]
    return min(close, key=lambda index: (scored[index][1], scored[index][2], scored[index][0]))


def choose(mixes, tie=tie_pct, admissible=None):
    """Best mix and the candidates it was picked from, best first, the rest by worst drift."""
    kept = [mix for mix in mixes if admissible is None or admissible(mix)]
    if not kept:
        raise ValueError("no buildable mix reaches the target with both lengths in bounds")
    best = kept[pick([(mix.worst_pct, mix.ratio, mix.units) for mix in kept], tie)]
    ranked = sorted(kept, key=lambda mix: (mix.worst_pct, mix.ratio, mix.units))
    ranked.remove(best)
    return best, [best] + ranked


def solve(design, sizing, target=target_ohm, temps=drift_temperatures, step=count_step, limit=max_units,
          grid=0.005, lmin=0.5, lmax=longest, tie=tie_pct, admissible=None):
    """Best mix and every scored candidate, best first. admissible, when given, says whether a Mix can be built."""
    mixes = score(design, sizing, target, temps, step, limit, grid, lmin, lmax)
    if not mixes:
        raise ValueError(f"no buildable mix of up to {limit} T units reaches {target:.0f} ohm"
                         f" with both lengths from {lmin} to {lmax:g} um")
    return choose(mixes, tie, admissible)


def minimax_fractions(curves, scales=None, steps=200):
    """Resistance fractions at tt (summing to 1) that minimise the largest drift of a series mix.

    curves holds each type's relative drift in the judged columns (corner and temperature), one
    row per type. scales holds each type's 27 C resistance in the column's corner against tt,
    which moves the fractions away from their tt values. Each column's drift is then a ratio of
    two linear forms in the fractions, so every level set of the worst drift is a polytope. We
    bisect on that level and test each polytope for a vertex, where as many constraints as there
    are free fractions hold with equality.
    """
    curves = np.asarray(curves, dtype=float)
    types, columns = curves.shape
    scales = np.ones_like(curves) if scales is None else np.asarray(scales, dtype=float)
    if scales.shape != curves.shape or np.any(scales <= 0):
        raise ValueError("the scales of a mix must be positive and shaped as its curves")

    def spread(fractions):
        weights = fractions[:, None] * scales
        return float(np.max(np.abs((weights * curves).sum(0) / weights.sum(0))))

    pure = [spread(row) for row in np.eye(types)]
    best = np.eye(types)[int(np.argmin(pure))]
    if types == 1:
        return best, pure[0]

    combinations = np.array(list(itertools.combinations(range(2 * columns + types), types - 1)))
    bounds_rows = -np.eye(types)

    def vertex(level):
        rows = [scales[:, column] * (sign * curves[:, column] - level)
                for column in range(columns) for sign in (1, -1)]
        rows = np.vstack([np.array(rows), bounds_rows])
        systems = np.concatenate([rows[combinations], np.ones((len(combinations), 1, types))], axis=1)
        solvable = np.abs(np.linalg.det(systems)) > 1e-14
        if not solvable.any():
            return None
        right = np.zeros(types)
        right[-1] = 1.0
        points = np.linalg.solve(systems[solvable], np.broadcast_to(right, (solvable.sum(), types))[..., None])[..., 0]
        feasible = np.all(points @ rows.T <= 1e-13, axis=1)
        return points[np.argmax(feasible)] if feasible.any() else None

    low, high = 0.0, min(pure)
    for _ in range(steps):
        if high - low <= 1e-15:
            break
        middle = (low + high) / 2
        point = vertex(middle)
        if point is None:
            low = middle
        else:
            high = middle
            if spread(point) < spread(best):
                best = point
    return best, spread(best)


def budget_met(worst_pct, line_pct):
    return abs(worst_pct) <= line_pct


def toml_value(value):
    return f'"{value}"' if isinstance(value, str) else f"{value}"


def render_toml(kit, plan, chosen, result):
    """The network's table: units, strings as segments of branches, the array and the results."""
    lines = [toml_header.format(kit=kit.name),
             f'kit = "{kit.name}"',
             f"h = {h_units[0] / h_units[1]}"]
    for group in network.groups:
        kind, width = plan.group_kind(group), chosen.widths[group]
        lines += ["", f"[unit.{plan.group_name(group)}]", f'kind = "{kind}"',
                  f'device = "{kit.resistor_device(kind, width)}"',
                  f"w = {width}",
                  f"l = {chosen.lengths[group]}",
                  f'tc = "{kit.resistors[kind]["tc"]}"']
    lines += ["", "# A string is a series of segments, from its P port to its N port. A segment lists its parallel",
              "# branches, and a branch is one unit type's units in series.", "[string]"]
    for string in network.strings:
        segments = []
        for segment in (("negative", "parallel"), ("series",)):
            branches = ", ".join(f'{{unit = "{plan.group_name(group)}", count = {chosen.count(string, group)}}}'
                                 for group in segment)
            segments.append(f"[{branches}]")
        lines.append(f"{string} = [{', '.join(segments)}]")
    lines += ["", "[array]", "rows = 3", f'dummy = "{plan.group_name("series")}"', "", "[result]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in result.items()]
    return "\n".join(lines) + "\n"


def layable(mix, rows=3):
    try:
        arrangement(mix.counts(), rows)
    except ValueError:
        return False
    return True


def sample_lengths(low, high=longest, count=sample_count):
    """Geometric sample lengths from low to high, and the lengths halfway between them."""
    samples = np.round(np.geomspace(low, high, count), 3)
    checks = np.round(np.sqrt(samples[1:] * samples[:-1]), 3)
    return tuple(float(value) for value in samples), tuple(float(value) for value in checks)


def sample_unit(kit, kind, width, length):
    if kind == "res_generic_po":
        return rtc.generic(kit, width, length)
    return rtc.fixed(kit, kind, width, length)


def tables(kit, plan, out, workers=None):
    """UnitTables of the design library at every corner and of the sizing library at the typical
    corner, and the worst interpolation miss.

    The tables hold every (kind, width) unit of plan.keys() under that key, and the series mix's
    shapes under their roles as well.
    """
    shortest = min(kit.resistors[kind]["lmin"] for kind, _ in plan.keys() if kind in kit.resistors)
    samples, checks = sample_lengths(shortest)
    simulation = rtc.setup(kit)
    folder = Path(out) / "resmix"
    keys = plan.keys()

    # ngspice slows down faster than the deck grows, so a few unit types go in each run
    parts = [keys[first:first + keys_per_run] for first in range(0, len(keys), keys_per_run)]
    jobs = {}
    for number, part in enumerate(parts):
        units = [sample_unit(kit, kind, width, length) for kind, width in part for length in (*samples, *checks)]
        places = [(plan.design_library, plan.corners)]
        if plan.separate_sizing:
            places.append((plan.sizing_library, (plan.typical,)))
        for library, corners in places:
            found = rtc.jobs_for(simulation, folder / f"part{number}", units, curve_temperatures, [library], corners)
            jobs.update({(*key, number): arguments for key, arguments in found.items()})
    results = rtc.run_all(jobs, workers)

    found, misses = {}, []
    width = len(samples) + len(checks)
    for library, corner, number in results:
        resistance = found.setdefault((library, corner), {})
        values = results[(library, corner, number)]
        for position, unit in enumerate(parts[number]):
            block = values[:, width * position:width * (position + 1)]
            resistance[unit] = block[:, :len(samples)]
            misses.append(bend(samples, resistance[unit], checks, block[:, len(samples):]))
    for key, resistance in found.items():
        for role, shape in plan.shapes.items():
            resistance[role] = resistance[(shape.kind, shape.width)]
        found[key] = UnitTable(curve_temperatures, samples, resistance)
    design = {corner: found[(plan.design_library, corner)] for corner in plan.corners}
    return design, found[(plan.sizing_library, plan.typical)], check_interpolation(max(misses))


def bend(samples, values, checks, check_values):
    """Largest relative miss of the interpolation at the check lengths."""
    guessed = interpolate(samples, values, checks)
    return float(np.max(np.abs(guessed / np.asarray(check_values, dtype=float) - 1)))


def check_interpolation(value, limit=interpolation_limit):
    if value > limit:
        raise ValueError(f"R(l) interpolated between the sample lengths misses by {value:.2e} at a check length,"
                         f" more than the {limit:g} the sizing accepts")
    return value


def fractions_study(design, mix, corner_names, typical):
    """Minimax fractions for each set of types, judged over the named corners."""
    lengths = {"negative": mix.l_negative, "positive": mix.l_positive, "third": mix.l_positive}
    base = {kind: design[typical].at(kind, lengths[kind])[design[typical].index(reference)] for kind in kinds}
    curves, scales = {}, {}
    for kind in kinds:
        curve, scale = [], []
        for corner in corner_names:
            table = design[corner]
            values = table.at(kind, lengths[kind])
            here = values[table.index(reference)]
            curve += [values[table.index(temp)] / here - 1 for temp in drift_temperatures]
            scale += [here / base[kind]] * len(drift_temperatures)
        curves[kind], scales[kind] = curve, scale

    studies = {}
    for types in (("negative", "positive"), ("negative", "third"), ("negative", "positive", "third")):
        fractions, spread = minimax_fractions([curves[kind] for kind in types], [scales[kind] for kind in types])
        studies[types] = (dict(zip(types, fractions)), spread * 100)
    return studies


def curvatures(table, mix):
    """TC2 of each type at the mix's lengths, fitted about 27 C over the table's temperatures."""
    lengths = {"negative": mix.l_negative, "positive": mix.l_positive, "third": mix.l_positive}
    return {kind: rtc.fit(table.temperatures, table.at(kind, lengths[kind]), reference).tc2 for kind in kinds}


def tidy(value, places=4):
    """Drop the sign of a value that prints as zero."""
    return round(value, places) + 0.0


def string_figures(design, sizing, mix):
    """T and R of the chosen mix in every table, and their drift per corner."""
    figures = {"t": {}, "r": {}, "t_drifts": {}, "r_drifts": {}, "h_drifts": {}}
    for corner, table in design.items():
        t_string = string_ohm(table, mix.t_negative, mix.t_positive, mix.l_negative, mix.l_positive)
        r_string = string_ohm(table, mix.r_negative, mix.r_positive, mix.l_negative, mix.l_positive)
        figures["t"][corner], figures["r"][corner] = t_string, r_string
        figures["t_drifts"][corner] = drift_pct(table, t_string, drift_temperatures)
        figures["r_drifts"][corner] = drift_pct(table, r_string, drift_temperatures)
        figures["h_drifts"][corner] = drift_pct(table, t_string / r_string, drift_temperatures)
    figures["t_sizing"] = string_ohm(sizing, mix.t_negative, mix.t_positive, mix.l_negative, mix.l_positive)
    figures["r_sizing"] = string_ohm(sizing, mix.r_negative, mix.r_positive, mix.l_negative, mix.l_positive)
    return figures


def string_units(plan, mix, string):
    """The string's units as (kind, width, length, count), for the formulas in hadtick.sizing.mismatch."""
    counts = {"T": (mix.t_negative, mix.t_positive), "R": (mix.r_negative, mix.r_positive)}[string]
    lengths = (mix.l_negative, mix.l_positive)
    return [(plan.shapes[role].kind, plan.shapes[role].width, length, count)
            for role, length, count in zip(roles, lengths, counts)]


def estimates(kit, plan, mix):
    """T and R from the kit's model formulas and the Pelgrom estimate of each string's sigma, and
    the estimate of h = T/R, whose strings are drawn from separate units."""
    coefficients = mismatch.read_coefficients(kit)
    found = {string: (mismatch.string_ohm(string_units(plan, mix, string), coefficients),
                      mismatch.string_sigma_pct(string_units(plan, mix, string), coefficients))
             for string in ("T", "R")}
    found["h"] = (found["T"][0] / found["R"][0], math.hypot(found["T"][1], found["R"][1]))
    return found


def unit_area(plan, mix):
    """Drawn body area of the T and R units in um², heads and spacing left out."""
    lengths = {"negative": mix.l_negative, "positive": mix.l_positive}
    counts = {"negative": mix.t_negative + mix.r_negative, "positive": mix.t_positive + mix.r_positive}
    return {role: counts[role] * plan.shapes[role].width * lengths[role] for role in roles}


def drift_rows(say, names, figures, corner_width, ratio_label):
    """T, R and their ratio against 27 C at each corner and drift row temperature, then a blank line."""
    say(f"{'corner':<{corner_width}} {'temp (C)':>8} {'T %':>9} {'R %':>9} {ratio_label:>9}")
    for corner in names:
        for temp in drift_temperatures:
            say(f"{corner:<{corner_width}} {temp:>8g} {figures['t_drifts'][corner][temp]:>+9.4f}"
                f" {figures['r_drifts'][corner][temp]:>+9.4f} {tidy(figures['h_drifts'][corner][temp]):>+9.4f}")
    say("")


def report(kit, plan, design, sizing, miss, mix, ranking, unconstrained, typical_alone, limit=max_units, grid=0.01):
    out = []
    say = out.append
    names = list(design)
    typical = plan.typical
    negative, positive, third = (plan.shapes[kind] for kind in kinds)
    say(f"Resistor mix for {kit.name}: T/2 = h R C / k + td with C = {capacitance * 1e12:g} pF, k = {mirror_ratio:g},"
        f" td = {delay * 1e9:g} ns at {1 / period / 1e6:g} MHz")
    say(f"T string target {target_ohm:.0f} ohm in libs.tech/{plan.sizing_library} at {typical} and {reference:g} C,"
        f" h = {h_units[0]}/{h_units[1]} as unit counts")
    say(f"Drift judged in libs.tech/{plan.design_library} at {', '.join(names)}, each against its own {reference:g} C,"
        f" {rtc.bias * 1000:g} mV per unit")
    say(f"R(l) read from {len(sizing.lengths)} lengths between {sizing.lengths[0]:g} and {sizing.lengths[-1]:g} um"
        f" (off by at most {miss:.1e} halfway between them), both lengths on a {grid:g} um grid up to {longest:g} um")
    say("")

    t_negative, t_positive = f"t_{negative.name}", f"t_{positive.name}"
    l_negative, l_positive = f"l_{negative.name}", f"l_{positive.name}"
    column = max(7, len(t_negative))
    say(f"Candidates: {t_negative} and {t_positive} in steps of {count_step}, at most {limit} T units,"
        f" r counts 4/3 of the t counts, each at its best {l_negative}, by worst drift over the corners"
        f" ({typical} % is the worst at {typical} alone)")
    typical_column = max(7, len(typical) + 2)
    at_column = max(9, max(len(corner) for corner in names) + 4)
    say(f"{t_negative:>{column}} {t_positive:>6} {'units':>5} {l_negative:>8} {l_positive:>8} {'ratio':>6}"
        f" {'worst %':>8} {'at':>{at_column}} {typical + ' %':>{typical_column}}  lays out")
    shown = sorted(ranking, key=lambda entry: (entry.worst_pct, entry.ratio, entry.units))[:10]
    if mix not in shown:
        shown.append(mix)
    for entry in shown:
        chosen = "  chosen" if entry is mix else ""
        say(f"{entry.t_negative:>{column}} {entry.t_positive:>6} {entry.units:>5} {entry.l_negative:>8.3f}"
            f" {entry.l_positive:>8.3f} {entry.ratio:>6.3f} {entry.worst_pct:>8.4f}"
            f" {entry.worst_corner + ' ' + format(entry.worst_temp, 'g'):>{at_column}}"
            f" {entry.worst_at(typical):>{typical_column}.4f}  {'yes' if layable(entry) else 'no'}{chosen}")
    say(f"The pick is the least worst drift, then among those within {tie_pct:g} % of it the most equal lengths,"
        " then the fewest units.")
    if (unconstrained.t_negative, unconstrained.t_positive) != (mix.t_negative, mix.t_positive):
        say(f"The best mix overall ({unconstrained.t_negative}/{unconstrained.t_positive}) can't be laid out"
            " point-symmetric in 3 rows, so the best one that can is taken.")
    say("")

    say("Chosen mix")
    say(f"{'string':<7} {negative.name:>5} {positive.name:>5} {'units':>5}")
    say(f"{'T':<7} {mix.t_negative:>5} {mix.t_positive:>5} {mix.t_negative + mix.t_positive:>5}")
    say(f"{'R':<7} {mix.r_negative:>5} {mix.r_positive:>5} {mix.r_negative + mix.r_positive:>5}")
    say(f"{l_negative} = {mix.l_negative:.3f} um at w = {negative.width:g} um, {l_positive} = {mix.l_positive:.3f} um"
        f" at w = {positive.width:g} um (ratio {mix.ratio:.4f})")
    say("")

    figures = string_figures(design, sizing, mix)
    temps = sizing.temperatures
    curves = {corner: drift_pct(design[corner], figures["t"][corner], temps) for corner in names}
    width = max(9, max(len(corner) for corner in names) + 2)
    if plan.separate_sizing:
        sizing_curve = drift_pct(sizing, figures["t_sizing"], temps)
        comparison = f"{plan.sizing_library} {typical} %"
        say(f"Residual curve of the T string against each corner's 27 C ({plan.sizing_library} {typical} shown for"
            f" comparison, it holds {negative.kind} flat)")
    else:
        say("Residual curve of the T string against each corner's 27 C")
    say(f"{'temp (C)':>8} " + " ".join(f"{corner + ' %':>{width}}" for corner in names)
        + (f" {comparison:>14}" if plan.separate_sizing else ""))
    for temp in temps:
        marker = "  drift row" if temp in drift_temperatures else ""
        say(f"{temp:>8g} " + " ".join(f"{curves[corner][temp]:>+{width}.4f}" for corner in names)
            + (f" {sizing_curve[temp]:>+14.4f}" if plan.separate_sizing else "") + marker)
    curve_corner, curve_temp, curve_worst = worst_over(curves)
    say(f"Worst over the curves {curve_worst:+.4f} % at {curve_corner} {curve_temp:g} C, over the drift row"
        f" {mix.drifts[mix.worst_corner][mix.worst_temp]:+.4f} % at {mix.worst_corner} {mix.worst_temp:g} C")
    say("")

    corner_width = max(6, max(len(corner) for corner in names))
    say("Drift at the drift row's temperatures against the same corner's 27 C")
    drift_rows(say, names, figures, corner_width, "T/R %")

    say("Residual of T per corner, the worst of its drift row")
    for corner in names:
        temp, value = worst(mix.drifts[corner])
        say(f"{corner:<{corner_width}} {abs(value):.4f} % at {temp:g} C")
    say("")

    say(f"Budget line for R, h and C after the mix, judged on the worst of the drift row over {', '.join(names)}")
    say(f"±{plan.line_pct:.2f} %, worst {mix.worst_pct:.4f} % at {mix.worst_corner} {mix.worst_temp:g} C,"
        f" {'met' if budget_met(mix.worst_pct, plan.line_pct) else 'NOT MET'}")
    h_worst = max(abs(value) for drifts in figures["h_drifts"].values() for value in drifts.values())
    say(f"Tracking line for h ±{h_line_pct:.2f} %, worst {tidy(h_worst):.4f} %,"
        f" {'met' if budget_met(h_worst, h_line_pct) else 'NOT MET'}")
    say("")

    alone = typical_alone
    alone_corner, alone_temp, alone_worst = worst_over(judge(design, alone.t_negative, alone.t_positive,
                                                             alone.l_negative, alone.l_positive))
    say("Cost of the corner spread")
    say(f"The chosen mix leaves {mix.worst_at(typical):.4f} % at {typical} alone and {mix.worst_pct:.4f} % over all"
        f" corners ({mix.worst_pct - mix.worst_at(typical):+.4f} points).")
    say(f"Sized for {typical} alone the solver would take {alone.t_negative}/{alone.t_positive} at"
        f" {l_negative} = {alone.l_negative:.3f} and {l_positive} = {alone.l_positive:.3f} um, which leaves"
        f" {alone.worst_pct:.4f} % at {typical} but {alone_worst:+.4f} % at {alone_corner} {alone_temp:g} C.")
    say("")

    formulas = estimates(kit, plan, mix)
    figures["formulas"] = formulas
    row = sizing.index(reference)
    reading_width = max(11, max(len(corner) for corner in names) + 9)
    if plan.separate_sizing:
        say(f"String resistance at {reference:g} C (the libraries' sheet values differ; the formula column is the"
            f" {plan.sizing_library} library's subcircuit equations at {typical}, without temperature and voltage"
            " terms)")
        say(f"{'string':<7} {plan.sizing_library + ' ' + typical:>12} {'formula':>10} "
            + " ".join(f"{plan.design_library + ' ' + corner:>{reading_width}}" for corner in names)
            + f" {typical + ' against ' + plan.sizing_library:>20}")
    else:
        say(f"String resistance at {reference:g} C (the formula column is the kit's subcircuit equations at"
            f" {typical}, without temperature and voltage terms)")
        say(f"{'string':<7} {'formula':>10} " + " ".join(f"{corner:>{reading_width}}" for corner in names))
    for string in ("T", "R"):
        key = string.lower()
        on_sizing = figures[f"{key}_sizing"][row]
        readings = {corner: figures[key][corner][design[corner].index(reference)] for corner in names}
        if plan.separate_sizing:
            say(f"{string:<7} {on_sizing:>12.1f} {formulas[string][0]:>10.1f} "
                + " ".join(f"{readings[corner]:>{reading_width}.1f}" for corner in names)
                + f" {(readings[typical] / on_sizing - 1) * 100:>+19.2f}%")
        else:
            say(f"{string:<7} {formulas[string][0]:>10.1f} "
                + " ".join(f"{readings[corner]:>{reading_width}.1f}" for corner in names))
    say("")

    say("Mismatch estimate from the kit's Pelgrom coefficients (bodies and heads)")
    for string in ("T", "R"):
        sigma = formulas[string][1]
        say(f"{string}: sigma {sigma:.4f} % of its value, target {mismatch.target_pct:g} %,"
            f" {'met' if sigma <= mismatch.target_pct else 'NOT MET'}")
    sigma = formulas["h"][1]
    say(f"h: sigma {sigma:.4f} % (T and R apart), line {mismatch.line_pct:g} %,"
        f" {'met' if sigma <= mismatch.line_pct else 'NOT MET'}")
    areas = unit_area(plan, mix)
    say(f"Body area of the units {sum(areas.values()):.0f} um² ({negative.name} {areas['negative']:.0f},"
        f" {positive.name} {areas['positive']:.0f}), without heads, dummies and spacing")
    say("")

    typical_row = design[typical].index(reference)
    chosen_fraction = (mix.t_negative * design[typical].at("negative", mix.l_negative)[typical_row]
                       / figures["t"][typical][typical_row])
    studies = fractions_study(design, mix, names, typical)
    labels = {kind: plan.shapes[kind].kind for kind in kinds}
    say(f"Continuous mixes, resistance fractions at {typical} and 27 C, minimax over the drift row at"
        f" {', '.join(names)} ({third.name} at {l_positive})")
    label_width = max(44, len(" + ".join(labels.values())) + 1)
    fraction_widths = [max(7, len(plan.shapes[kind].name)) for kind in kinds]
    say(f"{'types':<{label_width}} " + " ".join(f"{plan.shapes[kind].name:>{size}}"
                                                 for kind, size in zip(kinds, fraction_widths[:2]))
        + f" {third.name:>{max(8, len(third.name))}} {'worst %':>8}")
    for types, (share, spread) in studies.items():
        name = " + ".join(labels[kind] for kind in types)
        say(f"{name:<{label_width}} {tidy(share.get('negative', 0)):>{fraction_widths[0]}.4f}"
            f" {tidy(share.get('positive', 0)):>{fraction_widths[1]}.4f}"
            f" {tidy(share.get('third', 0)):>{max(8, len(third.name))}.4f} {spread:>8.4f}")
    typical_share, typical_spread = fractions_study(design, mix, [typical], typical)[("negative", "positive")]
    two = studies[("negative", "positive")][1]
    three = studies[("negative", "positive", "third")][1]
    upward = all(value > 0 for value in curvatures(design[typical], mix).values())
    reason = ", as all three types curve upward" if upward else ""
    if two - three < 0.001:
        verdict = f"does not help{reason}"
    elif two - three < 0.05:
        verdict = f"hardly helps{reason}"
    else:
        verdict = "helps"
    say(f"A third series type ({third.kind}) {verdict}. The continuous optimum goes from {two:.4f} %"
        f" to {three:.4f} % ({tidy(three - two):+.4f} points).")
    say(f"The chosen counts and lengths hold {chosen_fraction:.4f} of the {typical} resistance in {negative.kind}"
        f" and leave {mix.worst_pct:.4f} %. At {typical} alone the continuous optimum is {typical_spread:.4f} % at a"
        f" fraction of {typical_share['negative']:.4f}.")
    return "\n".join(out), figures


def distinct(entries):
    """Entries in order with repeats of the same object left out."""
    seen, kept = set(), []
    for entry in entries:
        if id(entry) not in seen:
            seen.add(id(entry))
            kept.append(entry)
    return kept


def network_keys(plan, widths):
    return {group: (plan.group_kind(group), widths[group]) for group in network.groups}


def network_segments(plan, chosen, string):
    """The string as segments of (kind, width, length, count) branches, for hadtick.sizing.mismatch."""
    def branch(group):
        return (plan.group_kind(group), chosen.widths[group], chosen.lengths[group], chosen.count(string, group))
    return [[branch("negative"), branch("parallel")], [branch("series")]]


def network_estimates(coefficients, plan, chosen):
    """T and R of the network from the model formulas with their sigma, and the sigma of h = T/R."""
    found = {string: mismatch.network_sigma(network_segments(plan, chosen, string), coefficients)
             for string in network.strings}
    found["h"] = mismatch.ratio_sigma_pct(found["T"], found["R"])
    return found


def sigma_met(plan, t_sigma, r_sigma, h_sigma):
    """The plan's 0.1 % line on T, R and h, and the sizing target on the rows signoff samples."""
    figures = {"T": t_sigma, "R": r_sigma, "h": h_sigma}
    return (all(value <= mismatch.line_pct for value in figures.values())
            and all(figures[row] <= mismatch.target_pct for row in plan.sigma_rows))


@dataclass
class Design:
    """The chosen network and what it was picked from."""

    choice: network.WidthChoice
    chosen: network.Network
    scored: list
    choices: list
    ranked: list
    area_cap: float
    footprint_cap: float


def solve_network(kit, plan, design, sizing, area_cap, footprint_cap, grid, limit=network_units, tie=tie_pct,
                  coefficients=None):
    """Widths first, from the shares each combination allows, then counts and lengths for them.

    A width combination may be used when its sigma estimates meet sigma_met and its body area
    stays within area_cap, the series array's. The least drift is taken, and among those within
    tie of it the least area. Its counts and lengths then come from network.solve, held to the
    same sigma and area and to the series array's footprint, and the next combination is tried
    where none qualifies.
    """
    coefficients = coefficients or mismatch.read_coefficients(kit)
    kinds = {group: plan.group_kind(group) for group in network.groups}
    candidates = {group: plan.group_candidates(group) for group in network.groups}
    choices = network.compare_widths(design, plan.typical, kinds, candidates, coefficients, target_ohm,
                                     drift_temperatures, lambda group, width: (plan.group_kind(group), width))

    def width_fits(choice):
        return sigma_met(plan, choice.sigma_pct, choice.r_sigma_pct, choice.h_sigma_pct) and choice.area <= area_cap

    def network_fits(found):
        estimates = network_estimates(coefficients, plan, found)
        return (sigma_met(plan, estimates["T"].sigma_pct, estimates["R"].sigma_pct, estimates["h"])
                and found.body_area() <= area_cap and found.footprint <= footprint_cap)

    ranked = network.rank_widths(choices, width_fits, tie)
    for choice in ranked:
        grids = {group: grid_points(kit.resistors[kinds[group]]["lmin"], longest, grid) for group in network.groups}
        try:
            chosen, scored = network.solve(design, sizing, plan.typical, network_keys(plan, choice.widths),
                                           choice.widths, choice.shares, grids, target_ohm, drift_temperatures,
                                           limit, plan.group_names(), tie, network_fits)
        except ValueError:
            continue
        return Design(choice, chosen, scored, choices, ranked, area_cap, footprint_cap)
    raise ValueError(f"no network of up to {limit} T units meets the sigma target and the series array's"
                     f" {area_cap:.0f} um² of bodies at any of the candidate widths")


def network_figures(design, sizing, plan, chosen):
    keys = network_keys(plan, chosen.widths)
    r_counts = {group: chosen.count("R", group) for group in network.groups}
    figures = {"t": {}, "r": {}, "t_drifts": {}, "r_drifts": {}, "h_drifts": {}}
    for corner, table in design.items():
        t_value = network.values(table, keys, chosen.counts, chosen.lengths)
        r_value = network.values(table, keys, r_counts, chosen.lengths)
        figures["t"][corner], figures["r"][corner] = t_value, r_value
        figures["t_drifts"][corner] = drift_pct(table, t_value, drift_temperatures)
        figures["r_drifts"][corner] = drift_pct(table, r_value, drift_temperatures)
        figures["h_drifts"][corner] = drift_pct(table, t_value / r_value, drift_temperatures)
    figures["t_sizing"] = network.values(sizing, keys, chosen.counts, chosen.lengths)
    figures["r_sizing"] = network.values(sizing, keys, r_counts, chosen.lengths)
    return figures


def largest(drifts_by_corner):
    return max(abs(value) for drifts in drifts_by_corner.values() for value in drifts.values())


def network_report(kit, plan, design, sizing, mix, solved, coefficients):
    out = []
    say = out.append
    names = list(design)
    typical = plan.typical
    chosen, choice = solved.chosen, solved.choice
    labels = plan.group_names()
    negative, positive = plan.negative, plan.positive
    say(f"Network T = ({labels['negative']} parallel {labels['parallel']}) + {labels['series']}, R the same network"
        f" with {h_units[1]}/{h_units[0]} of every count, so h = {h_units[0]}/{h_units[1]} by unit counts")
    say("")

    say(f"Widths: each combination's shares of T at {typical} and 27 C minimise the worst drift over the drift row at"
        f" {', '.join(names)} with every unit {network.share_length:g} um long; sigma from each group's"
        f" sensitivity, body area of T and R")
    rows = " and ".join(plan.sigma_rows)
    say(f"A combination qualifies with the sigma of T, R and h at most {mismatch.line_pct:g} %, that of {rows}"
        f" at most {mismatch.target_pct:g} % (the rows signoff samples), and its body area within the series"
        f" array's {solved.area_cap:.0f} um². The least drift is taken, within {tie_pct:g} % of it the least area.")
    header = (f"{'w ' + labels['negative']:>8} {'w ' + labels['parallel']:>8} {'w ' + labels['series']:>15}"
              f" {'X/T':>6} {'P/T':>6} {'S/T':>6} {'worst %':>8} {'T sigma':>8} {'h sigma':>8} {'area':>7}  qualifies")
    say(header)
    best_by_drift = sorted(solved.choices, key=lambda entry: (entry.worst_pct, entry.area))[:5]
    shown = distinct([*solved.ranked[:8], *best_by_drift, choice])
    for entry in shown:
        marker = "  chosen" if entry is choice else ""
        say(f"{entry.widths['negative']:>8g} {entry.widths['parallel']:>8g} {entry.widths['series']:>15g}"
            f" {entry.shares['negative']:>6.3f} {entry.shares['parallel']:>6.3f} {entry.shares['series']:>6.3f}"
            f" {entry.worst_pct:>8.4f} {entry.sigma_pct:>8.4f} {entry.h_sigma_pct:>8.4f} {entry.area:>7.0f}"
            f"  {'yes' if any(entry is other for other in solved.ranked) else 'no'}{marker}")
    say(f"{len(solved.choices)} combinations compared, {len(solved.ranked)} qualify.")
    say("")

    say(f"Counts: T counts in steps of {h_units[0]}, at most {network_units} T units (the series array's), each"
        f" laid point-symmetric with the other five groups in 3 rows; lengths on the {2 * kit.rules['grid']:g} um"
        f" grid from lmin to {longest:g} um, {labels['series']} set by the target")
    say(f"The pick is the least worst drift, then among those within {tie_pct:g} % of it the least footprint"
        " (the units' widths and 1 um gaps times the longest unit), then the most equal lengths. The same sigma"
        f" and area bounds hold, and the footprint stays within the series array's {solved.footprint_cap:.0f} um².")
    say(f"{'T ' + labels['negative']:>9} {'T ' + labels['parallel']:>7} {'T ' + labels['series']:>14} {'units':>5}"
        f" {'l ' + labels['negative']:>8} {'l ' + labels['parallel']:>7} {'l ' + labels['series']:>14} {'ratio':>6}"
        f" {'footprint':>9} {'worst %':>8} {'at':>12} {typical + ' %':>9}")
    least = min(entry.worst_pct for entry in solved.scored)
    listed = sorted(solved.scored, key=lambda entry: (entry.worst_pct, entry.footprint))[:5]
    close = sorted((entry for entry in solved.scored if entry.worst_pct <= least + tie_pct),
                   key=lambda entry: entry.footprint)[:5]
    for entry in distinct([chosen, *close, *listed]):
        marker = "  chosen" if entry is chosen else ""
        say(f"{entry.counts['negative']:>9} {entry.counts['parallel']:>7} {entry.counts['series']:>14} {entry.units:>5}"
            f" {entry.lengths['negative']:>8.2f} {entry.lengths['parallel']:>7.2f} {entry.lengths['series']:>14.2f}"
            f" {entry.ratio:>6.3f} {entry.footprint:>9.0f} {entry.worst_pct:>8.4f}"
            f" {entry.worst_corner + ' ' + format(entry.worst_temp, 'g'):>12} {entry.worst_at(typical):>9.4f}{marker}")
    say(f"{len(solved.scored)} count triples qualify.")
    say("")

    say("Chosen network")
    say(f"{'string':<7} " + " ".join(f"{labels[group]:>12}" for group in network.groups) + f" {'units':>6}")
    for string in network.strings:
        say(f"{string:<7} " + " ".join(f"{chosen.count(string, group):>12}" for group in network.groups)
            + f" {sum(chosen.count(string, group) for group in network.groups):>6}")
    for group in network.groups:
        kind = plan.group_kind(group)
        say(f"{labels[group]}: {kit.resistor_device(kind, chosen.widths[group])}, w = {chosen.widths[group]:g} um,"
            f" l = {chosen.lengths[group]:.2f} um")
    say("")

    figures = network_figures(design, sizing, plan, chosen)
    series = string_figures(design, sizing, mix)
    temps = sizing.temperatures
    curves = {corner: drift_pct(design[corner], figures["t"][corner], temps) for corner in names}
    series_curves = {corner: drift_pct(design[corner], series["t"][corner], temps) for corner in names}
    width = max(9, max(len(corner) for corner in names) + 2)
    say("Residual curve of T against each corner's 27 C, the series mix beside the network")
    say(f"{'':>8} " + " ".join(f"{'series ' + corner:>{width + 7}}" for corner in names) + "  "
        + " ".join(f"{'network ' + corner:>{width + 8}}" for corner in names))
    say(f"{'temp (C)':>8} " + " ".join(f"{'%':>{width + 7}}" for _ in names) + "  "
        + " ".join(f"{'%':>{width + 8}}" for _ in names))
    for temp in temps:
        marker = "  drift row" if temp in drift_temperatures else ""
        say(f"{temp:>8g} " + " ".join(f"{series_curves[corner][temp]:>+{width + 7}.4f}" for corner in names) + "  "
            + " ".join(f"{curves[corner][temp]:>+{width + 8}.4f}" for corner in names) + marker)
    say("")

    corner_width = max(6, max(len(corner) for corner in names))
    say("Residual of T per corner, the worst of its drift row")
    say(f"{'corner':<{corner_width}} {'series %':>9} {'at':>6} {'network %':>10} {'at':>6}")
    for corner in names:
        series_temp, series_value = worst(mix.drifts[corner])
        temp, value = worst(chosen.drifts[corner])
        say(f"{corner:<{corner_width}} {abs(series_value):>9.4f} {series_temp:>6g} {abs(value):>10.4f} {temp:>6g}")
    say(f"{'worst':<{corner_width}} {mix.worst_pct:>9.4f} {mix.worst_corner:>6} {chosen.worst_pct:>10.4f}"
        f" {chosen.worst_corner:>6}")
    say("")

    say("Drift of the network at the drift row's temperatures against the same corner's 27 C")
    drift_rows(say, names, figures, corner_width, "h %")

    h_worst = tidy(largest(figures["h_drifts"]))
    r_worst = largest(figures["r_drifts"])
    say(f"Budget line for T = h R and C after the mix, judged on the worst of the drift row over {', '.join(names)}")
    say(f"±{plan.line_pct:.2f} %: network T {chosen.worst_pct:.4f} % at {chosen.worst_corner} {chosen.worst_temp:g} C,"
        f" {'met' if budget_met(chosen.worst_pct, plan.line_pct) else 'NOT MET'}; R {r_worst:.4f} %,"
        f" {'met' if budget_met(r_worst, plan.line_pct) else 'NOT MET'}; the series mix {mix.worst_pct:.4f} %,"
        f" {'met' if budget_met(mix.worst_pct, plan.line_pct) else 'NOT MET'}")
    say(f"Tracking line for h ±{h_line_pct:.2f} %, worst {h_worst:.4f} %, {'met' if budget_met(h_worst, h_line_pct) else 'NOT MET'}")
    curves_by_group = {group: network.unit_curves(design, typical, network_keys(plan, chosen.widths)[group],
                                                  chosen.lengths[group], drift_temperatures)
                       for group in network.groups}
    shares, continuous = network.solve_shares(curves_by_group)
    say(f"At the chosen units' lengths the continuous optimum is {continuous:.4f} % (shares"
        f" {shares['negative']:.3f}, {shares['parallel']:.3f}, {shares['series']:.3f} of T at {typical}), so the"
        f" whole counts and the length grid cost {chosen.worst_pct - continuous:+.4f} points.")
    say("")

    estimates = network_estimates(coefficients, plan, chosen)
    row = sizing.index(reference)
    reading_width = max(11, max(len(corner) for corner in names) + 9)
    say(f"Network resistance at {reference:g} C (the formula column is the {plan.sizing_library} library's subcircuit"
        f" equations at {typical}, parallel branches combined, without temperature and voltage terms)")
    say(f"{'string':<7} {plan.sizing_library + ' ' + typical:>14} {'formula':>10} "
        + " ".join(f"{plan.design_library + ' ' + corner:>{reading_width}}" for corner in names))
    for string in network.strings:
        key = string.lower()
        readings = {corner: figures[key][corner][design[corner].index(reference)] for corner in names}
        say(f"{string:<7} {figures[key + '_sizing'][row]:>14.1f} {estimates[string].ohm:>10.1f} "
            + " ".join(f"{readings[corner]:>{reading_width}.1f}" for corner in names))
    say("")

    say("Mismatch from each branch's sensitivity, d ln T / d ln R_branch, and the kit's Pelgrom terms (bodies and heads)")
    say(f"{'branch':<15} {'units':>5} {'sensitivity':>11} {'T part %':>9} {'R part %':>9} {'area um²':>9}"
        f" {'least-area split':>16}")
    least_area = network.lagrange_areas(
        {group: plan.group_kind(group) for group in network.groups}, chosen.widths, chosen.lengths,
        {group: part for group, part in zip(network.groups, branch_ohms(estimates["T"], plan, chosen, coefficients))},
        coefficients, estimates["T"].sigma_pct)
    for position, group in enumerate(network.groups):
        area = chosen.count("T", group) * chosen.widths[group] * chosen.lengths[group]
        say(f"{labels[group]:<15} {chosen.counts[group]:>5} {estimates['T'].sensitivity[position]:>11.4f}"
            f" {estimates['T'].parts[position]:>9.4f} {estimates['R'].parts[position]:>9.4f} {area:>9.0f}"
            f" {least_area[group]:>16.0f}")
    say(f"The least-area split reaches T's sigma with {sum(least_area.values()):.0f} um² of T bodies against"
        f" {chosen.body_area('T'):.0f} um² at the kit's widths (area of each branch in proportion to its sensitivity"
        " times its Pelgrom coefficient).")
    total_area = mismatch.string_sigma_pct([branch for segment in network_segments(plan, chosen, "T")
                                            for branch in segment], coefficients)
    for string in network.strings:
        sigma = estimates[string].sigma_pct
        fits = sigma <= mismatch.target_pct
        say(f"{string}: sigma {sigma:.4f} % of its value, target {mismatch.target_pct:g} %, {'met' if fits else 'NOT MET'}")
    say(f"h: sigma {estimates['h']:.4f} % (T and R apart), line {mismatch.line_pct:g} %,"
        f" {'met' if estimates['h'] <= mismatch.line_pct else 'NOT MET'}"
        + (f", target {mismatch.target_pct:g} % as signoff samples it" if "h" in plan.sigma_rows else ""))
    say(f"The same T units read as one series string would give {total_area:.4f} %, so the sensitivities put T's"
        f" sigma at {estimates['T'].sigma_pct / total_area:.2f} times that.")
    series_coefficient_sigma = estimates_series(coefficients, plan, mix)
    say(f"The series mix: T sigma {series_coefficient_sigma['T']:.4f} %, R {series_coefficient_sigma['R']:.4f} %,"
        f" h {series_coefficient_sigma['h']:.4f} %")
    say("")

    series_area = unit_area(plan, mix)
    t_series = sum(mix.t_negative * plan.shapes[role].width * length
                   for role, length in (("negative", mix.l_negative),))
    t_series += mix.t_positive * plan.positive.width * mix.l_positive
    say("Body area of the units, without heads, dummies and spacing")
    say(f"series mix: T {t_series:.0f} um², T and R {sum(series_area.values()):.0f} um², {mix.units} units")
    say(f"network:    T {chosen.body_area('T'):.0f} um², T and R {chosen.body_area():.0f} um², {chosen.units} units,"
        f" rows as tall as {chosen.longest:.2f} um")
    figures["estimates"] = estimates
    figures["series"] = series
    return "\n".join(out), figures


def branch_ohms(estimate, plan, chosen, coefficients):
    """Each T branch's resistance from the formulas, in the order of network.groups."""
    return [chosen.count("T", group) * sum(mismatch.unit_parts(plan.group_kind(group), chosen.widths[group],
                                                               chosen.lengths[group], coefficients))
            for group in network.groups]


def estimates_series(coefficients, plan, mix):
    found = {string: mismatch.string_sigma_pct(string_units(plan, mix, string), coefficients) for string in ("T", "R")}
    found["h"] = math.hypot(found["T"], found["R"])
    return found


def result_table(plan, mix, chosen, design, sizing, figures):
    row = sizing.index(reference)
    typical_row = design[plan.typical].index(reference)
    estimates = figures["estimates"]
    result = {
        "r_ohm": round(float(figures["r_sizing"][row]), 1),
        "t_ohm": round(float(figures["t_sizing"][row]), 1),
    }
    if plan.separate_sizing:
        result[f"r_ohm_{plan.design_library}"] = round(float(figures["r"][plan.typical][typical_row]), 1)
        result[f"t_ohm_{plan.design_library}"] = round(float(figures["t"][plan.typical][typical_row]), 1)
    result.update({
        "residual_pct": round(chosen.worst_pct, 4),
        "residual_tt_pct": round(chosen.worst_at(plan.typical), 4),
        "worst_corner": chosen.worst_corner,
        "worst_temp": float(chosen.worst_temp),
        "h_residual_pct": tidy(largest(figures["h_drifts"])),
        "r_residual_pct": tidy(largest(figures["r_drifts"])),
        "t_formula_ohm": round(estimates["T"].ohm, 1),
        "r_formula_ohm": round(estimates["R"].ohm, 1),
        "t_sigma_estimate_pct": round(estimates["T"].sigma_pct, 4),
        "r_sigma_estimate_pct": round(estimates["R"].sigma_pct, 4),
        "h_sigma_estimate_pct": round(estimates["h"], 4),
        "series_residual_pct": round(mix.worst_pct, 4),
    })
    for corner in plan.corners:
        result[f"residual_{corner}_pct"] = round(chosen.worst_at(corner), 4)
    return result


def series_footprint(plan, mix):
    counts = {"negative": mix.t_negative + mix.r_negative, "positive": mix.t_positive + mix.r_positive}
    return network.footprint([(plan.shapes[role].width, counts[role]) for role in roles],
                             max(mix.l_negative, mix.l_positive))


def solve_all(kit, plan, design, sizing, limit=max_units):
    """The series mix as before and the network, with the options both are solved under."""
    lmin = {role: kit.resistors[plan.shapes[role].kind]["lmin"] for role in roles}
    # The generators centre the body, so a length must be two grid steps to be drawn exactly
    options = {"limit": limit, "grid": 2 * kit.rules["grid"], "lmin": lmin}
    mixes = score(design, sizing, **options)
    if not mixes:
        raise ValueError(f"no mix of up to {limit} T units reaches {target_ohm:.0f} ohm with both lengths in bounds")
    unconstrained, ranking = choose(mixes)
    mix, _ = choose(mixes, admissible=layable)
    typical_alone, _ = choose(score({plan.typical: design[plan.typical]}, sizing, **options), admissible=layable)
    solved = solve_network(kit, plan, design, sizing, sum(unit_area(plan, mix).values()), series_footprint(plan, mix),
                           options["grid"])
    return mix, ranking, unconstrained, typical_alone, solved, options


def run(kit, plan, design, sizing, miss, limit=max_units):
    """The printed report and the table --write would write."""
    coefficients = mismatch.read_coefficients(kit)
    mix, ranking, unconstrained, typical_alone, solved, options = solve_all(kit, plan, design, sizing, limit)
    text, _ = report(kit, plan, design, sizing, miss, mix, ranking, unconstrained, typical_alone, limit,
                     options["grid"])
    network_text, figures = network_report(kit, plan, design, sizing, mix, solved, coefficients)
    table = render_toml(kit, plan, solved.chosen, result_table(plan, mix, solved.chosen, design, sizing, figures))
    return text + "\n\n" + network_text, table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.sizing.resmix",
                                     description="Solve the unit counts, lengths and widths of the R and T networks.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--write", action="store_true", help="write hadtick/sizing/KIT_resmix.toml")
    parser.add_argument("--out", default=rtc.default_out, type=Path, help="base folder for the run folders")
    parser.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs, one thread each")
    parser.add_argument("--max-units", type=int, default=max_units, help="most units in the series mix's T string")
    args = parser.parse_args(argv)

    try:
        kit = kits.load(args.kit)
        plan = plan_for(kit)
        design, sizing, miss = tables(kit, plan, args.out, args.jobs)
        text, table = run(kit, plan, design, sizing, miss, args.max_units)
    except (ValueError, rtc.SimulationError) as error:
        print(f"resmix: error: {error}", file=sys.stderr)
        return 1

    print(text)
    if args.write:
        path = Path(__file__).parent / f"{kit.name}_resmix.toml"
        path.write_text(table)
        print(f"\nWrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
