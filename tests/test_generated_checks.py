import sys
from pathlib import Path

import pytest

from hadtick.block import timing_array
from hadtick.check import layout
from hadtick.kit import load

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from xschem_netlist import netlist, root  # noqa: E402


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_generated_timing_array_passes_its_layout_check(name, tmp_path, capsys):
    kit = load(name)
    params = timing_array.read_params(timing_array.sizing_folder / f"{name}_resmix.toml")
    path, grid = timing_array.build(kit, params, tmp_path / "gds")
    schematic = netlist(root / "xschem" / name / "resarray_timing.sch", tmp_path / "netlist", name)
    assert layout.main(["--kit", name, "--gds", str(path), "--cell", "resarray_timing",
                        "--schematic", str(schematic)]) == 0
    printed = capsys.readouterr().out
    assert "arrays_checked = 1" in printed
    assert "centroid_faults = 0" in printed
    assert "dummy_mismatch = 0" in printed
    units = sum(params.counts.values()) + 2 * params.rows
    assert f"{units} units" in printed
