from collections import Counter
from itertools import groupby
from pathlib import Path

import pytest

import klayout.db as db

from hadtick import kit as kits
from hadtick.block import timing_array
from hadtick.device import DeviceCell
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.layout.patterns import arrangement
from hadtick.prim import resarray

TABLE = Path(__file__).parent.parent / "hadtick" / "sizing" / "sky130_resmix.toml"


def params(**counts):
    base = timing_array.read_params(TABLE)
    base.counts.update({(key[0].upper(), key[2:]): value for key, value in counts.items()})
    return base


@pytest.mark.parametrize("counts,rows", [
    ({("R", "xhigh"): 4, ("R", "high"): 32, ("T", "xhigh"): 3, ("T", "high"): 24}, 3),
    ({("R", "xhigh"): 2, ("R", "high"): 6, ("T", "xhigh"): 2, ("T", "high"): 4}, 2),
    ({("R", "xhigh"): 1, ("R", "high"): 4, ("T", "xhigh"): 2, ("T", "high"): 2}, 1),
])
def test_arrangement_is_point_symmetric_and_complete(counts, rows):
    grid = arrangement(counts, rows)
    assert Counter(key for row in grid for key in row) == Counter(counts)
    for row, keys in enumerate(grid):
        assert keys == list(reversed(grid[rows - 1 - row]))


def test_arrangement_spreads_each_group():
    grid = arrangement({("R", "xhigh"): 4, ("R", "high"): 32, ("T", "xhigh"): 3, ("T", "high"): 24}, 3)
    for keys in grid:
        assert max(len(list(run)) for _, run in groupby(keys)) <= 2


@pytest.mark.parametrize("counts,rows", [
    ({("R", "xhigh"): 3, ("R", "high"): 5, ("T", "xhigh"): 2, ("T", "high"): 2}, 3),
    ({("R", "xhigh"): 3, ("R", "high"): 4, ("T", "xhigh"): 2, ("T", "high"): 2}, 2),
])
def test_arrangement_refuses_what_cannot_be_symmetric(counts, rows):
    with pytest.raises(ValueError):
        arrangement(counts, rows)


def test_short_unit_zero_units_and_nokit_raise_and_write_nothing(tmp_path):
    kit = load("sky130")
    short = params()
    short.units["high"] = timing_array.Unit("res_high_po", 1.41, 0.4, "positive")
    with pytest.raises(ValueError, match="below"):
        timing_array.build(kit, short, tmp_path)
    with pytest.raises(ValueError, match="at least one"):
        timing_array.build(kit, params(t_xhigh=0), tmp_path)
    odd_width = params()
    odd_width.units["xhigh"] = timing_array.Unit("res_xhigh_po", 3.0, 32.0, "negative")
    with pytest.raises(ValueError, match="widths"):
        timing_array.build(kit, odd_width, tmp_path)
    with pytest.raises(ValueError, match="nokit"):
        load("nokit")
    assert list(tmp_path.iterdir()) == []


