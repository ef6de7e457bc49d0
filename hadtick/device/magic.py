"""Device variants from Magic's generators, one GDS each."""

import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


class MagicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    """One device variant: the generator procedure and the parameters that differ from its defaults."""

    name: str
    generator: str
    params: dict = field(default_factory=dict, hash=False)

    def tcl(self, kit_name):
        lines = [f"set p [{kit_name}::{self.generator}_defaults]"]
        for key, value in self.params.items():
            lines.append(f"dict set p {key} {value}")
        lines.append(f"magic::gencell {kit_name}::{self.generator} dev {{*}}$p")
        return lines


def script(device, kit_name):
    lines = ["drc off", f"load {device.name}_top -silent", "box 0 0 0 0"]
    lines += device.tcl(kit_name)
    lines += [f"save {device.name}_top", f"gds write {device.name}_raw.gds", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def generate(kit, device, folder):
    """Run Magic in batch in its own folder and return the path of the device's GDS.

    The GDS holds a single flat cell named after the device, centred on the origin.
    """
    folder = Path(folder) / device.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if shutil.which("magic") is None:
        raise MagicError(f"{device.name}: magic is not on PATH")

    (folder / "generate.tcl").write_text(script(device, kit.name))
    log = folder / "magic.log"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), "generate.tcl"]
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    raw = folder / f"{device.name}_raw.gds"
    if result.returncode != 0 or not raw.exists():
        raise MagicError(f"{device.name}: Magic failed (exit {result.returncode}), see {log}")

    layout = db.Layout()
    layout.read(str(raw))
    top = layout.cell(f"{device.name}_top")
    if top is None or top.is_empty():
        raise MagicError(f"{device.name}: Magic wrote no device, see {log}")
    top.flatten(True)
    top.name = device.name
    centre = top.bbox().center()
    top.transform(db.Trans(-centre.x, -centre.y))
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    path = folder / f"{device.name}.gds"
    layout.write(str(path))
    return path
