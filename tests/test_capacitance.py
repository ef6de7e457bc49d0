import math
import shutil

import pytest

from hadtick.kit import load
from hadtick.sizing import capacitance

kit = load("sky130")


def test_coefficients_are_the_kit_values():
    assert capacitance.read_mim(kit, "nom") == capacitance.Mim(2e-15, 0.15, 0.0047)
    high = capacitance.read_mim(kit, "high")
    low = capacitance.read_mim(kit, "low")
    assert high.density == pytest.approx(2.23e-15) and high.growth == pytest.approx(0.245)
    assert low.density == pytest.approx(1.78e-15) and low.growth == pytest.approx(0.055)


def test_unit_by_hand():
    # 11 x 11 um grown by 0.15 um: 11.15² um² at 2 fF/um² is 248.645 fF, of which the
    # perimeter term 2 fF/um² · 0.15 um · 22 um is 6.6 fF
    mim = capacitance.read_mim(kit)
    assert capacitance.unit_farad(11, 11, mim) == pytest.approx(248.645e-15, rel=1e-9)
    assert capacitance.capacitor_farad(11, 11, 8, mim) == pytest.approx(1.98916e-12, rel=1e-9)


def test_sigma_by_hand():
    # 0.47 % over the square root of 8 · 11.15² um², and the ratio of two such capacitors
    mim = capacitance.read_mim(kit)
    each = 0.47 / math.sqrt(8 * 11.15 ** 2)
    assert capacitance.capacitor_sigma_pct(11, 11, 8, mim) == pytest.approx(each, rel=1e-9)
    assert capacitance.ratio_sigma_pct(11, 11, 8, mim) == pytest.approx(each * math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("width, length, count", [(0, 11, 8), (11, -1, 8), (11, 11, 0), (11, 11, 2.5)])
def test_bad_sizes(width, length, count):
    mim = capacitance.read_mim(kit)
    with pytest.raises(ValueError):
        capacitance.capacitor_farad(width, length, count, mim)


def test_unknown_corner_and_kit():
    with pytest.raises(ValueError, match="corner"):
        capacitance.read_mim(kit, "hh")
    nokit = type("Kit", (), {"name": "nokit"})()
    with pytest.raises(ValueError, match="nokit"):
        capacitance.read_mim(nokit)


def copy_library(tmp_path, edit):
    source = kit.library_combined.parent / "continuous"
    target = tmp_path / "combined" / "continuous"
    target.mkdir(parents=True)
    for name in ("parameters_cap_nom.spice", "models_global.spice"):
        shutil.copy(source / name, target / name)
    edit(target)
    return type("Kit", (), {"name": "sky130", "library_combined": tmp_path / "combined" / "sky130.lib.spice"})()


def test_missing_library(tmp_path):
    fake = copy_library(tmp_path, lambda folder: (folder / "parameters_cap_nom.spice").unlink())
    with pytest.raises(ValueError, match="can't read"):
        capacitance.read_mim(fake)


def test_garbled_library(tmp_path):
    def garble(folder):
        path = folder / "parameters_cap_nom.spice"
        path.write_text(path.read_text().replace("sw_cap_mim_ca = {2e-15", "sw_cap_mim_ca = {two"))

    fake = copy_library(tmp_path, garble)
    with pytest.raises(ValueError, match="sw_cap_mim_ca"):
        capacitance.read_mim(fake)
