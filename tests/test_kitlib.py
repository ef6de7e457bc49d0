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
    verdict = kitlib.judge([ROW], {"tt 125 C": {"drift_pct": 0.999}, "ss 125 C": {"drift_pct": 1.001}})
    assert verdict.failures == 1 and verdict.stretch_misses == 0 and verdict.passed == 1
    assert verdict.lines[0].endswith("pass") and verdict.lines[1].endswith("FAIL")
    assert verdict.summary == ["drift: 1 of 2 points outside its limits"]


def test_judge_below_min_and_missing_figure():
    verdict = kitlib.judge([ROW], {"tt -40 C": {"drift_pct": -1.001}, "ff -40 C": {"other": 0.0}})
    assert verdict.failures == 2
    assert "missing" in verdict.lines[1]
    assert verdict.summary == ["drift: 2 of 2 points outside its limits"]


def test_judge_only_the_points_a_row_names():
    wide = dict(ROW, name="wide", max=2.0)
    figures = {"tt -40 C": {"drift_pct": 0.5}, "tt 125 C": {"drift_pct": 1.5}}
    verdict = kitlib.judge([ROW, wide], figures, points={"drift": ["tt -40 C"]})
    assert verdict.failures == 0 and verdict.binding == 3 and verdict.summary == []


def test_parse_reads_figures():
    assert kitlib.parse("title\nr_ohm = 3.3e5\n  drift_pct = -0.5\nnoise line\n") == {"r_ohm": 3.3e5, "drift_pct": -0.5}
    assert kitlib.parse("error_pct = 0.5\nerrors_seen = 0\n") == {"error_pct": 0.5, "errors_seen": 0.0}


@pytest.mark.parametrize("text", ["Error: RHS invalid\nr = 1\n", "ERROR: no such vector\nr = 1\n",
                                  "r = 1\nerror: singular matrix\n", "  Error on line 3\n",
                                  "drift_pct = nan(x)\n", "Simulation interrupted due to error!\n",
                                  "SIMULATION INTERRUPTED\n"])
def test_parse_refuses_garbled_output(text):
    with pytest.raises(kitlib.KitlibError):
        kitlib.parse(text)


def test_parse_refuses_a_figure_printed_twice():
    with pytest.raises(kitlib.KitlibError, match="twice"):
        kitlib.parse("r_ohm = 1\nh = 0.75\nr_ohm = 1\n")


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


TT = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
VALUE = '[[spec]]\nname = "value"\nfigure = "one.value"\nmin = 0.9\nmax = 1.1\nat = {temp = [-40]}\n'
LOW = VALUE.replace("max = 1.1", "max = 0.95")


def write_config(folder, bench_deck, spec=VALUE, corners=TT):
    (folder / "limits.toml").write_text('kind = "analog"\nkit = "sky130"\n' + corners + spec)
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


def pending(folder, text="# nothing open\n"):
    (folder / "pending").write_text(text)
    return kitlib.read_pending(folder / "pending")


def run_one(folder, spec=VALUE, corners=TT, open_items="# nothing open\n"):
    deck, netlist = one_resistor(folder)
    config = write_config(folder, deck, spec, corners)
    return kitlib.run(load("sky130"), config, "one", "unit", netlist, folder / "runs", pending(folder, open_items))


def test_mismatch_rows_are_left_to_signoff(tmp_path):
    spread = '[[spec]]\nname = "spread"\nfigure = "one.value"\nsamples = 40\nstatistic = "sigma/mean"\nmax = 0.001\n'
    verdict = run_one(tmp_path, VALUE + spread)
    assert verdict.failures == 0 and verdict.binding == 1
    assert verdict.lines[-1] == "spread: a mismatch row, judged by signoff only"


def test_run_on_a_resistor(tmp_path):
    verdict = run_one(tmp_path)
    assert verdict.failures == 0 and verdict.stretch_misses == 0 and verdict.open == 0
    assert verdict.binding == verdict.passed == len(verdict.lines) == 1 and verdict.summary == []


