"""Half period T/2 = h R C / k + td from the resistor mix and the capacitor array."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hadtick import kit as kits
from hadtick.block import caparray_timing as caparray
from hadtick.sizing import capacitance, resmix

folder = Path(__file__).resolve().parent
nominal_hz = 1e6
# The nominal frequency row of the specification allows ±2 % at the typical corner
nominal_tolerance_pct = 2.0

# The plan's Vref and k·I at the typical corner, by kit
reference_volt = {"sky130": 0.35, "sg13g2": 0.3}
plan_current = {"sky130": 1.05e-6, "sg13g2": 0.9e-6}

# Kits whose capacitor array is not sized yet take the plan's C
unsized_arrays = ("sg13g2",)


@dataclass(frozen=True)
class Period:
    t_string_ohm: float
    capacitance_farad: float
    mirror_ratio: float
    delay: float

    @property
    def ramp(self):
        return self.t_string_ohm * self.capacitance_farad / self.mirror_ratio

    @property
    def half(self):
        return self.ramp + self.delay

    @property
    def hertz(self):
        return 1 / (2 * self.half)

    @property
    def error_pct(self):
        return 100 * (self.hertz / nominal_hz - 1)


def half_period(t_string_ohm, capacitance_farad, mirror_ratio=resmix.mirror_ratio, delay=resmix.delay):
    """T/2 with h·R given as the T string, which the V-to-I copy of R and h together set."""
    for name, value in (("T string", t_string_ohm), ("C", capacitance_farad), ("k", mirror_ratio)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, not {value!r}")
    if delay < 0:
        raise ValueError(f"td can't be negative ({delay!r})")
    return Period(t_string_ohm, capacitance_farad, mirror_ratio, delay)


def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"can't read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


def read_mix(path):
    """The T string at tt and 27 C in signoff's library, and h, from the resistor mix."""
    table = load_toml(path)
    try:
        t_ohm = table["result"]["t_ohm"]
        h = table["h"]
    except KeyError as error:
        raise ValueError(f"{path}: no {error.args[0]}") from None
    for name, value in (("result.t_ohm", t_ohm), ("h", h)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{path}: {name} must be a positive number, not {value!r}")
    return float(t_ohm), float(h)


def read_array(path, kit):
    """Unit width and length in um and the units of one capacitor, from the table the array is drawn from."""
    params = caparray.read_params(path, kit.name)
    params.check(kit)
    return params.w, params.l, params.units


def read_wiring(path):
    """The array's wiring in F as silicon has it, or None where the parameters give none yet."""
    table = load_toml(path)
    if "wiring" not in table:
        return None
    try:
        extracted, shielded = table["wiring"]["extracted_ff"], table["wiring"]["shielded_ff"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: no wiring.{error.args[0]}") from None
    for name, value in (("extracted_ff", extracted), ("shielded_ff", shielded)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise ValueError(f"{path}: wiring.{name} must be a capacitance of at least 0 fF, not {value!r}")
    if shielded > extracted:
        raise ValueError(f"{path}: wiring.shielded_ff ({shielded:g}) exceeds wiring.extracted_ff ({extracted:g})")
    return (extracted - shielded) * 1e-15


def capacitor_lines(kit, array_path):
    """C at the typical corner in F and the lines that say where it comes from."""
    if array_path is None:
        if kit.name not in unsized_arrays:
            raise ValueError(f"{kit.name} needs the capacitor array's parameters")
        return resmix.capacitance, [f"C = {resmix.capacitance * 1e12:g} pF, the plan's figure, as no capacitor"
                                    f" array is sized for {kit.name} yet"]
    width, length, count = read_array(array_path, kit)
    lines = []

    # Capacitor corners as signoff pairs them with the transistor corners
    figures = {}
    for label, corner in (("tt", "nom"), ("ss, C high", "high"), ("ff, C low", "low")):
        mim = capacitance.read_mim(kit, corner)
        farad = capacitance.capacitor_farad(width, length, count, mim)
        figures[corner] = farad
        lines.append(f"C at {label}: {count} units of {width:g} x {length:g} um, {farad * 1e12:.4f} pF"
                     f" ({mim.density * 1e15:g} fF/um², w and l grown by {mim.growth:g} um)")
    mim = capacitance.read_mim(kit, "nom")
    lines.append(f"C_A over C_B mismatch sigma {capacitance.ratio_sigma_pct(width, length, count, mim):.4f} %,"
                 f" each C {capacitance.capacitor_sigma_pct(width, length, count, mim):.4f} %")

    wiring = read_wiring(array_path)
    capacitor = figures["nom"]
    if wiring is None:
        lines.append("The array's parameters give no wiring yet, so C is the model's alone.")
    else:
        capacitor += wiring
        lines.append(f"C with the array's wiring as silicon has it (+{wiring * 1e15:.2f} fF): {capacitor * 1e12:.4f} pF")
    return capacitor, lines


def report(kit, mix_path, array_path=None):
    t_ohm, h = read_mix(mix_path)
    plan = resmix.plan_for(kit)
    lines = [f"Period on {kit.name}: T/2 = h R C / k + td, with h R the T string and k = {resmix.mirror_ratio:g}"]
    lines.append(f"T string {t_ohm:.1f} ohm (h = {h:g}) at {plan.typical} and 27 C in libs.tech/{plan.sizing_library},"
                 " from the resistor mix")

    vref = reference_volt[kit.name]
    current = resmix.mirror_ratio * vref * h / t_ohm
    lines.append(f"Vref {vref:g} V across R = {t_ohm / h:.1f} ohm, so k·I = {current * 1e6:.4f} uA"
                 f" (the plan's {plan_current[kit.name] * 1e6:g} uA) and Vth - V0 = h·Vref = {h * vref:.4f} V")

    capacitor, capacitor_text = capacitor_lines(kit, array_path)
    lines += capacitor_text

    period = half_period(t_ohm, capacitor)
    target = 1 / (2 * nominal_hz)
    lines.append(f"Target T/2 {target * 1e9:g} ns less the td budget of {period.delay * 1e9:g} ns leaves"
                 f" {(target - period.delay) * 1e9:g} ns for the ramp h R C / k, and this ramp lies"
                 f" {(period.ramp / (target - period.delay) - 1) * 100:+.3f} % from it")
    lines.append(f"Typical corner: ramp {period.ramp * 1e9:.2f} ns + td {period.delay * 1e9:g} ns"
                 f" = T/2 {period.half * 1e9:.2f} ns, period {2 * period.half * 1e9:.2f} ns,"
                 f" {period.hertz / 1e6:.5f} MHz, {period.error_pct:+.3f} % against {nominal_hz / 1e6:g} MHz"
                 f" (row ±{nominal_tolerance_pct:g} %)")
    return "\n".join(lines), period


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.sizing.period", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--mix", help="resistor mix, by default hadtick/sizing/KIT_resmix.toml")
    parser.add_argument("--array", help="capacitor array parameters, by default hadtick/sizing/KIT_caparray.toml"
                                            " on a kit whose array is sized")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        array = args.array
        if array is None and kit.name not in unsized_arrays:
            array = folder / f"{kit.name}_caparray.toml"
        text, _ = report(kit, args.mix or folder / f"{kit.name}_resmix.toml", array)
    except ValueError as error:
        print(f"period: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
