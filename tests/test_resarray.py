from collections import Counter
from itertools import groupby
from pathlib import Path

import pytest

from hadtick.kit import load
from hadtick.prim import resarray

TABLE = Path(__file__).parent.parent / "hadtick" / "sizing" / "sky130_resmix.toml"


def params(**counts):
    base = resarray.read_params(TABLE)
    base.counts.update({(key[0].upper(), key[2:]): value for key, value in counts.items()})
    return base


@pytest.mark.parametrize("counts,rows", [
    ({("R", "xhigh"): 4, ("R", "high"): 32, ("T", "xhigh"): 3, ("T", "high"): 24}, 3),
    ({("R", "xhigh"): 2, ("R", "high"): 6, ("T", "xhigh"): 2, ("T", "high"): 4}, 2),
    ({("R", "xhigh"): 1, ("R", "high"): 4, ("T", "xhigh"): 2, ("T", "high"): 2}, 1),
])
def test_arrangement_is_point_symmetric_and_complete(counts, rows):
    grid = resarray.arrangement(counts, rows)
    assert Counter(key for row in grid for key in row) == Counter(counts)
    for row, keys in enumerate(grid):
        assert keys == list(reversed(grid[rows - 1 - row]))


def test_arrangement_spreads_each_group():
    grid = resarray.arrangement({("R", "xhigh"): 4, ("R", "high"): 32, ("T", "xhigh"): 3, ("T", "high"): 24}, 3)
    for keys in grid:
        assert max(len(list(run)) for _, run in groupby(keys)) <= 2


@pytest.mark.parametrize("counts,rows", [
    ({("R", "xhigh"): 3, ("R", "high"): 5, ("T", "xhigh"): 2, ("T", "high"): 2}, 3),
    ({("R", "xhigh"): 3, ("R", "high"): 4, ("T", "xhigh"): 2, ("T", "high"): 2}, 2),
])
def test_arrangement_refuses_what_cannot_be_symmetric(counts, rows):
    with pytest.raises(ValueError):
        resarray.arrangement(counts, rows)


def test_short_unit_zero_units_and_nokit_raise_and_write_nothing(tmp_path):
    kit = load("sky130")
    short = params()
    short.units["high"] = resarray.Unit("res_high_po", 1.41, 0.4)
    with pytest.raises(ValueError, match="below"):
        resarray.build(kit, short, tmp_path)
    with pytest.raises(ValueError, match="at least one"):
        resarray.build(kit, params(t_xhigh=0), tmp_path)
    odd_width = params()
    odd_width.units["xhigh"] = resarray.Unit("res_xhigh_po", 3.0, 32.0)
    with pytest.raises(ValueError, match="widths"):
        resarray.build(kit, odd_width, tmp_path)
    with pytest.raises(ValueError, match="nokit"):
        load("nokit")
    assert list(tmp_path.iterdir()) == []


def test_main_fails_on_missing_or_garbled_table(tmp_path, capsys):
    assert resarray.main(["--params", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = \n[unit")
    assert resarray.main(["--params", str(garbled), "--out", str(tmp_path)]) == 1
    assert resarray.main(["--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.gds"))


def test_unit_lengths_are_drawable():
    """Magic centres the resistor body, so a length off the 0.01 um grid is drawn rounded."""
    table = resarray.read_params(TABLE)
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
