"""SKY130 (sky130A) layers, drawing rules and device names."""

import os
from pathlib import Path

name = "sky130"
signoff_kit = "sky130"
vnom = 1.8

pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
tech = pdk_root / "sky130A"
magicrc = tech / "libs.tech/magic/sky130A.magicrc"
xschemrc = tech / "libs.tech/xschem/xschemrc"
library_combined = tech / "libs.tech/combined/sky130.lib.spice"
library_ngspice = tech / "libs.tech/ngspice/sky130.lib.spice"
spinit = tech / "libs.tech/ngspice/spinit"

# GDS layer, datatype
layers = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "hvi": (75, 20),
    "poly": (66, 20),
    "polyres": (66, 13),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5.label": (72, 5),
    "met5.pin": (72, 16),
    "capm": (89, 44),
    "boundary": (235, 4),
}

# Drawing rules in um, from the kit's design rule manual
rules = {
    "grid": 0.005,
    "li1.width": 0.17,
    "li1.space": 0.17,
    "licon.size": 0.17,
    "licon.space": 0.17,
    "tap.licon.enclosure": 0.12,
    "li1.licon.enclosure": 0.08,
    "psdm.tap.enclosure": 0.125,
    "nsdm.tap.enclosure": 0.125,
    "nwell.ntap.enclosure": 0.18,
    "nwell.pdiff.enclosure": 0.18,
    "nwell.width": 0.84,
    "nwell.space": 1.27,
    "tap.diff.space": 0.27,
    "ptap.nwell.space": 0.13,
    "mcon.size": 0.17,
    "mcon.space": 0.19,
    "met1.mcon.enclosure": 0.06,
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met1.area": 0.083,
    "via.size": 0.15,
    "via.space": 0.17,
    "met1.via.enclosure": 0.085,
    "met2.via.enclosure": 0.085,
    "met2.width": 0.14,
    "met2.space": 0.14,
    "via2.size": 0.2,
    "via2.space": 0.2,
    "met2.via2.enclosure": 0.085,
    "met3.via2.enclosure": 0.065,
    "met3.width": 0.3,
    "met3.space": 0.3,
    "via3.size": 0.2,
    "via3.space": 0.2,
    "met3.via3.enclosure": 0.09,
    "met4.via3.enclosure": 0.065,
    "met4.width": 0.3,
    "met4.space": 0.3,
    "via4.size": 0.8,
    "via4.space": 0.8,
    "met4.via4.enclosure": 0.19,
    "met5.via4.enclosure": 0.31,
    "met5.width": 1.6,
    "met5.space": 1.6,
    "capm.width": 1.0,
    "capm.space": 0.84,
    "met3.capm.enclosure": 0.14,
    "capm.via3.enclosure": 0.14,
    "capm.via3.space": 0.14,
}

# Poly resistors: the generator's procedure name and the smallest drawn body length
resistors = {
    "res_xhigh_po": {"widths": (0.35, 0.69, 1.41, 2.85, 5.73), "lmin": 0.5, "tc": "negative"},
    "res_high_po": {"widths": (0.35, 0.69, 1.41, 2.85, 5.73), "lmin": 0.5, "tc": "positive"},
}


