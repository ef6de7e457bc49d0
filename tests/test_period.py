import pytest

from hadtick.kit import load
from hadtick.sizing import period

kit = load("sky130")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def inputs(tmp_path, t_ohm=242542.2, width=11.0, units=8):
    mix = write(tmp_path, "mix.toml", f"h = 0.75\n[result]\nt_ohm = {t_ohm}\n")
    array = write(tmp_path, "array.toml",
                  f"[unit]\nw = {width}\nl = {width}\n[array]\nunits = {units}\ndummy_rings = 1\n")
    return mix, array


def test_period_by_hand(tmp_path):
    # 8 units of 11.15² um² at 2 fF/um² give 1.98916 pF; 242,542.2 ohm times that is 482.455 ns,
    # and with td = 15 ns the half period is 497.455 ns, so 1.005116 MHz
    text, result = period.report(kit, *inputs(tmp_path))
    assert result.capacitance_farad == pytest.approx(1.98916e-12, rel=1e-9)
    assert result.ramp == pytest.approx(482.4552e-9, rel=1e-6)
    assert result.half == pytest.approx(497.4552e-9, rel=1e-6)
    assert result.hertz == pytest.approx(1.005116e6, rel=1e-6)
    assert "1.00512 MHz, +0.512 % against 1 MHz" in text


def test_wiring_adds_to_the_model(tmp_path):
    # 60.34 fF extracted less 12 fF shielded puts 48.34 fF on 1.98916 pF, so 2.03750 pF and
    # 242,542.2 · 2.03750 pF + 15 ns = 509.18 ns
    mix, array = inputs(tmp_path)
    array.write_text(array.read_text() + "[wiring]\nextracted_ff = 60.34\nshielded_ff = 12.0\n")
    text, result = period.report(kit, mix, array)
    assert result.capacitance_farad == pytest.approx(2.0375e-12, rel=1e-6)
    assert result.half == pytest.approx(509.180e-9, rel=1e-5)
    assert "+48.34 fF" in text


@pytest.mark.parametrize("wiring, message", [
    ("[wiring]\nextracted_ff = 60.34\n", "shielded_ff"),
    ("[wiring]\nextracted_ff = -1\nshielded_ff = 0\n", "extracted_ff must be"),
    ("[wiring]\nextracted_ff = 10\nshielded_ff = 12\n", "exceeds"),
])
def test_bad_wiring(tmp_path, wiring, message):
    mix, array = inputs(tmp_path)
    array.write_text(array.read_text() + wiring)
    with pytest.raises(ValueError, match=message):
        period.report(kit, mix, array)


def test_double_capacitance_halves_the_ramp():
    single = period.half_period(250e3, 2e-12, 1.0, 0.0)
    double = period.half_period(250e3, 4e-12, 1.0, 0.0)
    ratio = period.half_period(250e3, 2e-12, 2.0, 0.0)
    assert single.ramp == pytest.approx(500e-9)
    assert double.ramp == pytest.approx(2 * single.ramp)
    assert ratio.ramp == pytest.approx(single.ramp / 2)
    assert single.hertz == pytest.approx(1e6)


@pytest.mark.parametrize("t_ohm, capacitance, ratio, delay", [
    (0, 2e-12, 1, 0), (250e3, -2e-12, 1, 0), (250e3, 2e-12, 0, 0), (250e3, 2e-12, 1, -1e-9)])
def test_bad_values(t_ohm, capacitance, ratio, delay):
    with pytest.raises(ValueError):
        period.half_period(t_ohm, capacitance, ratio, delay)


