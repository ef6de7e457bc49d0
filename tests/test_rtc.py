import os
import types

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


# SG13G2

sg13g2 = kits.load("sg13g2")
sg13g2_setup = rtc.setup(sg13g2)

# The r3_cmc cards of resistors_mod.lib: rhigh's contacts share its body's coefficients, rppd's
# body has tc1 = 170e-6 and tc2 = 0.4e-6 and its contacts tc1rc = -950e-6.
rhigh_tc1, rhigh_tc2 = -2300e-6, 2.1e-6


def sg13g2_run(folder, corner, units, temps=rtc.temperatures, environment=None):
    return rtc.run(folder, sg13g2_setup.libraries["ngspice"], corner, units, temps, sg13g2_setup.startup,
                   sg13g2_setup.environment if environment is None else environment)


def test_sg13g2_setup():
    assert sg13g2_setup.corners == ("res_typ", "res_bcs", "res_wcs")
    assert sg13g2_setup.typical == "res_typ"
    assert sg13g2_setup.fit_reference == 27.0
    assert list(sg13g2_setup.libraries) == ["ngspice"]
    assert sg13g2_setup.environment["PDK"] == "ihp-sg13g2"
    assert "r3_cmc.osdi" in sg13g2_setup.startup
    unit = rtc.fixed(sg13g2, "rhigh", 3.0, 12.3)
    assert unit.instance(4) == "x4 n4 0 0 rhigh w=3e-6 l=12.3e-6"


def test_sg13g2_coefficients_match_the_model_cards(tmp_path, monkeypatch):
    # CI exports PDK=sky130A, so the run must set the kit's own
    monkeypatch.setenv("PDK", "sky130A")
    units = (rtc.fixed(sg13g2, "rhigh", 1.0, 10.0), rtc.fixed(sg13g2, "rppd", 1.0, 40.0),
             rtc.fixed(sg13g2, "rppd", 1.0, 1.0))
    temps = rtc.temperatures
    for corner in sg13g2_setup.corners:
        values = sg13g2_run(tmp_path / corner, corner, units)
        rhigh, long_rppd, short_rppd = (rtc.fit(temps, values[:, index], 27.0) for index in range(3))
        assert rhigh.tc1 == pytest.approx(rhigh_tc1, rel=1e-3)
        assert rhigh.tc2 == pytest.approx(rhigh_tc2, rel=1e-2)
        # 40 um of body against two 35 ohm contacts: close to the body's 170e-6, and positive
        assert 1.4e-4 < long_rppd.tc1 < 1.7e-4
        # a 1 um body is mostly contact, whose coefficient is negative
        assert short_rppd.tc1 < 0


def test_sg13g2_survey_names_the_negative_resistor(tmp_path, capsys):
    assert rtc.main(["--kit", "sg13g2", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "disagree" not in out
    found = {line.split()[0] + " " + line.split()[1]: line.split()[-1] for line in out.splitlines()
             if line.startswith("  ") and line.split()[-1] in ("negative", "positive", "mixed")}
    assert found == {"rhigh 1x10": "negative", "rppd 1x10": "positive", "rsil 1x10": "positive",
                     "rppd 1x1": "negative"}
    assert "rhigh for the negative coefficient, rppd for the positive" in out
    for corner in ("res_typ", "res_bcs", "res_wcs"):
        assert f"rhigh 1x10               ngspice   {corner}" in out


def test_sg13g2_wrong_kit_path_fails(tmp_path):
    # With PDK pointing elsewhere the kit's .spiceinit loads no r3_cmc, and ngspice says so
    unit = rtc.fixed(sg13g2, "rhigh", 1.0, 10.0)
    with pytest.raises(rtc.SimulationError, match="ngspice failed"):
        sg13g2_run(tmp_path / "run", "res_typ", (unit,), (27,), {"PDK": "nokit"})


def test_sg13g2_missing_section_fails(tmp_path):
    unit = rtc.fixed(sg13g2, "rhigh", 1.0, 10.0)
    with pytest.raises(rtc.SimulationError, match="ngspice failed"):
        sg13g2_run(tmp_path / "run", "res_nokit", (unit,), (27,))


def fake_ngspice(folder, text):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'END'\n" + text + "END\n")
    script.chmod(0o755)
    return folder


@pytest.mark.parametrize("text, message", [
    ("hadtick_temp -40\nres0 = 3.9e+03x\n", "can't read resistance"),
    ("hadtick_temp -40\nres0 = 3.9e+03\n", "temperatures"),
    ("", "temperatures"),
])
def test_sg13g2_garbled_output_fails(tmp_path, monkeypatch, text, message):
    folder = fake_ngspice(tmp_path / "bin", text)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    unit = rtc.fixed(sg13g2, "rhigh", 1.0, 10.0)
    with pytest.raises(rtc.SimulationError, match=message):
        sg13g2_run(tmp_path / "run", "res_typ", (unit,), (-40, 27))


def test_setup_of_an_unknown_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        rtc.setup(types.SimpleNamespace(name="nokit"))
    with pytest.raises(ValueError, match="nokit"):
        rtc.survey_units(types.SimpleNamespace(name="nokit"))


def survey_row(label, tc1):
    unit = rtc.Unit(label, label, 1.0, 10.0)
    return {"unit": unit, "fit": rtc.Fit(1000.0, tc1, 0.0, 27.0)}


@pytest.mark.parametrize("first, second", [(-1e-4, 2e-4), (2e-4, -1e-4)])
def test_signs_in_both_orders(first, second):
    rows = [survey_row("a", first), survey_row("a", second), survey_row("b", -1e-4), survey_row("b", -2e-6)]
    assert rtc.signs(rows) == {"a 1x10": "mixed", "b 1x10": "negative"}
