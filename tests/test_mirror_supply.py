import sys
from pathlib import Path

import pytest

from hadtick.kit import load
from hadtick.sizing import mirror

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tests" / "cases"))
import xschem_netlist  # noqa: E402

kit = load("sky130")
cases = root / "tests" / "cases"


def test_prediction_formula():
    # An output whose relative conductance is 1e-3/V above the reference's moves +0.1 %/V
    assert mirror.predicted_pct_per_v(6e-9, 2e-6, 2e-9, 1e-6) == pytest.approx(0.1, rel=1e-12)
    # The same difference the other way round changes sign
    assert mirror.predicted_pct_per_v(2e-9, 1e-6, 6e-9, 2e-6) == pytest.approx(-0.1, rel=1e-12)
    assert mirror.predicted_pct_per_v(5e-9, 1e-6, 5e-9, 1e-6) == 0


@pytest.mark.parametrize("currents", [(0, 1e-6), (1e-6, 0), (-1e-6, 1e-6)])
def test_prediction_refuses_dead_branches(currents):
    with pytest.raises(ValueError):
        mirror.predicted_pct_per_v(1e-9, currents[0], 1e-9, currents[1])


def lines(points, vnom=1.8):
    text = []
    for point, values in points.items():
        text.append(f"hadtick_point {point}")
        for name, (loop, held) in values.items():
            text.append(f"{name}_loop = {loop:.12e}")
            text.append(f"{name}_held = {held:.12e}")
    text.append(f"hadtick_vnom {vnom}")
    return "\n".join(text)


def full(shift=0.0):
    currents = {name: (mirror.ratios[name] * 1.05e-6, mirror.ratios[name] * 1.05e-6) for name in mirror.outputs}
    return {point: {name: (loop + shift, held + shift) for name, (loop, held) in currents.items()}
            for point in ("nominal", "deeper", "shallower", "low", "high")}


def test_parse_and_figures():
    points = full()
    points["deeper"]["c"] = (2.1e-6, 2.1e-6 + 3.6e-9)
    points["high"]["a"] = (1.05e-6 + 0.36e-9, 1.05e-6)
    found = mirror.figures(*mirror.parse(lines(points)))
    assert found["c"].conductance == pytest.approx(3.6e-9 / 0.36, rel=1e-9)
    assert found["a"].pct_per_v == pytest.approx(100 * 0.36e-9 / 1.05e-6 / 0.36, rel=1e-9)
    assert found["p"].pct_per_v == 0


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("hadtick_point low", "hadtick_point lower"), "low point lacks"),
    (lambda text: text.replace("t_held", "t_hold", 1), "can't read|lacks"),
    (lambda text: text.replace("hadtick_vnom 1.8", ""), "no supply"),
    (lambda text: text + "\nError: no such vector", "no such vector"),
    (lambda text: text + "\nhadtick_point high", "twice"),
])
def test_garbled_output_fails(damage, message):
    with pytest.raises(mirror.rtc.SimulationError, match=message):
        mirror.parse(damage(lines(full())))


def test_dead_output_fails():
    points = full()
    points["nominal"]["t"] = (0.0, 0.0)
    with pytest.raises(mirror.rtc.SimulationError, match="T carries"):
        mirror.figures(*mirror.parse(lines(points)))


def test_report_names_the_largest_output():
    outputs = {"p": mirror.Output("p", 1.05e-6, 5.5e-9, 0.0), "a": mirror.Output("a", 1.05e-6, 5.4e-9, -0.2),
               "b": mirror.Output("b", 1.05e-6, 5.4e-9, 0.31), "t": mirror.Output("t", 1.05e-6, 5.5e-9, 0.0),
               "c": mirror.Output("c", 2.1e-6, 12e-9, 0.1)}
    for order in (outputs, dict(reversed(outputs.items()))):
        text = mirror.report(order, "a test point")
        assert "Largest 0.3100 %/V (B)" in text
        assert "NOT MET" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no netlist"):
        mirror.simulate(kit, tmp_path / "mirror_tree.spice", cases / "diffpair_cmp.spice", tmp_path)


def test_c_output_against_its_conductances(tmp_path):
    """At ss and -40 C the C output is nearest its saturation edge. The supply sweep and the
    conductances taken over the same span of drain voltage agree within a few %, so 20 % is a
    wrong formula or a wrong deck, and a factor of 2 falls well outside."""
    mirror_netlist = xschem_netlist.netlist(root / "xschem" / "sky130" / "mirror_tree.sch", tmp_path)
    pair_netlist = xschem_netlist.netlist(root / "xschem" / "sky130" / "diffpair_cmp.sch", tmp_path)
    found = mirror.simulate(kit, mirror_netlist, pair_netlist, tmp_path / "runs", "ss", -40)
    reference, output = found["p"], found["c"]
    assert reference.current == pytest.approx(1.05e-6, rel=1e-6)
    predicted = mirror.predicted_pct_per_v(output.conductance, output.current, reference.conductance,
                                           reference.current)
    assert output.pct_per_v > 0.02
    assert predicted / output.pct_per_v == pytest.approx(1, abs=0.2)

    # The output's own conductance alone, with no correction from the reference, is far off
    assert 100 * output.relative / output.pct_per_v > 2
