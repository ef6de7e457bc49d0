import sys
import tomllib
from pathlib import Path

import pytest

from hadtick import schematic as sheets
from hadtick.block import timing_array
from hadtick.check import layout
from hadtick.kit import load

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from xschem_netlist import netlist, root  # noqa: E402

tables = {(name, source): folder / f"{name}_resmix{suffix}.toml"
          for name in ("sky130", "sg13g2")
          for source, folder, suffix in (("stand-in", root / "tests" / "cases", "_network"),
                                         ("sizing", timing_array.sizing_folder, ""))}


def moved(text):
    """The table with two units of T's last parallel branch moved into its series remainder, two so
    that every count keeps its parity."""
    segments = [[(branch["unit"], branch["count"]) for branch in branches]
                for branches in tomllib.loads(text)["string"]["T"]]
    parallel, series = segments[0], segments[-1]
    assert len(parallel) > 1 and len(series) == 1
    unit, count = parallel[-1]
    parallel[-1] = (unit, count - 2)
    series[0] = (series[0][0], series[0][1] + 2)
    branches = ", ".join("[" + ", ".join(f'{{unit = "{unit}", count = {count}}}' for unit, count in segment) + "]"
                         for segment in segments)
    line = next(line for line in text.splitlines() if line.startswith("T = "))
    return text.replace(line, f"T = [{branches}]")


def checked(capsys, name, gds, schematic):
    code = layout.main(["--kit", name, "--gds", str(gds), "--cell", "resarray_timing",
                        "--schematic", str(schematic)])
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line and not line.startswith("#"))
    return code, printed, {key: int(value) for key, value in figures.items()}


def built(name, table, tmp_path):
    params = timing_array.read_params(table)
    path, grid = timing_array.build(load(name), params, tmp_path / "gds")
    return params, path


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_generated_timing_array_passes_its_layout_check(name, tmp_path, capsys):
    params, path = built(name, timing_array.sizing_folder / f"{name}_resmix.toml", tmp_path)
    schematic = netlist(root / "xschem" / name / "resarray_timing.sch", tmp_path / "netlist", name)
    code, printed, figures = checked(capsys, name, path, schematic)
    assert code == 0
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 0}
    units = sum(params.counts.values()) + 2 * params.rows
    assert f"{units} units" in printed


@pytest.mark.parametrize("name, source", sorted(tables))
def test_network_passes_and_a_moved_branch_unit_fails(name, source, tmp_path, capsys):
    params, path = built(name, tables[(name, source)], tmp_path)
    sheets.generate(name, "resarray_timing", tables[(name, source)], tmp_path / "sheet")
    schematic = netlist(tmp_path / "sheet" / "resarray_timing.sch", tmp_path / "netlist", name)
    code, printed, figures = checked(capsys, name, path, schematic)
    assert code == 0
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 0}
    branches = sum(len(segment) for string in params.strings.values() for segment in string)
    assert f"{sum(params.counts.values())} active in {branches} strings" in printed

    # The layout keeps its branches while the schematic moves two units of T from one to the other
    table = tmp_path / "moved.toml"
    table.write_text(moved(tables[(name, source)].read_text()))
    sheets.generate(name, "resarray_timing", table, tmp_path / "moved")
    schematic = netlist(tmp_path / "moved" / "resarray_timing.sch", tmp_path / "moved_netlist", name)
    code, printed, figures = checked(capsys, name, path, schematic)
    assert code == 0
    assert figures["centroid_faults"] >= 2
    assert "where the schematic has" in printed
