"""The bias mirror tree: the reference P and the outputs of the kit's mirror table in one ratioed row."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from hadtick import device
from hadtick.block.table import check_device, entries, read_table, whole
from hadtick.kit import load
from hadtick.layout.canvas import Canvas
from hadtick.layout.patterns import mirror_row
from hadtick.prim import mirror

cells = ("mirror_tree",)
reference = "P"
fixed_ports = ("VDD", "G", "VC")
sizing_folder = Path(__file__).resolve().parent.parent / "sizing"


@dataclass(frozen=True)
class Params:
    kit: str
    model: str
    w: float
    l: float
    stack: int
    copies: int
    dummies: int
    cascode: bool
    outputs: tuple

    def check(self, kit):
        check_device(kit, self, "pmos_lvt", "mirror")
        for key in ("stack", "copies", "dummies"):
            if getattr(self, key) < 1:
                raise ValueError(f"{key} must be at least 1, not {getattr(self, key)}")
        if not self.outputs:
            raise ValueError("the mirror has no outputs")
        for name, ratio in self.outputs:
            if not re.fullmatch(r"[A-Z][A-Z0-9_]*", name) or name in fixed_ports:
                raise ValueError(f"output {name!r} must be an upper-case port name other than {', '.join(fixed_ports)}")
            if ratio < 1:
                raise ValueError(f"output {name} needs a ratio of at least 1, not {ratio}")
        if reference not in dict(self.outputs):
            raise ValueError(f"the outputs must include the reference {reference}")
        self.order()

    @property
    def fingers(self):
        return self.stack + (1 if self.cascode else 0)

    def ports(self):
        names = ("VDD", "G", "VC") if self.cascode else ("VDD", "G")
        return (*names, *(name for name, _ in self.outputs))

    def order(self):
        """Output of each unit along the row, dummies left out."""
        # The reference goes last, so among equal counts it sits nearest the middle, away from
        # the row's ends. An error in P moves every output, an error in any other only its own.
        counts = {name: ratio * self.copies for name, ratio in self.outputs if name != reference}
        counts[reference] = dict(self.outputs)[reference] * self.copies
        return mirror_row(counts)


def read_params(path):
    table, kit, model, w, l = read_table(path, "mirror")
    stack, copies, dummies, cascode = entries(
        path, "mirror", table, ("device.stack", "mirror.copies", "mirror.dummies", "mirror.cascode"))
    if "outputs" not in table:
        raise ValueError(f"can't read the mirror parameters from {path}: no outputs table")
    outputs = table["outputs"]
    for key, value in (("device.stack", stack), ("mirror.copies", copies), ("mirror.dummies", dummies)):
        if not whole(value):
            raise ValueError(f"{path}: {key} must be a whole number, not {value!r}")
    if not isinstance(cascode, bool):
        raise ValueError(f"{path}: mirror.cascode must be true or false, not {cascode!r}")
    if not isinstance(outputs, dict):
        raise ValueError(f"{path}: outputs must be a table of ratios")
    for name, ratio in outputs.items():
        if not whole(ratio):
            raise ValueError(f"{path}: outputs.{name} must be a whole ratio, not {ratio!r}")
    return Params(kit, model, w, l, stack, copies, dummies, cascode, tuple(outputs.items()))


def default_table(kit_name):
    return sizing_folder / f"{kit_name}_mirror.toml"


def build(kit, params, folder, name="mirror_tree"):
    """Draw the stack and the mirror into folder/NAME.gds; return the path and the row."""
    params.check(kit)
    folder = Path(folder)
    canvas = Canvas(kit, name)
    # Gate contacts on both sides: G takes the left ones, VC the right one of the cascode
    unit = device.mos(canvas, "pmos_lvt", params.w, params.l, folder / "devices", fingers=params.fingers)
    outputs = [output for output, _ in params.outputs]
    row = mirror.draw(canvas, unit, params.order(), outputs, params.dummies, params.cascode, *fixed_ports)
    return canvas.write(folder / f"{name}.gds"), row


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.block.mirror_tree", description="Draw the bias mirror tree.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--params", default=None, help="sizing table, default hadtick/sizing/KIT_mirror.toml")
    parser.add_argument("--out", default=None, help="output folder, default build/gds/KIT")
    parser.add_argument("--name", default="mirror_tree")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        params = read_params(args.params or default_table(args.kit))
        path, row = build(kit, params, args.out or f"build/gds/{args.kit}", args.name)
    except (ValueError, RuntimeError) as error:
        print(f"mirror_tree: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    print(" ".join("." if slot == "dummy" else slot for slot in row.slots))
    return 0


if __name__ == "__main__":
    sys.exit(main())