@pytest.mark.parametrize("mix, array, message", [
    ("h = 0.75\n", None, "no result"),
    ("h = 0.75\n[result]\nt_ohm = -5\n", None, "t_ohm must be"),
    ("h = 0.75\n[result\n", None, "mix.toml"),
    (None, "[unit]\nw = 11\nl = 11\n", "array"),
    (None, "[unit]\nw = 11\nl = 0\n[array]\nunits = 8\ndummy_rings = 1\n", "unit l = 0"),
    (None, "[unit]\nw = 11\nl = 11\n[array]\nunits = 7.5\ndummy_rings = 1\n", "array.units"),
    (None, "[unit]\nw = 11\nl = 11\n[array]\nunits = 7\ndummy_rings = 1\n", "even number"),
])
def test_bad_inputs(tmp_path, mix, array, message):
    mix_path, array_path = inputs(tmp_path)
    if mix is not None:
        mix_path.write_text(mix)
    if array is not None:
        array_path.write_text(array)
    with pytest.raises(ValueError, match=message):
        period.report(kit, mix_path, array_path)


def test_missing_input(tmp_path):
    mix, _ = inputs(tmp_path)
    with pytest.raises(ValueError, match="can't read"):
        period.report(kit, mix, tmp_path / "absent.toml")


def test_command_prints_the_period(tmp_path, capsys):
    mix, array = inputs(tmp_path)
    assert period.main(["--kit", "sky130", "--mix", str(mix), "--array", str(array)]) == 0
    assert "T/2 497.46 ns" in capsys.readouterr().out
    assert period.main(["--kit", "nokit", "--mix", str(mix), "--array", str(array)]) == 1


sg13g2 = load("sg13g2")


def test_sg13g2_takes_the_plans_capacitor(tmp_path):
    # 242,448.8 ohm over 2 pF is 484.8976 ns, with td = 15 ns 499.8976 ns. Vref 0.3 V across
    # R = 242,448.8 / 0.75 = 323,265.07 ohm gives k·I = 0.92803 uA.
    mix = write(tmp_path, "mix.toml", "h = 0.75\n[result]\nt_ohm = 242448.8\n")
    text, result = period.report(sg13g2, mix)
    assert result.capacitance_farad == 2e-12
    assert result.ramp == pytest.approx(484.8976e-9, rel=1e-6)
    assert result.half == pytest.approx(499.8976e-9, rel=1e-6)
    assert "k·I = 0.9280 uA (the plan's 0.9 uA)" in text
    assert "h·Vref = 0.2250 V" in text
    assert "leaves 485 ns for the ramp" in text
    assert "C = 2 pF, the plan's figure" in text


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_command_follows_the_committed_network(capsys, name):
    # The half period stays within the row of 500 ns less the 15 ns td budget plus td
    assert period.main(["--kit", name]) == 0
    out = capsys.readouterr().out
    assert "from the resistor mix" in out
    t_ohm, h = period.read_mix(period.folder / f"{name}_resmix.toml")
    assert h == 0.75
    if name == "sg13g2":
        assert "at res_typ and 27 C in libs.tech/ngspice" in out
        assert f"T/2 {(t_ohm * 2e-12 + 15e-9) * 1e9:.2f} ns" in out
    half = float(out.split("= T/2 ")[1].split(" ns")[0])
    assert abs(half - 500) <= 500 * period.nominal_tolerance_pct / 100


def test_sky130_needs_its_array(tmp_path):
    mix, _ = inputs(tmp_path)
    with pytest.raises(ValueError, match="capacitor array"):
        period.report(kit, mix)


@pytest.mark.parametrize("text, message", [
    ("h = 0.75\n[result]\nt_ohm = \"many\"\n", "t_ohm must be"),
    ("h = 0\n[result]\nt_ohm = 242448.8\n", "h must be"),
    ("[result]\nt_ohm = 242448.8\n", "no h"),
])
def test_sg13g2_garbled_mix_fails(tmp_path, capsys, text, message):
    mix = write(tmp_path, "mix.toml", text)
    with pytest.raises(ValueError, match=message):
        period.report(sg13g2, mix)
    assert period.main(["--kit", "sg13g2", "--mix", str(mix)]) == 1
    assert "period: error" in capsys.readouterr().err
