"""IHP SG13G2 layers, drawing rules and device names."""

import json
import os
from pathlib import Path

name = "sg13g2"
signoff_kit = "ihp-sg13g2"
vnom = 1.2

pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
tech = pdk_root / "ihp-sg13g2"
klayout_path = tech / "libs.tech/klayout"
tech_json = klayout_path / "python/sg13g2_pycell_lib/sg13g2_tech.json"
run_lvs = klayout_path / "tech/lvs/run_lvs.py"
xschemrc = tech / "libs.tech/xschem/xschemrc"
models = tech / "libs.tech/ngspice/models"
spinit = tech / "libs.tech/ngspice/.spiceinit"
environment = {"PDK_ROOT": str(pdk_root), "PDK": "ihp-sg13g2", "KLAYOUT_PATH": str(klayout_path)}

# GDS layer, datatype
layers = {
    "NWell": (31, 0),
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD": (7, 0),
    "ThickGateOx": (44, 0),
    "GatPoly": (5, 0),
    "PolyRes": (128, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "HeatRes": (52, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TEXT": (63, 0),
    "boundary": (189, 4),
}

# Metal stack from the contact level up, and the cut above each metal
metals = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
cuts = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
contact = "Cont"
diffusion = "Activ"
poly = "GatPoly"
well = "NWell"
taps = {
    "ptap": {"layer": "Activ", "implant": "pSD", "well": None},
    "ntap": {"layer": "Activ", "implant": None, "well": "NWell"},
}


def load_rules(path=tech_json):
    """The drawing rules by their manual names (M1_a for M1.a), from the kit's technology file."""
    try:
        table = json.loads(Path(path).read_text())["techParams"]
    except (OSError, KeyError, ValueError) as error:
        raise ValueError(f"can't read the SG13G2 drawing rules from {path}: {error}") from error
    return {key: value for key, value in table.items() if isinstance(value, (int, float))}


manual = load_rules()


def rule(key):
    try:
        return float(manual[key])
    except KeyError:
        raise ValueError(f"the SG13G2 technology file has no rule {key}") from None


# Square landing pads take the end-of-line enclosure (the .c1 rules) on every side.
rules = {
    "grid": rule("grid"),
    "contact.size": rule("Cnt_a"),
    "contact.space": rule("Cnt_b"),
    "diffusion.contact.enclosure": rule("Cnt_c"),
    "poly.contact.enclosure": rule("Cnt_d"),
    "metal0.contact.enclosure": rule("M1_c1"),
    "diffusion.space": rule("Act_b"),
    "tap.diffusion.space": rule("Act_b"),
    "tap.contact.enclosure": rule("Cnt_c"),
    "implant.tap.enclosure": max(rule("pSD_c"), rule("pSD_d")),
    "well.tap.enclosure": rule("NW_e"),
    "well.diffusion.enclosure": rule("NW_c"),
    "ptap.well.space": rule("NW_f"),
    "well.width": rule("NW_a"),
    "well.space": rule("NW_b"),
}
metal_rules_table = [
    {"width": rule("M1_a"), "space": rule("M1_b"), "area": rule("M1_d")},
    *[{"width": rule("Mn_a"), "space": rule("Mn_b"), "area": rule("Mn_d")} for _ in range(4)],
    {"width": rule("TM1_a"), "space": rule("TM1_b"), "area": 0.0},
]
cut_rules_table = [
    {"size": rule("V1_a"), "space": rule("V1_b"), "below": rule("V1_c1"), "above": rule("Mn_c1")},
    *[{"size": rule("Vn_a"), "space": rule("Vn_b"), "below": rule("Vn_c1"), "above": rule("Mn_c1")} for _ in range(3)],
    {"size": rule("TV1_a"), "space": rule("TV1_b"), "below": rule("TV1_c"), "above": rule("TV1_d")},
]


def snap(value):
    """Round a coordinate in um onto the manufacturing grid."""
    step = rules["grid"]
    return round(round(value / step) * step, 3)


def text_layers(metal):
    """The layers of a port on a metal: its text and its pin shape."""
    return f"{metal}.text", f"{metal}.pin"


# Poly resistors by model. The PCell's w and l are the body; its heads add the contacts.
resistors = {
    "rhigh": {"wmin": 0.5, "lmin": 0.96, "tc": "negative", "sheet": 1360.0},
    "rppd": {"wmin": 0.5, "lmin": 0.5, "tc": "positive", "sheet": 260.0},
    "rsil": {"wmin": 0.5, "lmin": 0.5, "tc": "positive", "sheet": 7.0},
}


def resistor_device(kind, width):
    """Model name of a poly resistor, whose width is a parameter on SG13G2."""
    if kind not in resistors:
        raise ValueError(f"sg13g2 has no resistor {kind!r}")
    least = resistors[kind]["wmin"]
    if width < least - 1e-9:
        raise ValueError(f"{kind} is at least {least} um wide, not {width}")
    steps = width / rules["grid"]
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{kind} width {width} um is off the {rules['grid']} um grid")
    return kind


# MIM capacitor unit: model, the smallest side and the largest side that the area rule allows
mim = {"device": "cap_cmim", "wmin": rule("Mim_a"), "wmax": round(rule("Mim_g") ** 0.5, 3)}

# Core transistors: model, the smallest drawn width and length in um
nmos = {"device": "sg13_lv_nmos", "wmin": 0.15, "lmin": 0.13}
pmos = {"device": "sg13_lv_pmos", "wmin": 0.15, "lmin": 0.13}

roles = {
    "resistor.negative": "rhigh",
    "resistor.positive": "rppd",
    "mim": mim["device"],
    "nmos": nmos["device"],
    "pmos": pmos["device"],
}

# Devices come from the SG13_dev PCells in klayout -zz
generator = "pcell"

# Resistor simulation
# cornerRES.lib holds one section per resistor corner, each including resistors_mod.lib; the
# *_mismatch sections include resistors_mod_mismatch.lib with the local variation switched on.
resistor_library = models / "cornerRES.lib"
resistor_corners = ("res_typ", "res_bcs", "res_wcs")
resistor_typical = "res_typ"
resistor_models_mismatch = models / "resistors_mod_mismatch.lib"

# Layout checks. Transistors by the gate's polarity and the markers over it: the check reads the
# thin-oxide devices, and a gate under ThickGateOx is none of these. xschem writes w and l in
# metres (w=1e-6 or w=1u), and Magic writes um with a u suffix (l=10u).
transistors = {
    "sg13_lv_nmos": ("n", ()),
    "sg13_lv_pmos": ("p", ()),
}
gate_markers = ("ThickGateOx",)
transistor_pattern = r"sg13_(?:lv|hv)_[np]mos|nmosi|nmoscl_"
resistor_pattern = r"(?:rhigh|rppd|rsil)\w*|rparasitic"
finger_parameter = "ng"
schematic_scale = 1e6
extracted_suffix = "u"

# Layers and rules that the primitives ask for by role
capacitor = "MIM"
# The kit's nmos PCell draws its Activ without an implant, the pmos PCell draws pSD
implants = {"n": None, "p": "pSD"}
# Clearance on TopMetal1, where a MIM top plate is wired
rules["mim.wiring.space"] = rule("TM1_b")
