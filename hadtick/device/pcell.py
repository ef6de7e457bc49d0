"""Device variants from the kit's SG13_dev PCells, drawn by klayout -zz, one GDS each."""

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

library = "SG13_dev"

# Parameters given in um, the counts, and the PCells whose parameters we know
lengths = ("w", "l", "ps", "SegmentSpacing")
counts = ("b", "ng", "NumberOfSegments")
known = {
    "rhigh": ("w", "l", "b", "ps", "NumberOfSegments", "SegmentSpacing", "SegmentConnection"),
    "rppd": ("w", "l", "b", "ps", "NumberOfSegments", "SegmentSpacing", "SegmentConnection"),
    "rsil": ("w", "l", "ps", "NumberOfSegments", "SegmentSpacing", "SegmentConnection"),
    "nmos": ("w", "l", "ng"),
    "pmos": ("w", "l", "ng"),
    "cmim": ("w", "l"),
    "ptap1": ("w", "l"),
    "ntap1": ("w", "l"),
}


class PCellError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    """One device variant: the PCell and the parameters that differ from its defaults, lengths in um."""

    name: str
    pcell: str
    params: dict = field(default_factory=dict, hash=False)


def technology_length(kit, key):
    """A length that the technology file gives as text with a unit, such as rppd_minPS = '0.18u'."""
    try:
        text = json.loads(Path(kit.tech_json).read_text())["techParams"][key]
        return round(float(text.rstrip("u")), 6)
    except (OSError, KeyError, ValueError, AttributeError) as error:
        raise ValueError(f"can't read {key} from {kit.tech_json}: {error}") from error


def on_grid(value, step):
    steps = value / step
    return abs(steps - round(steps)) < 1e-6


def parameter_text(device):
    """The parameters as the PCells take them: lengths as text in um, counts as whole numbers."""
    values = {}
    for key, value in device.params.items():
        if key in lengths:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{device.name}: {key} is a length in um, not {value!r}")
            values[key] = f"{value:.4f}".rstrip("0").rstrip(".") + "u"
        elif key in counts:
            if isinstance(value, bool) or not isinstance(value, int):
                raise ValueError(f"{device.name}: {key} is a whole number, not {value!r}")
            values[key] = value
        elif isinstance(value, str):
            values[key] = value
        else:
            raise ValueError(f"{device.name}: {key} is neither a length, a count nor a text: {value!r}")
    return values


def refuse(device, message):
    raise ValueError(f"{device.name} ({device.pcell}): {message}")


def check_size(device, wmin, lmin):
    for key, least in (("w", wmin), ("l", lmin)):
        value = device.params.get(key, least)
        if value < least - 1e-9:
            refuse(device, f"{key} = {value} um is under the least {least} um")


# Layers that each resistor PCell draws beside its body: the rule for how far they reach past it and
# the rule for their space. Two bodies (segments or bent stripes) a gap g apart have them either
# merge (g <= 2 reach) or keep their space, so a gap in between leaves a notch.
heads = {
    "rppd": (("Rppd_b", "pSD_b"), ("Rppd_b", "EXTB_b")),
    "rhigh": (("Rhi_c", "pSD_b"), ("Rhi_c", "EXTB_b")),
    "rsil": (("Rsil_e", "EXTB_b"),),
}
bodies = {
    "rppd": (("Sal_c", "EXTB_b"), ("Sal_c", "Sal_b")),
    "rhigh": (("Sal_c", "EXTB_b"), ("Sal_c", "Sal_b")),
    "rsil": (),
}


def notches(kit, pairs):
    """The open ranges of gaps that leave a notch in one of the layers."""
    return [(round(2 * kit.rule(reach), 6), round(2 * kit.rule(reach) + kit.rule(space), 6)) for reach, space in pairs]


def in_notch(gap, ranges):
    return next(((low, high) for low, high in ranges if low + 1e-9 < gap < high - 1e-9), None)


