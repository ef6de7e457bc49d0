import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import xschem_netlist  # noqa: E402

from hadtick import kitlib
from hadtick.kit import load, spiceinit

ROW = {"name": "drift", "figure": "tc.drift_pct", "min": -1.0, "max": 1.0}


def test_judge_just_inside_and_just_past():
    lines, failures, misses = kitlib.judge([ROW], "tc", {"tt 125 C": {"drift_pct": 0.999}, "ss 125 C": {"drift_pct": 1.001}})
    assert failures == 1 and misses == 0
    assert lines[0].endswith("pass") and lines[1].endswith("FAIL")


def test_judge_below_min_and_missing_figure():
    lines, failures, _ = kitlib.judge([ROW], "tc", {"tt -40 C": {"drift_pct": -1.001}, "ff -40 C": {"other": 0.0}})
    assert failures == 2
    assert "missing" in lines[1]


def test_parse_reads_figures():
    assert kitlib.parse("title\nr_ohm = 3.3e5\n  drift_pct = -0.5\nnoise line\n") == {"r_ohm": 3.3e5, "drift_pct": -0.5}


@pytest.mark.parametrize("text", ["Error: RHS invalid\nr = 1\n", "drift_pct = nan(x)\n",
                                  "Simulation interrupted due to error!\n"])
def test_parse_refuses_garbled_output(text):
    with pytest.raises(kitlib.KitlibError):
        kitlib.parse(text)


def test_models_swap_the_passive_corner():
    kit = load("sky130")
    lines = kitlib.models(kit, {"process": "ss", "res": "high", "cap": "high"})
    assert any("res_high__cap_high" in line for line in lines)
    assert not any("res_typical" in line for line in lines)


def test_models_refuse_a_card_they_cannot_follow(tmp_path):
    kit = types.SimpleNamespace(library_ngspice=tmp_path / "nested.lib.spice")
    kit.library_ngspice.write_text(".lib tt\n.lib other.spice tt\n.endl tt\n")
    with pytest.raises(kitlib.KitlibError, match="can't follow"):
        kitlib.models(kit, {"process": "tt"})


def test_spiceinit_of_a_missing_kit_file(tmp_path):
    with pytest.raises(ValueError):
        spiceinit(types.SimpleNamespace(name="nokit", spinit=tmp_path / "spinit"))
    assert "ngbehavior=hsa" in spiceinit(load("sky130"))


def test_models_missing_library_or_section(tmp_path):
    kit = types.SimpleNamespace(library_ngspice=tmp_path / "none.lib.spice")
    with pytest.raises(kitlib.KitlibError):
        kitlib.models(kit, {"process": "tt"})
    kit.library_ngspice.write_text(".lib tt\n.endl tt\n")
    with pytest.raises(kitlib.KitlibError):
        kitlib.models(kit, {"process": "ss"})


def test_simulate_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kitlib.KitlibError):
        kitlib.simulate("* t\n.end\n", tmp_path / "run")


def write_config(folder, bench_deck):
    (folder / "limits.toml").write_text(
        'kind = "analog"\nkit = "sky130"\n'
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
        '[[spec]]\nname = "value"\nfigure = "one.value"\nmin = 0.9\nmax = 1.1\nat = {temp = [-40]}\n')
    (folder / "config.toml").write_text(
        f'include = "{folder / "limits.toml"}"\n[[bench]]\nname = "one"\ndeck = "{bench_deck}"\n')
    return folder / "config.toml"


def one_resistor(folder):
    """A bench that prints the current through a 1 kohm cell, and the cell's netlist."""
    deck = folder / "one.sp"
    deck.write_text("* one\nXdut a 0 unit\nV1 a 0 1\n.control\nop\nlet value = -1e3 * i(V1)\n"
                    "echo \"value = $&value\"\n.endc\n.end\n")
    netlist = folder / "unit.spice"
    netlist.write_text(".subckt unit a b\nR1 a b 1k\n.ends\n")
    return deck, netlist


def test_mismatch_rows_are_left_to_signoff(tmp_path):
    deck, netlist = one_resistor(tmp_path)
    config = write_config(tmp_path, deck)
    limits = tmp_path / "limits.toml"
    limits.write_text(limits.read_text() + '[[spec]]\nname = "spread"\nfigure = "one.value"\nsamples = 40\n'
                      'statistic = "sigma/mean"\nmax = 0.001\n')
    lines, failures, misses, binding = kitlib.run(load("sky130"), config, "one", "unit", netlist, tmp_path / "runs")
    assert failures == 0 and binding == 1
    assert lines[-1] == "spread: a mismatch row, judged by signoff only"


def test_run_on_a_resistor(tmp_path):
    deck, netlist = one_resistor(tmp_path)
    lines, failures, misses, binding = kitlib.run(load("sky130"), write_config(tmp_path, deck), "one", "unit",
                                                  netlist, tmp_path / "runs")
    assert failures == 0 and misses == 0 and binding == len(lines) == 1


def test_run_refuses_missing_netlist_and_bench(tmp_path):
    config = write_config(tmp_path, tmp_path / "one.sp")
    (tmp_path / "one.sp").write_text("* one\n.end\n")
    with pytest.raises(kitlib.KitlibError):
        kitlib.run(load("sky130"), config, "one", "unit", tmp_path / "none.spice", tmp_path / "runs")
    with pytest.raises(kitlib.KitlibError):
        kitlib.run(load("sky130"), config, "two", "unit", tmp_path / "none.spice", tmp_path / "runs")


def test_main_fails_on_unknown_kit(capsys):
    assert kitlib.main(["--kit", "nokit", "--config", "x", "--bench", "b", "--cell", "c"]) == 1
    assert "KITLIB FAIL" in capsys.readouterr().out


def test_judge_stretch_row_is_listed_but_gates_nothing():
    stretch = dict(ROW, name="budget", stretch=True)
    lines, failures, misses = kitlib.judge([stretch, ROW], "tc", {"tt 125 C": {"drift_pct": 1.001}})
    assert failures == 1 and misses == 1
    assert "miss (stretch" in lines[0] and lines[1].endswith("FAIL")
    lines, failures, misses = kitlib.judge([ROW, stretch], "tc", {"tt 125 C": {"drift_pct": 0.5}})
    assert failures == 0 and misses == 0 and all(line.endswith("pass") for line in lines)


def test_array_bench_agrees_with_the_resistor_mix(tmp_path):
    """One point of the drift bench on the whole array against resmix's figure from single units.

    The worst point of the mix is simulated on the schematic's netlist, in libs.tech/ngspice, and
    must land within 0.05 points of the residual resmix printed: close enough to catch a factor of
    two or a swapped sign, loose enough for the strings' bias and the units' own voltage terms.
    """
    import tomllib

    root = Path(__file__).parent.parent
    sizing = tomllib.loads((root / "hadtick" / "sizing" / "sky130_resmix.toml").read_text())["result"]
    netlist = xschem_netlist.netlist(root / "xschem" / "sky130" / "resarray_timing.sch", tmp_path)

    passive = {"tt": "typ", "hh": "high", "ll": "low"}[sizing["worst_corner"]]
    corner = {"process": "tt", "res": passive, "cap": passive, "vdd": 1.8}
    bench = (root / "benches" / "sky130" / "resarray_tc.sp").read_text()
    text = kitlib.deck(load("sky130"), corner, sizing["worst_temp"], bench, netlist)
    figures = kitlib.simulate(text, tmp_path / "run", spiceinit(load("sky130")))
    assert abs(abs(figures["r_drift_pct"]) - sizing["residual_pct"]) < 0.05
    assert figures["r_drift_pct"] > 0