def test_run_refuses_missing_netlist_and_bench(tmp_path):
    config = write_config(tmp_path, tmp_path / "one.sp")
    (tmp_path / "one.sp").write_text("* one\n.end\n")
    with pytest.raises(kitlib.KitlibError):
        kitlib.run(load("sky130"), config, "one", "unit", tmp_path / "none.spice", tmp_path / "runs", pending(tmp_path))
    with pytest.raises(kitlib.KitlibError):
        kitlib.run(load("sky130"), config, "two", "unit", tmp_path / "none.spice", tmp_path / "runs", pending(tmp_path))


def test_run_needs_a_corner(tmp_path):
    with pytest.raises(kitlib.KitlibError, match="no corner"):
        run_one(tmp_path, corners="")


def test_run_refuses_a_bench_of_stretch_rows_only(tmp_path):
    with pytest.raises(kitlib.KitlibError, match="stretch"):
        run_one(tmp_path, VALUE + "stretch = true\n")


def test_run_refuses_when_no_binding_point_is_judged(tmp_path):
    stretch = VALUE.replace('"value"\n', '"budget"\n', 1) + "stretch = true\n"
    with pytest.raises(kitlib.KitlibError, match="no binding figure"):
        run_one(tmp_path, VALUE.replace("[-40]", "[]") + stretch)


def test_run_refuses_rows_and_corners_it_cannot_follow(tmp_path):
    with pytest.raises(kitlib.KitlibError, match="vdd"):
        run_one(tmp_path, VALUE.replace("{temp = [-40]}", "{temp = [-40], vdd = 1.6}"))
    with pytest.raises(kitlib.KitlibError, match="ss"):
        run_one(tmp_path, VALUE + 'corners = ["ss"]\n')
    with pytest.raises(kitlib.KitlibError, match="row .* twice"):
        run_one(tmp_path, VALUE + LOW)
    with pytest.raises(kitlib.KitlibError, match="corner twice"):
        run_one(tmp_path, corners=TT + TT)


def test_run_judges_a_row_at_its_own_corners(tmp_path):
    slow = TT.replace('"tt"\nprocess', '"ss"\nprocess')
    verdict = run_one(tmp_path, VALUE + 'corners = ["ss"]\n', TT + slow)
    assert [line.split(":")[0] for line in verdict.lines] == ["value ss -40 C"] and verdict.binding == 1


def test_main_fails_on_unknown_kit(capsys):
    assert kitlib.main(["--kit", "nokit", "--config", "x", "--bench", "b", "--cell", "c"]) == 1
    assert "KITLIB FAIL" in capsys.readouterr().out


def test_judge_stretch_row_is_listed_but_gates_nothing():
    stretch = dict(ROW, name="budget", max=0.5, stretch=True)
    for rows in ([stretch, ROW], [ROW, stretch]):
        verdict = kitlib.judge(rows, {"tt 125 C": {"drift_pct": 1.001}})
        assert verdict.failures == 1 and verdict.stretch_misses == 1 and verdict.binding == 1 and verdict.passed == 0
        assert verdict.summary == ["drift: 1 of 1 points outside its limits"]
        verdict = kitlib.judge(rows, {"tt 125 C": {"drift_pct": 0.8}})
        assert verdict.failures == 0 and verdict.stretch_misses == 1 and verdict.binding == verdict.passed == 1
        verdict = kitlib.judge(rows, {"tt 125 C": {"drift_pct": 0.2}})
        assert verdict.failures == verdict.stretch_misses == 0 and verdict.binding == verdict.passed == 1
        assert all(line.endswith("pass") for line in verdict.lines)


def test_read_pending_skips_comments_and_blank_lines(tmp_path):
    items = pending(tmp_path, "# open items\n\n   # indented\n"
                              "prims_sky130:spec:r_drift  tool: why\nbias_*:*  not built\n")
    assert items.entries == [("prims_sky130:spec:r_drift", "tool: why"), ("bias_*:*", "not built")]


