import sys
from pathlib import Path

import pytest

from hadtick import schematic as sheets
from hadtick.block import timing_array
from hadtick.check import layout
from hadtick.kit import load

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from xschem_netlist import netlist, root  # noqa: E402

standins = {"sky130": root / "tests" / "cases" / "sky130_resmix_network.toml",
            "sg13g2": root / "tests" / "cases" / "sg13g2_resmix_network.toml"}

# One branch's units moved into the series branch of T, two of them so that the counts stay even
moved = {"sky130": [('{unit = "high", count = 30}', '{unit = "high", count = 28}'),
                    ('{unit = "high_series", count = 30}', '{unit = "high_series", count = 32}')],
         "sg13g2": [('{unit = "rppd", count = 6}', '{unit = "rppd", count = 4}'),
                    ('{unit = "rppd_series", count = 54}', '{unit = "rppd_series", count = 56}')]}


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


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_network_stand_in_passes_and_a_moved_branch_unit_fails(name, tmp_path, capsys):
    params, path = built(name, standins[name], tmp_path)
    sheets.generate(name, "resarray_timing", standins[name], tmp_path / "sheet")
    schematic = netlist(tmp_path / "sheet" / "resarray_timing.sch", tmp_path / "netlist", name)
    code, printed, figures = checked(capsys, name, path, schematic)
    assert code == 0
    assert figures == {"arrays_checked": 1, "centroid_faults": 0, "dummy_mismatch": 0}
    branches = sum(len(segment) for string in params.strings.values() for segment in string)
    assert f"{sum(params.counts.values())} active in {branches} strings" in printed

    # The layout keeps its branches while the schematic moves two units of T from one to the other
    text = standins[name].read_text()
    for old, new in moved[name]:
        assert old in text
        text = text.replace(old, new)
    table = tmp_path / "moved.toml"
    table.write_text(text)
    sheets.generate(name, "resarray_timing", table, tmp_path / "moved")
    schematic = netlist(tmp_path / "moved" / "resarray_timing.sch", tmp_path / "moved_netlist", name)
    code, printed, figures = checked(capsys, name, path, schematic)
    assert code == 0
    assert figures["centroid_faults"] >= 2
    assert "where the schematic has" in printed