def check_resistor(kit, device):
    params = device.params
    limits = kit.resistors[device.pcell]
    check_size(device, limits["wmin"], limits["lmin"])
    width = params.get("w", limits["wmin"])
    space = params.get("ps", technology_length(kit, f"{device.pcell}_defPS"))
    bends = params.get("b", 0)
    least_space = technology_length(kit, f"{device.pcell}_minPS")
    if space < least_space - 1e-9:
        refuse(device, f"ps = {space} um is under the least {least_space} um")
    if bends < 0:
        refuse(device, f"b = {bends} is negative")

    # The PCell code fails halfway through an odd number of stripes once ps reaches Sal.c + Sal.d,
    # where it stops pushing the contacts out, and KLayout keeps the half-drawn device.
    wide_space = round(kit.rule("Sal_c") + kit.rule("Sal_d"), 6)
    if bends >= 2 and bends % 2 == 0 and space >= wide_space - 1e-9:
        refuse(device, f"an even b ({bends}) with ps = {space} um (from {wide_space} um on) draws a broken device")
    notch = in_notch(space, notches(kit, heads[device.pcell] + bodies[device.pcell]))
    if bends >= 1 and notch:
        refuse(device, f"ps = {space} um between bent stripes leaves a notch; keep it out of {notch[0]} to {notch[1]} um")

    segments = params.get("NumberOfSegments", 1)
    if segments < 1:
        refuse(device, f"NumberOfSegments = {segments} is under 1")
    if segments == 1:
        return
    if "SegmentSpacing" not in params:
        refuse(device, "more than one segment needs its SegmentSpacing")
    pitch = params["SegmentSpacing"]
    body = round((bends + 1) * width + bends * space, 6)
    gap = round(pitch - body, 6)
    poly_space = kit.rule("Gat_b")
    if gap < poly_space - 1e-9:
        refuse(device, f"segments {pitch} um apart overlap or sit closer than {poly_space} um, "
                       f"because each body is {body} um wide; give at least {round(body + poly_space, 6)} um")
    notch = in_notch(gap, notches(kit, heads[device.pcell] + bodies[device.pcell]))
    if notch:
        refuse(device, f"segments {gap} um apart leave a notch between them; keep the gap out of {notch[0]} to {notch[1]} um")


def check_transistor(kit, device):
    params = device.params
    limits = kit.nmos if device.pcell == "nmos" else kit.pmos
    check_size(device, limits["wmin"], limits["lmin"])
    gates = params.get("ng", 1)
    if gates < 1:
        refuse(device, f"ng = {gates} is under 1")
    width = params.get("w", limits["wmin"])
    finger = round(width / gates, 9)
    grid = kit.rules["grid"]
    if finger < limits["wmin"] - 1e-9:
        refuse(device, f"a finger of {finger} um (w / ng) is under the least {limits['wmin']} um")
    if not on_grid(finger, grid):
        refuse(device, f"a finger of {finger} um (w / ng) is off the {grid} um grid")

    # Under the contact's own width plus its enclosures, the PCell centres the contacts by half a
    # step, so a finger off the 10 nm grid comes out with no contacts at all.
    contact_width = round(kit.rules["contact.size"] + 2 * kit.rules["diffusion.contact.enclosure"], 6)
    if finger < contact_width - 1e-9 and not on_grid(finger, 2 * grid):
        refuse(device, f"a finger of {finger} um, under {contact_width} um, must be a multiple of {2 * grid} um")


def check_capacitor(kit, device):
    check_size(device, kit.mim["wmin"], kit.mim["wmin"])

    # With one row of Vmim the PCell's TopMetal1 is a via plus its enclosures, narrower than TM1.a,
    # so each side must hold two vias at the PCell's own pitch (0.84 um between them).
    two_vias = round(2 * kit.rule("Mim_d") + 2 * kit.rule("TV1_a") + 0.84, 6)
    if kit.rule("TV1_a") + 2 * kit.rule("TV1_d") < kit.rule("TM1_a"):
        check_size(device, two_vias, two_vias)
    width = device.params.get("w", technology_length(kit, "cmim_defLW"))
    length = device.params.get("l", technology_length(kit, "cmim_defLW"))
    largest = kit.rule("Mim_g")
    if width * length > largest + 1e-9:
        refuse(device, f"w x l = {width * length:g} um² is over the largest MIM area {largest} um²")


def check_tap(kit, device):
    least = technology_length(kit, f"{device.pcell}_minLW")
    check_size(device, least, least)
    if device.pcell == "ntap1":
        wanted = kit.rule("NBL_a")
        width = device.params.get("w", technology_length(kit, "ntap1_defW"))
        if abs(width - wanted) > 1e-9:
            refuse(device, f"an ntap1 must be {wanted} um wide for the rule NBL.a, not {width} um")


checks = {
    "rhigh": check_resistor,
    "rppd": check_resistor,
    "rsil": check_resistor,
    "nmos": check_transistor,
    "pmos": check_transistor,
    "cmim": check_capacitor,
    "ptap1": check_tap,
    "ntap1": check_tap,
}


def check(kit, device):
    """Refuse, with a ValueError, parameters that draw a broken or illegal device, before klayout runs."""
    if getattr(kit, "generator", None) != "pcell":
        raise ValueError(f"{kit.name} does not draw its devices with PCells")
    if not re.fullmatch(r"[A-Za-z0-9_]+", device.name):
        raise ValueError(f"a device name is letters, digits and underscores, not {device.name!r}")
    values = parameter_text(device)
    grid = kit.rules["grid"]
    for key in lengths:
        value = device.params.get(key, grid)
        if value <= 0:
            refuse(device, f"{key} = {value} um is not a length")
        if not on_grid(value, grid):
            refuse(device, f"{key} = {value} um is off the {grid} um grid")
    if device.pcell in known:
        extra = sorted(set(device.params) - set(known[device.pcell]))
        if extra:
            refuse(device, f"unknown parameters {', '.join(extra)}; {device.pcell} takes {', '.join(known[device.pcell])}")
        checks[device.pcell](kit, device)
    return values


