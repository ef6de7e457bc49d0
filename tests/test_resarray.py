from collections import Counter
from fractions import Fraction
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

root = Path(__file__).parent.parent
TABLE = root / "hadtick" / "sizing" / "sky130_resmix.toml"
CASES = root / "tests" / "cases"
NETWORK = {"sky130": CASES / "sky130_resmix_network.toml", "sg13g2": CASES / "sg13g2_resmix_network.toml"}


def params(**counts):
    """The stand-in network with some branch counts replaced, given as STRING_UNIT=count."""
    base = timing_array.read_params(NETWORK["sky130"])
    for key, value in counts.items():
        string, unit = key[0].upper(), key[2:]
        base.strings[string] = [[(name, value if name == unit else count) for name, count in branches]
                                for branches in base.strings[string]]
    return base


def edited(tmp_path, old, new, source=None):
    text = Path(source or NETWORK["sky130"]).read_text()
    assert old in text
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new))
    return path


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
    short.units["high_series"] = timing_array.Unit("res_high_po", 1.41, 0.4, "positive")
    with pytest.raises(ValueError, match="below"):
        timing_array.build(kit, short, tmp_path)
    with pytest.raises(ValueError, match="at least one"):
        timing_array.build(kit, params(t_xhigh=0, r_xhigh=0), tmp_path)
    odd_width = params()
    odd_width.units["high"] = timing_array.Unit("res_high_po", 1.0, 20.0, "positive")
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


@pytest.mark.parametrize("path", [TABLE, *NETWORK.values()])
def test_unit_lengths_are_drawable(path):
    """Magic centres the resistor body, so a length off the 0.01 um grid is drawn rounded."""
    table = timing_array.read_params(path)
    for unit in table.units.values():
        assert abs(unit.l * 100 - round(unit.l * 100)) < 1e-6


def test_drift_rows_hold_the_budget_line():
    """The rows take the plan's lines for T and R after the mix and for h, whatever the sizing printed."""
    import tomllib

    from hadtick.sizing import resmix
    limits = Path(__file__).parent.parent / "signoff" / "prims_sky130.limits.toml"
    rows = {row["name"]: row for row in tomllib.loads(limits.read_text())["spec"]}
    lines = {"resarray_t_drift": resmix.budget_line_pct, "resarray_r_drift": resmix.budget_line_pct,
             "resarray_h_drift": resmix.h_line_pct, "caparray_c_drift": resmix.budget_line_pct}
    for name, line in lines.items():
        assert (rows[name]["min"], rows[name]["max"]) == (-line, line)
        assert not rows[name].get("stretch", False)
    assert not any(row.get("stretch", False) for row in rows.values())


def test_network_table_reads_each_branch():
    table = timing_array.read_params(NETWORK["sky130"])
    assert table.strings == {
        "T": [[("xhigh", 6), ("high", 30)], [("high_series", 30)]],
        "R": [[("xhigh", 8), ("high", 40)], [("high_series", 40)]],
    }
    assert table.counts[("R", "high", 0, 1)] == 40
    assert (table.rows, table.dummy, table.h) == (3, "high_series", Fraction(3, 4))
    assert {name: (unit.w, unit.l) for name, unit in table.units.items()} == {
        "xhigh": (2.85, 30.0), "high": (0.69, 20.0), "high_series": (1.41, 20.0)}


