"""MIM unit capacitance and its mismatch from the kit's model formulas."""

import math
import re
from dataclasses import dataclass

corners = ("nom", "high", "low")


@dataclass(frozen=True)
class Mim:
    """Area density in F/um², the growth added to w and l in um, and the Pelgrom term in um."""

    density: float
    growth: float
    mismatch: float


def read_mim(kit, corner="nom"):
    """The MIM coefficients of one capacitor corner of the combined library, with corner_factor = 1."""
    if kit.name != "sky130":
        raise ValueError(f"no MIM formulas are known for kit {kit.name}")
    if corner not in corners:
        raise ValueError(f"capacitor corner {corner!r} is not one of {', '.join(corners)}")
    folder = kit.library_combined.parent / "continuous"
    parameters = folder / f"parameters_cap_{corner}.spice"
    text = read(parameters)

    # {base + corner_factor*step} + a process term that is zero outside Monte Carlo
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*({number})\s*\+\s*corner_factor\s*\*\s*({number})\s*\}}",
                          text, re.MULTILINE)
        if match is None:
            raise ValueError(f"{parameters} gives no value for {name}")
        values[name] = float(match[1]) + float(match[2])

    global_models = folder / "models_global.spice"
    match = re.search(rf"\bsw_mm_cmim\s*=\s*({number})", read(global_models))
    if match is None:
        raise ValueError(f"{global_models} gives no value for sw_mm_cmim")

    # The library states the growth in m and the density per um²
    return Mim(values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6, float(match[1]))


number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ValueError(f"can't read {path}: {error}") from None


def unit_farad(width, length, mim):
    """One unit of w by l um, as the model computes it: density times the grown area."""
    if width <= 0 or length <= 0:
        raise ValueError(f"a MIM unit of {width:g} by {length:g} um has no capacitance")
    return mim.density * (width + mim.growth) * (length + mim.growth)


def capacitor_farad(width, length, count, mim):
    if count < 1 or count != int(count):
        raise ValueError(f"a capacitor needs a whole number of units, not {count}")
    return count * unit_farad(width, length, mim)


def capacitor_sigma_pct(width, length, count, mim):
    """Sigma over mean of count units in parallel, each drawing its own mismatch, in %."""
    if count < 1 or count != int(count):
        raise ValueError(f"a capacitor needs a whole number of units, not {count}")
    grown = (width + mim.growth) * (length + mim.growth)
    return 100 * mim.mismatch / math.sqrt(count * grown)


def ratio_sigma_pct(width, length, count, mim):
    """Sigma of C_A over C_B for two equal capacitors, in %."""
    return math.sqrt(2) * capacitor_sigma_pct(width, length, count, mim)
