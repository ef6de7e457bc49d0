import math
import statistics
import sys
import types
from pathlib import Path

import pytest

from hadtick.kit import load
from hadtick.sizing import diffpair, mismatch

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tests" / "cases"))
import xschem_netlist  # noqa: E402

kit = load("sky130")
table = root / "hadtick" / "sizing" / "sky130_diffpair.toml"


def write(tmp_path, text):
    path = tmp_path / "diffpair.toml"
    path.write_text(text)
    return path


def test_kit_coefficient():
    assert mismatch.mos_vth_coefficient(kit, "sky130_fd_pr__pfet_01v8_lvt") == 1.089e-2
    assert mismatch.mos_vth_coefficient(kit, "sky130_fd_pr__nfet_01v8") == 3.356e-3


def test_coefficient_of_an_unknown_model_or_kit(tmp_path):
    with pytest.raises(ValueError, match="no sw_mm_vth0"):
        mismatch.mos_vth_coefficient(kit, "sky130_fd_pr__pfet_nokit")
    with pytest.raises(ValueError, match="nokit"):
        mismatch.mos_vth_coefficient(types.SimpleNamespace(name="nokit"), "sky130_fd_pr__pfet_01v8_lvt")
    moved = types.SimpleNamespace(name="sky130", library_combined=tmp_path / "sky130.lib.spice")
    with pytest.raises(ValueError, match="can't read"):
        mismatch.mos_vth_coefficient(moved, "sky130_fd_pr__pfet_01v8_lvt")


def test_pelgrom_estimate_of_the_pair():
    # 10.89 mV um over sqrt(4 * 8 * 5) per side, and sqrt(2) of that for the pair
    sigma = mismatch.pair_offset_sigma(1.089e-2, 8, 5, 4)
    assert sigma == pytest.approx(math.sqrt(2) * 1.089e-2 / math.sqrt(160), rel=1e-12)
    assert sigma == pytest.approx(1.2175e-3, abs=1e-7)

    # Four times the area halves it
    assert mismatch.pair_offset_sigma(1.089e-2, 8, 5, 16) == pytest.approx(sigma / 2, rel=1e-12)


@pytest.mark.parametrize("w, l, units", [(0, 5, 4), (8, -5, 4), (8, 5, 0), (8, 5, 2.5)])
def test_pelgrom_estimate_refuses_unusable_sizes(w, l, units):
    with pytest.raises(ValueError):
        mismatch.pair_offset_sigma(1.089e-2, w, l, units)


def test_committed_sizing_meets_the_budget():
    pair = diffpair.read_pair(table, kit)
    assert pair == diffpair.Pair("sky130_fd_pr__pfet_01v8_lvt", 8.0, 5.0, 4)
    assert 3 * diffpair.estimate(kit, pair) <= diffpair.offset_budget


@pytest.mark.parametrize("text, message", [
    ('kit = "sky130"\n[device]\nmodel = "sky130_fd_pr__pfet_01v8_lvt"\nw = 8\nl = 5\n', "no pair"),
    ('kit = "sky130"\n[device]\nmodel = "sky130_fd_pr__pfet_01v8"\nw = 8\nl = 5\n[pair]\nunits = 4\n', "not the kit"),
    ('kit = "nokit"\n[device]\nmodel = "sky130_fd_pr__pfet_01v8_lvt"\nw = 8\nl = 5\n[pair]\nunits = 4\n', "nokit"),
    ('kit = "sky130"\n[device]\nmodel = "sky130_fd_pr__pfet_01v8_lvt"\nw = 8\nl = 5\n[pair]\nunits = 0\n', "units"),
    ('kit = "sky130"\n[device\n', "diffpair.toml"),
])
def test_bad_tables(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        diffpair.read_pair(write(tmp_path, text), kit)
    with pytest.raises(ValueError, match="can't read"):
        diffpair.read_pair(tmp_path / "absent.toml", kit)


def test_offset_sigma_of_the_schematic_against_pelgrom(tmp_path):
    """40 fixed seeds put the sigma within some 11 % of its true value, so a ratio outside 0.7
    to 1.4 is a wrong estimate or a wrong deck, and a factor of 2 either way falls outside."""
    netlist = xschem_netlist.netlist(root / "xschem" / "sky130" / "diffpair_cmp.sch", tmp_path)
    values = diffpair.offsets(kit, netlist, tmp_path / "runs")
    assert len(values) == diffpair.samples
    assert len(set(values)) == len(values)
    sigma = statistics.stdev(values)
    estimate = diffpair.estimate(kit, diffpair.read_pair(table, kit))
    assert 0.7 < sigma / estimate < 1.4


def test_offset_sign(tmp_path):
    """Two INP units at half width take a quarter off DP, so INP must go some 10 mV lower."""
    text = (root / "tests" / "cases" / "diffpair_cmp.spice").read_text()
    narrow = text
    for unit in ("XM1", "XM4"):
        narrow = narrow.replace(f"{unit} DP INP S B sky130_fd_pr__pfet_01v8_lvt L=5 W=8",
                                f"{unit} DP INP S B sky130_fd_pr__pfet_01v8_lvt L=5 W=4")
    assert narrow.count("W=4") == 2
    netlist = tmp_path / "diffpair_cmp.spice"
    netlist.write_text(narrow)
    assert -30e-3 < diffpair.offset(kit, netlist, 1, tmp_path) < -5e-3


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no netlist"):
        diffpair.offsets(kit, tmp_path / "absent.spice", tmp_path)


def test_offset_outside_the_sweep_fails(tmp_path):
    """A whole side at a quarter width needs more than the sweep's 30 mV, and the run must fail."""
    text = (root / "tests" / "cases" / "diffpair_cmp.spice").read_text()
    narrow = text.replace("DP INP S B sky130_fd_pr__pfet_01v8_lvt L=5 W=8", "DP INP S B sky130_fd_pr__pfet_01v8_lvt L=5 W=2")
    netlist = tmp_path / "diffpair_cmp.spice"
    netlist.write_text(narrow)
    with pytest.raises(diffpair.rtc.SimulationError):
        diffpair.offset(kit, netlist, 1, tmp_path)