def script(kit, device, values):
    request = json.dumps({"name": device.name, "pcell": device.pcell, "library": library, "params": values,
                          "grid": kit.rules["grid"]})
    return f"""\
import io
import json
import sys

import klayout.db as db

request = json.loads({request!r})
name = request["name"]


def fail(message):
    print(f"pcell: {{name}}: {{message}}", flush=True)
    sys.exit(3)


lib = db.Library.library_by_name(request["library"])
if lib is None:
    fail(f"the library {{request['library']}} did not load")
declaration = lib.layout().pcell_declaration(request["pcell"])
if declaration is None:
    fail(f"{{request['library']}} has no PCell {{request['pcell']}}")

# Counts go in as text or as numbers, as the declaration has them
declared = {{parameter.name: parameter for parameter in declaration.get_parameters()}}
params = {{}}
for key, value in request["params"].items():
    if key not in declared:
        fail(f"{{request['pcell']}} has no parameter {{key}}")
    if declared[key].type == db.PCellParameterDeclaration.TypeString:
        value = str(value)
    params[key] = value

# The PCell code prints its tracebacks and the values it clamped, and KLayout keeps whatever it
# had drawn by then, so anything it prints makes the device a failure.
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
captured = io.StringIO()
sys.stdout, console = captured, sys.stdout
try:
    variant = layout.create_cell(request["pcell"], request["library"], params)
    if variant is not None:
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        top.flatten(-1, True)
finally:
    sys.stdout = console
print(captured.getvalue(), end="")
if variant is None:
    fail("create_cell gave no cell")
if captured.getvalue().strip():
    fail("the PCell code reported a problem, so the device is not whole")

for cell in list(layout.each_cell()):
    if cell.cell_index() != top.cell_index():
        layout.delete_cell(cell.cell_index())
if top.is_empty() or top.bbox().empty():
    fail("the PCell drew nothing")

# Centre on the nearest grid point to the middle, so every edge stays on the grid
step = round(request["grid"] / layout.dbu)
centre = top.bbox().center()
top.transform(db.Trans(-round(centre.x / step) * step, -round(centre.y / step) * step))

options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(name + ".gds", options)
print(f"pcell: {{name}}: wrote {{name}}.gds", flush=True)
"""


def generate(kit, device, folder):
    """Draw one device with klayout -zz in its own folder and return the path of its GDS.

    The GDS holds a single flat cell named after the device, centred on the origin to within half
    a grid step.
    """
    values = check(kit, device)
    folder = Path(folder) / device.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    log = folder / "klayout.log"
    if shutil.which("klayout") is None:
        log.write_text("klayout is not on PATH\n")
        raise PCellError(f"{device.name}: klayout is not on PATH, see {log}")

    (folder / "generate.py").write_text(script(kit, device, values))
    # The kit's PCell library writes each preprocessed module to a fixed name in the temporary
    # folder and deletes it after loading, so runs side by side need a folder each.
    scratch = folder / "tmp"
    scratch.mkdir()
    environment = {**os.environ, **kit.environment, "TMPDIR": str(scratch)}
    with open(log, "w") as out:
        result = subprocess.run(["klayout", "-zz", "-r", "generate.py"], cwd=folder, env=environment,
                                stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    path = folder / f"{device.name}.gds"
    if result.returncode != 0:
        reasons = re.findall(rf"^pcell: {device.name}: (.*)$", log.read_text(errors="replace"), re.M)
        reason = f" ({reasons[-1]})" if reasons else ""
        raise PCellError(f"{device.name}: klayout failed (exit {result.returncode}){reason}, see {log}")
    if not path.exists():
        raise PCellError(f"{device.name}: klayout wrote no {path.name}, see {log}")
    inspect(kit, device, path, log)
    return path


def inspect(kit, device, path, log):
    """Read the written GDS back: one flat, non-empty top cell of the device's name, centred."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PCellError(f"{device.name}: can't read {path} ({error}), see {log}") from None
    cells = [cell.name for cell in layout.each_cell()]
    if cells != [device.name]:
        raise PCellError(f"{device.name}: {path.name} holds the cells {cells}, not one cell {device.name}, see {log}")
    top = layout.cell(device.name)
    box = top.dbbox()
    if top.is_empty() or box.empty():
        raise PCellError(f"{device.name}: {path.name} is empty, see {log}")
    centre = box.center()
    if max(abs(centre.x), abs(centre.y)) > kit.rules["grid"] / 2 + 1e-9:
        raise PCellError(f"{device.name}: {path.name} is not centred (centre at {centre}), see {log}")

    # Labels may sit anywhere, shapes must sit on the grid
    step = round(kit.rules["grid"] / layout.dbu)
    for index in layout.layer_indexes():
        for polygon in db.Region(top.shapes(index)).each():
            for edge in polygon.each_edge():
                point = edge.p1
                if point.x % step or point.y % step:
                    where = f"{layout.get_info(index)} at {point.to_dtype(layout.dbu)}"
                    raise PCellError(f"{device.name}: {path.name} has a shape off the grid ({where}), see {log}")
