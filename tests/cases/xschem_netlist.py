"""xschem in batch, as make netlist runs it, for tests."""

import os
import shutil
import subprocess
from pathlib import Path

root = Path(__file__).resolve().parent.parent.parent


def netlist(schematic, folder, kit="sky130"):
    """Write folder/NAME.spice from an xschem schematic, with a home of its own, and return its path."""
    assert shutil.which("xschem"), "xschem is not installed"
    schematic, folder = Path(schematic), Path(folder)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    name = f"{schematic.stem}.spice"
    run = subprocess.run(
        ["xschem", "-q", "-x", "-n", "-s", "-r", "--rcfile", str(root / "xschem" / kit / "xschemrc"),
         "-o", str(folder), "-N", name, str(schematic)],
        stdin=subprocess.DEVNULL, capture_output=True, text=True, env={**os.environ, "HOME": str(home)})
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / name