# Metal stack from the contact level up, and the cut above each metal
metals = ("li1", "met1", "met2", "met3", "met4", "met5")
cuts = ("mcon", "via", "via2", "via3", "via4")
contact = "licon"
diffusion = "diff"
poly = "poly"
well = "nwell"
taps = {
    "ptap": {"layer": "tap", "implant": "psdm", "well": None},
    "ntap": {"layer": "tap", "implant": "nsdm", "well": "nwell"},
}
rules.update({
    "contact.size": rules["licon.size"],
    "contact.space": rules["licon.space"],
    "tap.contact.enclosure": rules["tap.licon.enclosure"],
    "metal0.contact.enclosure": rules["li1.licon.enclosure"],
    "implant.tap.enclosure": rules["psdm.tap.enclosure"],
    "well.tap.enclosure": rules["nwell.ntap.enclosure"],
    "well.diffusion.enclosure": rules["nwell.pdiff.enclosure"],
    "ptap.well.space": rules["ptap.nwell.space"],
    "tap.diffusion.space": rules["tap.diff.space"],
    "well.width": rules["nwell.width"],
    "well.space": rules["nwell.space"],
})
metal_rules_table = [
    {"width": rules["li1.width"], "space": rules["li1.space"], "area": 0.0561},
    {"width": rules["met1.width"], "space": rules["met1.space"], "area": rules["met1.area"]},
    {"width": rules["met2.width"], "space": rules["met2.space"], "area": 0.0676},
    {"width": rules["met3.width"], "space": rules["met3.space"], "area": 0.24},
    {"width": rules["met4.width"], "space": rules["met4.space"], "area": 0.24},
    {"width": rules["met5.width"], "space": rules["met5.space"], "area": 4.0},
]
cut_rules_table = [
    {"size": rules["mcon.size"], "space": rules["mcon.space"], "below": 0.0, "above": rules["met1.mcon.enclosure"]},
    {"size": rules["via.size"], "space": rules["via.space"], "below": rules["met1.via.enclosure"],
     "above": rules["met2.via.enclosure"]},
    {"size": rules["via2.size"], "space": rules["via2.space"], "below": rules["met2.via2.enclosure"],
     "above": rules["met3.via2.enclosure"]},
    {"size": rules["via3.size"], "space": rules["via3.space"], "below": rules["met3.via3.enclosure"],
     "above": rules["met4.via3.enclosure"]},
    {"size": rules["via4.size"], "space": rules["via4.space"], "below": rules["met4.via4.enclosure"],
     "above": rules["met5.via4.enclosure"]},
]


def text_layers(metal):
    """The layers of a port on a metal: its text and its pin shape."""
    return f"{metal}.label", f"{metal}.pin"


def resistor_device(kind, width):
    """Model name of a fixed-width poly resistor, as Magic extracts it."""
    if kind not in resistors:
        raise ValueError(f"sky130 has no resistor {kind!r}")
    # A width read back from the layout carries float noise, such as 0.6900000000000001
    drawn = [value for value in resistors[kind]["widths"] if abs(value - width) < 1e-6]
    if not drawn:
        raise ValueError(f"{kind} comes in widths {resistors[kind]['widths']} um, not {width}")
    return f"sky130_fd_pr__{kind}_{drawn[0]:.2f}".replace(".", "p")


def snap(value):
    """Round a coordinate in um onto the manufacturing grid."""
    step = rules["grid"]
    return round(round(value / step) * step, 3)

# MIM capacitor unit: model, the generator's size bounds in um
mim = {"device": "sky130_fd_pr__cap_mim_m3_1", "wmin": 2.0, "wmax": 30.0}

# Core transistors: model, the smallest drawn width and length in um
nmos = {"device": "sky130_fd_pr__nfet_01v8", "wmin": 0.42, "lmin": 0.15}
pmos = {"device": "sky130_fd_pr__pfet_01v8", "wmin": 0.42, "lmin": 0.15}
pmos_lvt = {"device": "sky130_fd_pr__pfet_01v8_lvt", "wmin": 0.42, "lmin": 0.35}

# Transistors by the gate's polarity and the markers over it (lvtn, hvtp, hvi), as the layout
# checks tell them apart. A gate under any other combination of markers is none of these.
transistors = {
    "sky130_fd_pr__nfet_01v8": ("n", ()),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", ("lvtn",)),
    "sky130_fd_pr__pfet_01v8": ("p", ()),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", ("lvtn",)),
    "sky130_fd_pr__pfet_01v8_hvt": ("p", ("hvtp",)),
}
gate_markers = ("lvtn", "hvtp", "hvi")
transistor_pattern = r"sky130_fd_pr__(?:special_)?[np]fet"

roles = {
    "resistor.negative": "res_xhigh_po",
    "resistor.positive": "res_high_po",
    "mim": mim["device"],
    "nmos": nmos["device"],
    "pmos": pmos["device"],
    "pmos_lvt": pmos_lvt["device"],
}

# Devices come from Magic's generators
generator = "magic"

# Layers and rules that the primitives ask for by role
capacitor = "capm"
implants = {"n": "nsdm", "p": "psdm"}
# Clearance from anything to a MIM top plate's wiring, which is wide metal 4 (m4.5ab)
rules["mim.wiring.space"] = 0.4
