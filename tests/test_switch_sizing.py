import pytest

from hadtick.kit import load
from hadtick.sizing import switch

kit = load("sky130")
minimum = switch.Switch("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1)


def write(tmp_path, text):
    path = tmp_path / "switch.toml"
    path.write_text(text)
    return path


def test_reads_the_size(tmp_path):
    path = write(tmp_path, 'kit = "sky130"\n[device]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = 0.42\nl = 0.15\nnf = 1\n')
    assert switch.read_switch(path, kit) == minimum


@pytest.mark.parametrize("text, message", [
    ('kit = "sky130"\n[device]\nw = 0.42\nl = 0.15\nnf = 1\n', "model"),
    ('kit = "sky130"\n[device]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = 0\nl = 0.15\nnf = 1\n', "w must be"),
    ('kit = "sky130"\n[device]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = 0.42\nl = "long"\nnf = 1\n', "l must be"),
    ('kit = "sky130"\n[device]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = 0.42\nl = 0.15\nnf = 2\n', "one finger"),
    ('kit = "sky130"\n[device]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = 0.40\nl = 0.15\nnf = 1\n', "below"),
    ('kit = "nokit"\n[device]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = 0.42\nl = 0.15\nnf = 1\n', "nokit"),
    ('[device\nmodel = 1\n', "switch.toml"),
])
def test_bad_parameters(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        switch.read_switch(write(tmp_path, text), kit)


def test_missing_parameters(tmp_path):
    with pytest.raises(ValueError, match="can't read"):
        switch.read_switch(tmp_path / "absent.toml", kit)


def test_v0_against_the_on_resistance(tmp_path):
    # Two simulations of one device: Ron from a 1 mV step, V0 from 1.05 uA, which is 2.4 mV.
    # A swapped drain and source or a doubled current would miss by far more than 1 %.
    point = switch.simulate(kit, minimum, "tt", 27, tmp_path)
    assert point.v0 == pytest.approx(switch.charge_current * point.ron, rel=0.01)
    assert 1000 < point.ron < 5000
    assert point.leakage < switch.charge_current * switch.leakage_budget_pct / 100


def test_failed_simulation_is_an_error(tmp_path):
    broken = switch.Switch("sky130_fd_pr__nfet_nokit", 0.42, 0.15, 1)
    with pytest.raises(switch.rtc.SimulationError):
        switch.simulate(kit, broken, "tt", 27, tmp_path)


def test_report_names_the_worst_leakage():
    points = [switch.Point("tt", 27, 2300, 2.4e-3, 1e-12, 0.77, 4.3e-16),
              switch.Point("ff", 125, 2400, 2.5e-3, 3e-10, 0.70, 4.3e-16)]
    for order in (points, points[::-1]):
        text = switch.report(minimum, order)
        assert "Worst leakage 300.00 pA at ff, 125 C" in text
        assert "NOT MET" in text