def test_main_fails_on_missing_or_garbled_table(tmp_path, capsys):
    assert timing_array.main(["--params", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = \n[unit")
    assert timing_array.main(["--params", str(garbled), "--out", str(tmp_path)]) == 1
    assert timing_array.main(["--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.gds"))


def test_unit_lengths_are_drawable():
    """Magic centres the resistor body, so a length off the 0.01 um grid is drawn rounded."""
    table = timing_array.read_params(TABLE)
    for unit in table.units.values():
        assert abs(unit.l * 100 - round(unit.l * 100)) < 1e-6


def test_drift_rows_hold_the_budget_line():
    """The rows take the plan's lines for T and R after the mix and for h, whatever the sizing printed."""
    import tomllib

    from hadtick.sizing import resmix
    limits = Path(__file__).parent.parent / "signoff" / "prims_sky130.limits.toml"
    rows = {row["name"]: row for row in tomllib.loads(limits.read_text())["spec"]}
    lines = {"resarray_t_drift": resmix.budget_line_pct, "resarray_r_drift": resmix.budget_line_pct,
             "resarray_h_drift": resmix.h_line_pct}
    for name, line in lines.items():
        assert (rows[name]["min"], rows[name]["max"]) == (-line, line)
        assert not rows[name].get("stretch", False)
    assert not any(row.get("stretch", False) for row in rows.values())


def test_table_with_a_stray_count_or_one_sign_fails(tmp_path):
    text = TABLE.read_text()
    stray = tmp_path / "stray.toml"
    stray.write_text(text.replace("[count]\n", "[count]\nr_generic = 4\n"))
    with pytest.raises(ValueError, match="r_generic"):
        timing_array.read_params(stray)
    one_sign = tmp_path / "one_sign.toml"
    one_sign.write_text(text.replace('tc = "negative"', 'tc = "positive"'))
    with pytest.raises(ValueError, match="each coefficient sign"):
        timing_array.read_params(one_sign)


def test_wrong_coefficient_sign_for_the_kind_fails(tmp_path):
    swapped = params()
    swapped.units["xhigh"] = timing_array.Unit("res_xhigh_po", 5.73, 30.05, "positive")
    swapped.units["high"] = timing_array.Unit("res_high_po", 1.41, 13.17, "negative")
    with pytest.raises(ValueError, match="coefficient"):
        timing_array.build(load("sky130"), swapped, tmp_path)


def stand_in(canvas, name, width, height):
    """A unit of poly with a pad on metal 0 at each end, drawn in the canvas's layout."""
    kit = canvas.kit
    cell = canvas.layout.create_cell(name)
    pad = 0.6
    canvas.rect(kit.poly, -width / 2, -height / 2, width / 2, height / 2, cell)
    top = (-width / 2, height / 2 - pad, width / 2, height / 2)
    bottom = (-width / 2, -height / 2, width / 2, -height / 2 + pad)
    for box in (top, bottom):
        canvas.rect(kit.metals[0], *box, cell)
    return DeviceCell(name, cell, {"P": (0, db.DBox(*top)), "M": (0, db.DBox(*bottom))})


@pytest.mark.parametrize("name", kits.kits)
def test_array_ports_follow_the_string_names(name):
    canvas = Canvas(load(name), "array")
    units = {"a": stand_in(canvas, "unit_a", 1.0, 6.0), "b": stand_in(canvas, "unit_b", 2.0, 4.0)}
    strings = {"X": [("a", 2), ("b", 4)], "Y": [("a", 2), ("b", 2)]}
    grid = resarray.draw(canvas, strings, units, 2, "b", ring_net="SUB")
    assert Counter(key for row in grid for key in row) == Counter(
        {("X", "a"): 2, ("X", "b"): 4, ("Y", "a"): 2, ("Y", "b"): 2})
    texts = set()
    for layer in canvas.layout.layer_indexes():
        texts |= {shape.text_string for shape in canvas.top.shapes(layer).each() if shape.is_text()}
    assert texts == {"XP", "XN", "YP", "YN", "SUB"}
    placed = Counter(instance.cell.name for instance in canvas.top.each_inst())
    assert placed == {"unit_a": 4, "unit_b": 6 + 4}


@pytest.mark.parametrize("strings, dummy, message", [
    ({}, "a", "at least one string"),
    ({"X": [("c", 2)]}, "a", "not drawn"),
    ({"X": [("a", 0)]}, "a", "at least one"),
    ({"X-1": [("a", 2)]}, "a", "identifier"),
    ({"X": [("a", 2)]}, "c", "dummy"),
])
def test_array_refuses_bad_strings(strings, dummy, message):
    canvas = Canvas(load("sky130"), "array")
    units = {"a": stand_in(canvas, "unit_a", 1.0, 6.0)}
    with pytest.raises(ValueError, match=message):
        resarray.draw(canvas, strings, units, 1, dummy)