@pytest.mark.parametrize("line", ["prims_sky130:spec:r_drift\n", "prims_sky130:spec:r_drift   \n",
                                  "prims_sky130 not built\n", "prims_sky130::r_drift  why\n",
                                  "prims_sky130:spec:r_drift:more  why\n"])
def test_read_pending_refuses_a_garbled_line(tmp_path, line):
    with pytest.raises(kitlib.KitlibError, match="pending:2"):
        pending(tmp_path, "# open items\n" + line)


def test_read_pending_of_a_missing_file(tmp_path, capsys):
    with pytest.raises(kitlib.KitlibError):
        kitlib.read_pending(tmp_path / "pending")
    assert kitlib.main(["--config", "x", "--bench", "b", "--cell", "c", "--pending", str(tmp_path / "pending")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "KITLIB FAIL"


@pytest.mark.parametrize("key, holds", [("config:spec:value", True), ("config:spec", True), ("config:*", True),
                                        ("conf*:spec:val*", True), ("dut:spec:value", True),
                                        ("config:spec:value_*", False), ("config:layout", False),
                                        ("other:*", False), ("config:spec:other", False)])
def test_pending_keys(tmp_path, key, holds):
    reasons = pending(tmp_path, f"{key}  not built yet\n").reasons({"config", "dut"}, "value")
    assert reasons == (["not built yet"] if holds else [])


def test_pending_row_leaves_its_miss_open(tmp_path):
    verdict = run_one(tmp_path, LOW, open_items="conf*:spec:val*  the unit is not sized yet\n")
    assert verdict.failures == 0 and verdict.open == verdict.binding == 1 and verdict.passed == 0
    assert verdict.lines[0].endswith(f"miss (open in {tmp_path / 'pending'}: the unit is not sized yet)")
    assert verdict.summary == []


def test_pending_tool_row_is_judged_in_full(tmp_path):
    tool = "config:spec:value  tool: signoff's library lacks the coefficient, this check stands in\n"
    for items in (tool, "config:*  not built yet\n" + tool, tool + "config:*  not built yet\n"):
        verdict = run_one(tmp_path, LOW, open_items=items)
        assert verdict.failures == 1 and verdict.open == 0
        assert verdict.lines[0].endswith("FAIL") and verdict.summary == ["value: 1 of 1 points outside its limits"]


def test_pending_by_the_configuration_name(tmp_path):
    deck, netlist = one_resistor(tmp_path)
    config = write_config(tmp_path, deck, LOW)
    config.write_text('name = "dut"\n' + config.read_text())
    verdict = kitlib.run(load("sky130"), config, "one", "unit", netlist, tmp_path / "runs",
                         pending(tmp_path, "dut:spec:value  not sized yet\n"))
    assert verdict.failures == 0 and verdict.open == 1


def test_main_prints_rows_outside_their_limits(tmp_path, capsys):
    deck, netlist = one_resistor(tmp_path)
    wide = VALUE.replace("[-40]", "[-40, 125]")
    stretch = wide.replace('"value"\n', '"budget"\n', 1).replace("max = 1.1", "max = 0.95") + "stretch = true\n"
    config = write_config(tmp_path, deck, LOW.replace("[-40]", "[-40, 125]") + stretch
                          + wide.replace('"value"\n', '"value_wide"\n', 1))
    arguments = ["--config", str(config), "--bench", "one", "--cell", "unit", "--netlist", str(netlist),
                 "--pending", str(tmp_path / "pending"), "--out", str(tmp_path / "runs")]
    pending(tmp_path)
    assert kitlib.main(arguments) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 8 and lines[-2] == "value: 2 of 2 points outside its limits"
    assert lines[-1].startswith("KITLIB FAIL: 2 of 4 binding figures within their rows on ")
    assert lines[-1].endswith(f", 0 misses open in {tmp_path / 'pending'}, 2 stretch misses listed above")

    pending(tmp_path, "config:spec:value  not sized yet\n")
    assert kitlib.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 7 and lines[-1].startswith("KITLIB PASS: 2 of 4 binding figures")
    assert lines[-1].endswith(", 2 misses open in " + str(tmp_path / "pending") + ", 2 stretch misses listed above")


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
