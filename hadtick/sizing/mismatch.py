"""Head and body of each poly unit from the kit's model formulas, and the Pelgrom estimate of a string."""

import math
import re
from dataclasses import dataclass

# Sizing target for the T string's estimate. Forty samples give sigma with about 11 % standard
# error, so the estimate stays this far under the 0.1 % budget line for the row to hold on any draw.
target_pct = 0.08
# The plan's line for the sigma of R, h and C
line_pct = 0.1


@dataclass(frozen=True)
class Coefficients:
    """Typical sheet values (ohm/sq) and Pelgrom coefficients (fraction times um or sqrt(um))."""

    xhigh_sheet: float
    high_sheet: float
    head_factor: float
    xhigh_body: float
    high_body: float
    head: float


@dataclass(frozen=True)
class R3Model:
    """One SG13G2 poly resistor as its r3_cmc subcircuit describes it, lengths in um."""

    sheet: float
    width_offset: float
    model_width_offset: float
    contact: float
    sheet_mismatch: float
    width_mismatch: float
    length_mismatch: float


@dataclass(frozen=True)
class R3Coefficients:
    """The SG13G2 resistors by model name."""

    models: dict


number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_r3_coefficients(kit):
    """Typical sheet values from the corner library and the rest from the mismatch model file.

    The subcircuit passes W = w + width_offset to the model, which adds its own xw to get the
    electrical width. Each end has a contact of rzspec / w. The model draws rsh with
    smm_rsh / sqrt(L W) %, W with smm_w / sqrt(L) and L with smm_l / sqrt(W), on the W and L
    it is given.
    """
    paths = {"corners": kit.resistor_library, "models": kit.resistor_models_mismatch}
    texts = {}
    for key, path in paths.items():
        try:
            texts[key] = path.read_text()
        except OSError as error:
            raise ValueError(f"can't read {path}: {error}") from None
    typical = re.search(rf"^\.lib\s+{re.escape(kit.resistor_typical)}\s*$(.*?)^\.endl",
                        texts["corners"], re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if typical is None:
        raise ValueError(f"{paths['corners']} has no section {kit.resistor_typical}")

    def value(text, name, where):
        match = re.search(rf"[\s+]{name}\s*=\s*({number})", text)
        if match is None:
            raise ValueError(f"{where} gives no value for {name}")
        return float(match[1])

    models = {}
    for kind in ("rhigh", "rppd", "rsil"):
        block = re.search(rf"^\.subckt\s+{kind}\b(.*?)^\.ends", texts["models"],
                          re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if block is None:
            raise ValueError(f"{paths['models']} has no subcircuit {kind}")
        where = f"{paths['models']} ({kind})"
        text = block[1]
        offset = re.search(rf"\+weff\s*=\s*w\s*([-+]\s*{number})", text)
        if offset is None:
            raise ValueError(f"{where} gives no weff as w plus an offset")
        models[kind] = R3Model(
            sheet=value(typical[1], f"rsh_{kind}", f"{paths['corners']} ({kit.resistor_typical})"),
            width_offset=float(offset[1].replace(" ", "")) * 1e6,
            model_width_offset=value(text, "xw", where),
            contact=value(text, "rzspec", where) * 1e6,
            sheet_mismatch=value(text, "smm_rsh", where),
            width_mismatch=value(text, "smm_w", where),
            length_mismatch=value(text, "smm_l", where),
        )
    return R3Coefficients(models)


def read_coefficients(kit):
    """The typical corner's sheet values and the mismatch coefficients, read from the kit's library."""
    if kit.name == "sg13g2":
        return read_r3_coefficients(kit)
    if kit.name != "sky130":
        raise ValueError(f"no poly resistor formulas are known for kit {kit.name}")
    folder = kit.library_combined.parent / "continuous"
    wanted = {
        "xhigh_sheet": ("parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs"),
        "high_sheet": ("parameters_res_nom.spice", "sw_sky130_fd_pr__res_high_po_rs"),
        "head_factor": ("parameters_res_nom.spice", "sw_poly_head_res"),
        "xhigh_body": ("models_global.spice", "sw_mm_sky130_fd_pr__res_xhigh_po"),
        "high_body": ("models_global.spice", "sw_mm_sky130_fd_pr__res_high_po"),
        "head": ("models_global.spice", "sw_mm_sky130_fd_pr__res_generic_po_head"),
    }
    values = {}
    for key, (name, parameter) in wanted.items():
        path = folder / name
        try:
            text = path.read_text()
        except OSError as error:
            raise ValueError(f"can't read {path}: {error}") from None
        # The typical value is the first number after the name, inside braces where the corner adds to it
        match = re.search(rf"\b{parameter}\s*=\s*\{{?\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", text)
        if match is None:
            raise ValueError(f"{path} gives no value for {parameter}")
        values[key] = float(match[1])
    return Coefficients(**values)


def unit_parts(kind, width, length, coefficients):
    """Head and body resistance of one unit at the typical corner and the model's tnom, in ohm.

    res_xhigh_po has a head at each end, res_high_po one head before its body; the constants are
    those of the kit's subcircuits, with sw_polycd at zero as the typical corner has it.
    """
    if width <= 0 or length <= 0:
        raise ValueError(f"a unit of {width:g} by {length:g} um has no resistance")
    if isinstance(coefficients, R3Coefficients):
        model = r3_model(kind, coefficients)
        body = model.sheet * length / (width + model.width_offset + model.model_width_offset)
        return 2 * model.contact / width, body
    if kind == "res_xhigh_po":
        crowding = 0.0672 * max(0.69 - width, 0)
        effective_width = width - 0.056 - crowding
        head = 2 * 188.2 / (effective_width + 1.41) * coefficients.head_factor
        body = coefficients.xhigh_sheet * (length - 0.0592) / effective_width
    elif kind == "res_high_po":
        effective_width = width - 0.001 - 0.0672 * max(0.69 - width, 0)
        head = 345.8312 * coefficients.head_factor / (effective_width + 0.1558)
        body = coefficients.high_sheet * (length + 0.247) / effective_width
    else:
        raise ValueError(f"no formula for {kind}")
    return head, body


def unit_variance(kind, width, length, coefficients):
    """Variance in ohm² of one unit's resistance from its body and head mismatch terms."""
    head, body = unit_parts(kind, width, length, coefficients)
    if isinstance(coefficients, R3Coefficients):
        # The contacts have no mismatch term
        model = r3_model(kind, coefficients)
        drawn = width + model.width_offset
        electrical = drawn + model.model_width_offset
        relative = ((0.01 * model.sheet_mismatch) ** 2 / (length * drawn)
                    + (model.width_mismatch / electrical) ** 2 / length
                    + (model.length_mismatch / length) ** 2 / drawn)
        return body ** 2 * relative
    body_coefficient = coefficients.xhigh_body if kind == "res_xhigh_po" else coefficients.high_body
    body_sigma = body * body_coefficient / math.sqrt(width * length)

    # Both heads of a res_xhigh_po unit take the same draw, so they add in full
    head_sigma = head * coefficients.head / math.sqrt(width)
    return body_sigma ** 2 + head_sigma ** 2


def r3_model(kind, coefficients):
    try:
        return coefficients.models[kind]
    except KeyError:
        raise ValueError(f"no formula for {kind}") from None


def string_sigma_pct(units, coefficients):
    """Sigma over mean of a series string, in %, for units given as (kind, width, length, count)."""
    total, variance = 0.0, 0.0
    for kind, width, length, count in units:
        if count < 0 or count != int(count):
            raise ValueError(f"{count} units of {kind} can't be placed")
        head, body = unit_parts(kind, width, length, coefficients)
        total += count * (head + body)
        variance += count * unit_variance(kind, width, length, coefficients)
    if total <= 0:
        raise ValueError("the string holds no unit")
    return 100 * math.sqrt(variance) / total


def string_ohm(units, coefficients):
    """Resistance of a series string at the typical corner, units given as (kind, width, length, count)."""
    return sum(count * sum(unit_parts(kind, width, length, coefficients)) for kind, width, length, count in units)


def mos_vth_coefficient(kit, model):
    """The kit's Pelgrom coefficient of a MOS model's threshold in V·um, sw_mm_vth0_MODEL."""
    if kit.name != "sky130":
        raise ValueError(f"no MOS mismatch parameters are known for kit {kit.name}")
    path = kit.library_combined.parent / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"can't read {path}: {error}") from None
    match = re.search(rf"\bsw_mm_vth0_{re.escape(model)}\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", text)
    if match is None:
        raise ValueError(f"{path} gives no sw_mm_vth0 for {model}")
    return float(match[1])


def pair_offset_sigma(coefficient, w, l, units):
    """Sigma in V of a pair's input offset with `units` devices of w by l um on each side.

    The model adds sw_mm AGAUSS / sqrt(l w mult) to each device's threshold, so a side of n
    units has sw_mm / sqrt(n w l), and the difference of two sides sqrt(2) times that.
    """
    if w <= 0 or l <= 0:
        raise ValueError(f"a device of {w:g} by {l:g} um has no area")
    if units < 1 or units != int(units):
        raise ValueError(f"{units} units per side can't be placed")
    return math.sqrt(2) * coefficient / math.sqrt(units * w * l)


@dataclass(frozen=True)
class Branch:
    """One group of a network: count units of kind, w by l um, in series."""

    kind: str
    width: float
    length: float
    count: int


@dataclass(frozen=True)
class NetworkSigma:
    """Resistance of a network and its mismatch sigma in % of its value, with each branch's part.

    sensitivity holds d ln R / d ln R_branch and parts each branch's sigma contribution in %,
    both in the order of the network's branches, segment by segment.
    """

    ohm: float
    sigma_pct: float
    sensitivity: tuple
    parts: tuple


def branch_checked(branch):
    kind, width, length, count = branch
    if isinstance(count, bool) or count != int(count) or count < 1:
        raise ValueError(f"{count} units of {kind} can't be placed")
    return Branch(kind, float(width), float(length), int(count))


def network_sigma(segments, coefficients):
    """Resistance and mismatch of a series of segments, each a parallel set of branches.

    A branch is (kind, width, length, count) units in series. Every unit draws on its own, so a
    branch's variance is count times the unit's, and it reaches the network through its
    sensitivity: a segment of resistance G in a network of R gives a branch of resistance B in
    it (G / R) (G / B).
    """
    if not segments or any(not segment for segment in segments):
        raise ValueError("a network needs at least one segment, and every segment a branch")
    branches = [[branch_checked(branch) for branch in segment] for segment in segments]
    values, variances = [], []
    for segment in branches:
        values.append([branch.count * sum(unit_parts(branch.kind, branch.width, branch.length, coefficients))
                       for branch in segment])
        variances.append([branch.count * unit_variance(branch.kind, branch.width, branch.length, coefficients)
                          for branch in segment])
    segment_ohm = [1 / sum(1 / value for value in segment) for segment in values]
    total = sum(segment_ohm)

    sensitivity, parts = [], []
    for group, segment, spread in zip(segment_ohm, values, variances):
        for value, variance in zip(segment, spread):
            share = (group / total) * (group / value)
            sensitivity.append(share)
            parts.append(100 * share * math.sqrt(variance) / value)
    return NetworkSigma(total, math.sqrt(sum(part ** 2 for part in parts)), tuple(sensitivity), tuple(parts))


def ratio_sigma_pct(top, bottom):
    """Sigma in % of the ratio of two networks drawn from separate units."""
    return math.hypot(top.sigma_pct, bottom.sigma_pct)
