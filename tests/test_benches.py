import re
import subprocess
from pathlib import Path

import pytest

from hadtick import kit as kits
from hadtick.sizing import diffpair, mirror, models

root = Path(__file__).resolve().parent.parent
cases = root / "tests" / "cases"
kit = kits.load("sky130")


def run_bench(tmp_path, bench, corner, temp, cells, seed=1):
    """A bench as signoff runs it: models, conditions and cells ahead of the deck's own lines."""
    lines = (root / "benches" / "sky130" / bench).read_text().splitlines()
    head = [f"* {bench} at {corner}, {temp} C", models.section(kit, corner).rstrip("\n"),
            f".option seed={seed}", f".temp {temp}", ".param vdd=1.8"]
    head += [f'.include "{path}"' for path in cells]
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / ".spiceinit").write_text(kits.spiceinit(kit))
    (tmp_path / "run.sp").write_text("\n".join(head + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+\d.eE]+)\s*$", output, re.MULTILINE)}


def test_pair_bench_agrees_with_the_sizing_deck(tmp_path):
    figures = run_bench(tmp_path / "bench", "diffpair.sp", "tt_mm", 27, [cases / "diffpair_cmp.spice"], seed=7)
    assert figures["vos_mv"] == pytest.approx(1e3 * diffpair.offset(kit, cases / "diffpair_cmp.spice", 7, tmp_path),
                                              abs=1e-6)
    assert figures["vos_mv"] != 0


def test_mirror_bench_agrees_with_the_sizing_deck(tmp_path):
    cells = [cases / "mirror_tree.spice", cases / "diffpair_cmp.spice"]
    figures = run_bench(tmp_path / "bench", "mirror.sp", "ss", -40, cells)
    found = mirror.simulate(kit, *cells, tmp_path / "sizing", "ss", -40)
    for name in ("a", "b", "t", "c"):
        ratio = mirror.ratios[name]
        assert figures[f"{name}_ua"] == pytest.approx(1e6 * found[name].current, rel=1e-5)
        assert figures[f"{name}_err_pct"] == pytest.approx(100 * (found[name].current / (ratio * 1.05e-6) - 1),
                                                           abs=1e-3)
        assert figures[f"{name}_pct_per_v"] == pytest.approx(found[name].pct_per_v, rel=0.02, abs=2e-4)


def test_mirror_bench_match_and_drift_agree_with_two_sizing_runs(tmp_path):
    cells = [cases / "mirror_tree.spice", cases / "diffpair_cmp.spice"]
    figures = run_bench(tmp_path / "bench", "mirror.sp", "tt", -40, cells)
    cold = mirror.simulate(kit, *cells, tmp_path / "sizing", "tt", -40)
    room = mirror.simulate(kit, *cells, tmp_path / "sizing", "tt", 27)

    assert figures["ab_err_pct"] == pytest.approx(100 * (cold["a"].current / cold["b"].current - 1), abs=2e-4)
    for name, key in (("a", "ta_drift_pct"), ("b", "tb_drift_pct")):
        expected = 100 * ((cold["t"].current / cold[name].current) / (room["t"].current / room[name].current) - 1)
        # The drift is about 0.008 %, so a swapped sense or a factor of 2 lies outside
        assert figures[key] == pytest.approx(expected, abs=2e-3)
        assert abs(expected) > 4e-3


@pytest.mark.parametrize("temp", [-40, 125])
def test_switch_bench_change_of_v0_difference_agrees_with_two_runs(tmp_path, temp):
    cells = [cases / "switch_twin_long.spice"]
    hot = run_bench(tmp_path / "run", "switch_twin.sp", "tt", temp, cells)
    room = run_bench(tmp_path / "room", "switch_twin.sp", "tt", 27, cells)
    expected = hot["v0_diff_mv"] - room["v0_diff_mv"]
    assert hot["v0_diff_change_mv"] == pytest.approx(expected, rel=1e-3)
    # The long twin moves well past the 0.052 mV row
    assert abs(expected) > 0.052


def test_switch_bench_change_agrees_with_the_survey_deck(tmp_path):
    from hadtick.sizing import switch

    cells = [cases / "switch_twin_long.spice"]
    figures = run_bench(tmp_path / "bench", "switch_twin.sp", "tt", 125, cells)
    v0 = {}
    for length in (0.15, 0.21):
        device = switch.Switch("sky130_fd_pr__nfet_01v8", 0.84, length, 1)
        for temp in (27, 125):
            v0[length, temp] = 1e3 * switch.simulate(kit, device, "tt", temp, tmp_path / f"survey_{length}").v0
    expected = (v0[0.15, 125] - v0[0.21, 125]) - (v0[0.15, 27] - v0[0.21, 27])
    # The survey's deck leaves out the cell's wiring, so only the size and sense are compared
    assert figures["v0_diff_change_mv"] == pytest.approx(expected, rel=0.2)