@pytest.mark.parametrize("old, new, message", [
    ('R = [[', 'S = [[{unit = "high", count = 2}]]\nR = [[', "strings S"),
    ('{unit = "high", count = 30}', '{unit = "high", count = 30, w = 1}', "not a table of unit and count"),
    ('{unit = "high", count = 30}', '{unit = "poly", count = 30}', "poly"),
    ('{unit = "high", count = 30}', '{unit = "high", count = 0}', "at least one"),
    ('{unit = "high", count = 30}', '{unit = "high", count = 30.0}', "at least one"),
    ('{unit = "high", count = 30}', '{unit = "high", count = true}', "at least one"),
    ('[{unit = "high_series", count = 30}]]', '[]]', "segment 1"),
    ('T = [[{unit = "xhigh", count = 6}, {unit = "high", count = 30}], [{unit = "high_series", count = 30}]]',
     'T = []', "segments"),
    ('{unit = "high", count = 30}', '{unit = "high", count = 32}', "h = 3/4"),
    ('{unit = "high_series", count = 40}', '{unit = "high_series", count = 39}', "h = 3/4"),
    ('R = [[{unit = "xhigh", count = 8}, {unit = "high", count = 40}]',
     'R = [[{unit = "high", count = 40}, {unit = "xhigh", count = 8}]', "same segments"),
    ('R = [[{unit = "xhigh", count = 8}, {unit = "high", count = 40}], [{unit = "high_series", count = 40}]]',
     'R = [[{unit = "xhigh", count = 8}], [{unit = "high", count = 40}], [{unit = "high_series", count = 40}]]',
     "same segments"),
    ('{unit = "high_series", count = 30}]]', '{unit = "high", count = 30}]]', "two branches"),
    ("[string]", "[count]\nr_xhigh = 8\n\n[string]", "gave way"),
    ('tc = "negative"', 'tc = "positive"', "each coefficient sign"),
    ('tc = "positive"', 'tc = "negative"', "each coefficient sign"),
    ('dummy = "high_series"', 'dummy = "poly"', "dummy"),
    ("rows = 3", "rows = 0", "at least one row"),
    ('h = 0.75\n', '', "'h'"),
])
def test_table_refusals(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        timing_array.read_params(edited(tmp_path, old, new))


def test_both_kits_read_their_stand_in():
    for name, path in NETWORK.items():
        table = timing_array.read_params(path)
        table.check(load(name))
        assert [[unit for unit, _ in branches] for branches in table.strings["R"]] == \
            [[unit for unit, _ in branches] for branches in table.strings["T"]]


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


def stand_ins(canvas):
    """Three unit types of unequal width and length."""
    return {"a": stand_in(canvas, "unit_a", 1.0, 6.0), "b": stand_in(canvas, "unit_b", 2.0, 4.0),
            "c": stand_in(canvas, "unit_c", 1.5, 8.0)}


network = {"X": [[("a", 2), ("b", 4)], [("c", 2)]], "Y": [[("a", 2)], [("b", 2), ("c", 4)]]}


def texts(canvas):
    found = set()
    for layer in canvas.layout.layer_indexes():
        found |= {shape.text_string for shape in canvas.top.shapes(layer).each() if shape.is_text()}
    return found


@pytest.mark.parametrize("name", kits.kits)
def test_array_ports_follow_the_string_names(name):
    canvas = Canvas(load(name), "array")
    grid = resarray.draw(canvas, network, stand_ins(canvas), 2, "b", ring_net="SUB")
    assert Counter(key for row in grid for key in row) == Counter(
        {("X", "a", 0, 0): 2, ("X", "b", 0, 1): 4, ("X", "c", 1, 0): 2,
         ("Y", "a", 0, 0): 2, ("Y", "b", 1, 0): 2, ("Y", "c", 1, 1): 4})
    assert texts(canvas) == {"XP", "XN", "YP", "YN", "SUB"}
    placed = Counter(instance.cell.name for instance in canvas.top.each_inst())
    assert placed == {"unit_a": 4, "unit_b": 6 + 4, "unit_c": 6}


def test_every_group_is_point_symmetric_with_dummies_at_the_row_ends():
    canvas = Canvas(load("sky130"), "array")
    rows = 3
    grid = resarray.draw(canvas, network, stand_ins(canvas), rows, "c")
    for row, keys in enumerate(grid):
        assert keys == grid[rows - 1 - row][::-1]

    # Every row holds its units on one centre line, as tall as the tallest unit apart, with a
    # dummy of the declared type at each end
    instances = list(canvas.top.each_inst())
    by_row = {}
    for instance in instances:
        by_row.setdefault(round(instance.dcplx_trans.disp.y, 3), []).append(instance)
    assert len(by_row) == rows
    heights = sorted(by_row)
    assert min(second - first for first, second in zip(heights, heights[1:])) >= 8.0
    for members in by_row.values():
        members.sort(key=lambda instance: instance.dcplx_trans.disp.x)
        assert members[0].cell.name == members[-1].cell.name == "unit_c"
        assert len(members) == len(grid[0]) + 2 or len(members) == len(grid[1]) + 2
        boxes = [instance.dbbox() for instance in members]
        assert all(left.right < right.left for left, right in zip(boxes, boxes[1:]))


def test_series_mix_is_a_network_of_one_branch_segments():
    canvas = Canvas(load("sky130"), "array")
    grid = resarray.draw(canvas, {"X": [[("a", 2)], [("b", 4)]]}, stand_ins(canvas), 1, "a")
    assert Counter(grid[0]) == {("X", "a", 0, 0): 2, ("X", "b", 1, 0): 4}
    assert grid[0] == grid[0][::-1]
    assert texts(canvas) == {"XP", "XN", "VSS"}


@pytest.mark.parametrize("strings, dummy, message", [
    ({}, "a", "at least one string"),
    ({"X": []}, "a", "no units"),
    ({"X": [[("c", 2)]]}, "a", "not drawn"),
    ({"X": [[("a", 0)]]}, "a", "at least one"),
    ({"X": [[("a", -2)]]}, "a", "at least one"),
    ({"X": [[("a", 2.0)]]}, "a", "at least one"),
    ({"X": [[("a", True)]]}, "a", "at least one"),
    ({"X": [[("a", 2)], []]}, "a", "segment 1 is empty"),
    ({"X": [("a", 2)]}, "a", "branches"),
    ({"X": [[("a", 2, 1)]]}, "a", "branches"),
    ({"X": [[("a", 2), ("a", 2)]]}, "a", "two branches"),
    ({"X": [[("a", 2), ("b", 2)], [("a", 2)]]}, "a", "two branches"),
    ({"X-1": [[("a", 2)]]}, "a", "identifier"),
    ({"dummy": [[("a", 2)]]}, "a", "dummies"),
    ({"X": [[("a", 2)]]}, "c", "dummy"),
])
def test_array_refuses_bad_strings(strings, dummy, message):
    canvas = Canvas(load("sky130"), "array")
    units = {"a": stand_in(canvas, "unit_a", 1.0, 6.0), "b": stand_in(canvas, "unit_b", 2.0, 4.0)}
    with pytest.raises(ValueError, match=message):
        resarray.draw(canvas, strings, units, 1, dummy)


def test_array_refuses_counts_that_cannot_be_symmetric():
    canvas = Canvas(load("sky130"), "array")
    with pytest.raises(ValueError, match="point-symmetric"):
        resarray.draw(canvas, {"X": [[("a", 3), ("b", 3)]]}, stand_ins(canvas), 1, "a")
    with pytest.raises(ValueError, match="at least one row"):
        resarray.draw(canvas, network, stand_ins(canvas), 0, "a")


def test_main_prints_the_grid(tmp_path, capsys):
    assert timing_array.main(["--params", str(NETWORK["sky130"]), "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == f"wrote {tmp_path / 'resarray_timing.gds'}"
    assert printed[1:4] == ["A: segment 0 branch 0, R 8 xhigh, T 6 xhigh",
                            "B: segment 0 branch 1, R 40 high, T 30 high",
                            "C: segment 1 branch 0, R 40 high_series, T 30 high_series"]
    rows = [line.split() for line in printed[5:]]
    assert len(rows) == 3
    assert all(row[0] == row[-1] == "d" for row in rows)
    assert Counter(code for row in rows for code in row[1:-1]) == {
        "RA": 8, "RB": 40, "RC": 40, "TA": 6, "TB": 30, "TC": 30}
