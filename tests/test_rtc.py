import numpy as np
import pytest

from hadtick import kit as kits
from hadtick.kit import sky130
from hadtick.sizing import rtc

kit = kits.load("sky130")

# Coefficients stated for the res_xhigh_po body in the kit's model file, about tnom = 25 C
stated_tc1 = -1.47e-3
stated_tc2 = 2.7e-6


def sweep_text(temps, values):
    lines = ["Note: Compatibility modes selected: hs a", "Circuit: * sweep"]
    for temp, row in zip(temps, values):
        lines += [f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000", f"hadtick_temp {temp:g}"]
        lines += [f"res{index} = {value:.10e}" for index, value in enumerate(row)]
    return "\n".join(lines) + "\n"


def test_xhigh_coefficients_match_the_model_file(tmp_path):
    # The contact ends carry no coefficient, so the unit reads about 0.6 % below the body's
    # tc1. 15 % still catches a doubled coefficient or a swapped sign.
    unit = rtc.fixed(kit, "res_xhigh_po", 2.85, 32.0)
    temps = rtc.temperatures
    jobs = {library: (tmp_path / library, path, "tt", (unit,), temps)
            for library, path in rtc.libraries(kit).items()}
    results = rtc.run_all(jobs)

    fitted = rtc.fit(temps, results["ngspice"][:, 0])
    assert fitted.tref == 25.0
    assert fitted.tc1 == pytest.approx(stated_tc1, rel=0.15)
    assert fitted.tc2 == pytest.approx(stated_tc2, rel=0.15)

    flat = rtc.fit(temps, results["combined"][:, 0])
    assert abs(flat.tc1) < 1e-5
    r27 = {library: values[temps.index(27), 0] for library, values in results.items()}
    assert "TC1" in rtc.disagreement(fitted, flat, r27["ngspice"], r27["combined"])


def test_fit_recovers_a_quadratic():
    temps = np.array(rtc.temperatures, dtype=float)
    resistance = 1000 * (1 + 4e-4 * (temps - 25) + 1.5e-6 * (temps - 25) ** 2)
    fitted = rtc.fit(temps, resistance)
    assert fitted.r_ref == pytest.approx(1000)
    assert fitted.tc1 == pytest.approx(4e-4)
    assert fitted.tc2 == pytest.approx(1.5e-6)

    # About 27 C the same curve reads R27 = 1000 (1 + 8e-4 + 6e-6) and tc1 = (4e-4 + 6e-6) / that
    moved = rtc.fit(temps, resistance, tref=27.0)
    assert moved.r_ref == pytest.approx(1000.806)
    assert moved.tc1 == pytest.approx(4.06e-4 / 1.000806)


def test_parse_reads_every_temperature():
    temps = (-40, 27, 125)
    values = [[25000.5, 7400.25], [22573.0, 7618.0], [19923.0, 8075.0]]
    table = rtc.parse(sweep_text(temps, values), 2, temps)
    assert table.shape == (3, 2)
    assert table[1, 0] == pytest.approx(22573.0)
    assert table[2, 1] == pytest.approx(8075.0)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("res1 = 7.6180000000e+03", "res1 = 7.61800x0e+03"),
    lambda text: text.replace("hadtick_temp 27", "hadtick_temp twenty-seven"),
    lambda text: text.replace("res0 = 2.2573000000e+04\n", ""),
    lambda text: text.replace("hadtick_temp 125", "hadtick_temp 120"),
    lambda text: text.replace("res0 = 1.9923000000e+04", "res0 = -1.9923000000e+04"),
    lambda text: text.replace("res1 = 8.0750000000e+03", "res1 = 8.0750000000e+03\nres1 = 8.0750000000e+03"),
    lambda text: text.split("hadtick_temp 125")[0],
])
def test_garbled_output_raises(damage):
    temps = (-40, 27, 125)
    values = [[25000.5, 7400.25], [22573.0, 7618.0], [19923.0, 8075.0]]
    with pytest.raises(rtc.SimulationError):
        rtc.parse(damage(sweep_text(temps, values)), 2, temps)


def test_missing_library_raises(tmp_path):
    unit = rtc.fixed(kit, "res_high_po", 1.41, 32.0)
    with pytest.raises(rtc.SimulationError, match="does not exist"):
        rtc.run(tmp_path / "run", tmp_path / "nothere.lib.spice", "tt", (unit,), (27,))


def test_missing_library_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sky130, "library_combined", tmp_path / "nothere.lib.spice")
    assert rtc.main(["--kit", "sky130", "--out", str(tmp_path)]) != 0
    assert "nothere.lib.spice" in capsys.readouterr().err


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    unit = rtc.fixed(kit, "res_high_po", 1.41, 32.0)
    with pytest.raises(rtc.SimulationError, match="not on PATH"):
        rtc.run(tmp_path / "run", kit.library_ngspice, "tt", (unit,), (27,))
    assert rtc.main(["--kit", "sky130", "--out", str(tmp_path)]) != 0
    assert "not on PATH" in capsys.readouterr().err


def test_failed_run_raises(tmp_path):
    # A device name the library does not hold makes ngspice stop with an error.
    unit = rtc.Unit("res_xhigh_po", "sky130_fd_pr__res_xhigh_po_2p86", 2.86, 32.0)
    with pytest.raises(rtc.SimulationError, match="ngspice failed"):
        rtc.run(tmp_path / "run", kit.library_combined, "tt", (unit,), (27,))


def test_unknown_kit_fails(tmp_path, capsys):
    assert rtc.main(["--kit", "nokit", "--out", str(tmp_path)]) != 0
    assert "nokit" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_disagreement_just_past_each_limit(first, second):
    def pair(a, b):
        return (a, b) if first == 0 else (b, a)

    base = rtc.Fit(1000.0, 1e-3, 1e-6, 25.0)
    near_tc1 = rtc.Fit(1000.0, 0.901e-3, 1e-6, 25.0)
    past_tc1 = rtc.Fit(1000.0, 0.899e-3, 1e-6, 25.0)
    near_tc2 = rtc.Fit(1000.0, 1e-3, 0.901e-6, 25.0)
    past_tc2 = rtc.Fit(1000.0, 1e-3, 0.899e-6, 25.0)
    assert rtc.disagreement(*pair(base, near_tc1), 1000, 1000) == []
    assert rtc.disagreement(*pair(base, past_tc1), 1000, 1000) == ["TC1"]
    assert rtc.disagreement(*pair(base, near_tc2), 1000, 1000) == []
    assert rtc.disagreement(*pair(base, past_tc2), 1000, 1000) == ["TC2"]
    assert rtc.disagreement(base, base, *pair(1000.0, 980.1)) == []
    assert rtc.disagreement(base, base, *pair(1000.0, 979.9)) == ["R27"]

    # Two readings close to zero differ by less than the floor, so they agree
    assert rtc.disagreement(rtc.Fit(1000.0, 2e-6, 0.0, 25.0), rtc.Fit(1000.0, -2e-6, 0.0, 25.0), 1000, 1000) == []
