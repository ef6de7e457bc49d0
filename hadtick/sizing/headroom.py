"""Saturation margin |vds| - |vdsat| of every MOS device in the pair and the mirror tree."""

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from hadtick import kit as kits
from hadtick.check import CheckError
from hadtick.check import netlist as spice
from hadtick.sizing import models, rtc

cells = ("diffpair_cmp", "mirror_tree")
ports = {
    "diffpair_cmp": ("INP", "INN", "DP", "DN", "S", "B"),
    "mirror_tree": ("VDD", "G", "P", "A", "B", "T", "C"),
}

# Bias of the pair and the mirror
pair_tail = 2.1e-6
pair_input = 0.27
pair_drain = 0.5
reference_voltage = 0.35
reference_current = 1.05e-6
ramp_middle = 0.135
threshold = 0.27

# Headroom point of the plan: slow corner, cold, supply 10 % low
corner = "ss"
temperature = -40
supply = 1.62

quantities = ("vds", "vgs", "vdsat")


class HeadroomError(RuntimeError):
    """A netlist, a simulation or a device value that the headroom table can't use."""


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def polarity(self):
        return -1 if "pfet" in self.model else 1

    @property
    def dummy(self):
        return self.drain == self.gate == self.source


@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple
    devices: tuple
    # Series stacks, each a tuple of device names from one end to the other
    stacks: tuple


@dataclass(frozen=True)
class Margin:
    device: str
    role: str
    vds: float
    vdsat: float

    @property
    def margin(self):
        return abs(self.vds) - abs(self.vdsat)

    @property
    def judged(self):
        return self.role == "active"


def net(name):
    """The net of a terminal. Extraction with resistance names a net's other pieces NET__*."""
    return name.split("__", 1)[0].lower()


def mos_models(kit):
    return {getattr(kit, key)["device"].lower() for key in ("nmos", "pmos", "pmos_lvt")}


def read_cell(path, cell, kit):
    """The MOS devices of one subcircuit and its series stacks. Resistors and capacitors are
    the extraction's parasitics. Any other device, or a line the parser can't read, fails."""
    try:
        netlist = spice.read(path)
    except CheckError as error:
        raise HeadroomError(str(error)) from None
    subckts = {name.lower(): subckt for name, subckt in netlist.subckts.items()}
    subckt = subckts.get(cell.lower())
    if subckt is None:
        raise HeadroomError(f"{path}: no .subckt {cell}")

    models = mos_models(kit)
    devices = []
    for instance in subckt.instances:
        where = f"{path}:{instance.line}"
        letter = instance.name[0].lower()
        if letter in "rc":
            continue
        if letter != "x":
            raise HeadroomError(f"{where}: {instance.name} is neither a MOS device nor a parasitic")
        if instance.model.lower() not in models:
            raise HeadroomError(f"{where}: {instance.name} is a {instance.model}, not a MOS device of {kit.name}")
        if len(instance.nets) != 4:
            raise HeadroomError(f"{where}: {instance.name} has {len(instance.nets)} terminals, not 4")
        drain, gate, source, body = (net(name) for name in instance.nets)
        devices.append(Mos(instance.name, instance.model.lower(), drain, gate, source, body))
    if not devices:
        raise HeadroomError(f"{path}: {cell} holds no MOS device")
    if len({device.name.lower() for device in devices}) != len(devices):
        raise HeadroomError(f"{path}: {cell} names a device twice")
    pins = tuple(net(pin) for pin in subckt.pins)
    expected = tuple(pin.lower() for pin in ports.get(cell, pins))
    if pins != expected:
        raise HeadroomError(f"{path}: {cell} has the ports {' '.join(subckt.pins)}, not {' '.join(ports[cell])}")
    return Cell(subckt.name, pins, tuple(devices), find_stacks(devices, pins))


def find_stacks(devices, pins):
    """Chains of equal devices on one gate whose inner nets join nothing but the next device."""
    terminals = {}
    gated = set()
    for device in devices:
        if device.dummy:
            continue
        gated.add(device.gate)
        for name in (device.drain, device.source):
            terminals.setdefault(name, []).append(device)

    links = {}
    for name, members in terminals.items():
        if name in pins or name in gated or len(members) != 2:
            continue
        first, second = members
        if first is second or first.gate != second.gate or first.model != second.model:
            continue
        links.setdefault(first.name, []).append(second.name)
        links.setdefault(second.name, []).append(first.name)

    stacks, seen = [], set()
    for start in sorted(links):
        if start in seen or len(links[start]) != 1:
            continue
        chain = [start]
        while True:
            following = [name for name in links[chain[-1]] if name not in chain]
            if not following:
                break
            chain.append(following[0])
        seen.update(chain)
        stacks.append(tuple(chain))
    if seen != set(links):
        loop = sorted(set(links) - seen)
        raise HeadroomError(f"devices {', '.join(loop)} form a loop of series gates")
    return tuple(stacks)


def roles(cell, values):
    """Each device's role from its own voltages: a stack's drain end is its one active device."""
    found = {device.name: "dummy" if device.dummy else "active" for device in cell.devices}
    by_name = {device.name: device for device in cell.devices}
    for stack in cell.stacks:
        # Terminal potentials against the shared gate, v(d) - v(g) and v(s) - v(g)
        potentials = {}
        for name in stack:
            device = by_name[name]
            vds, vgs = values[name]["vds"], values[name]["vgs"]
            potentials[name] = {device.source: -device.polarity * vgs,
                                device.drain: device.polarity * (vds - vgs)}
        inner = {device_net for name in stack for device_net in potentials[name]
                 if sum(device_net in potentials[other] for other in stack) == 2}
        ends = [(potentials[name][device_net], name) for name in (stack[0], stack[-1])
                for device_net in potentials[name] if device_net not in inner]
        # A pMOS stack drains at its low end, an nMOS stack at its high end
        polarity = by_name[stack[0]].polarity
        drain_end = min(ends)[1] if polarity < 0 else max(ends)[1]
        for name in stack:
            found[name] = "active" if name == drain_end else "stack"
    return found


def header(kit, corner_name, temp, vdd):
    return models.section(kit, corner_name) + f".temp {temp:g}\n.param vdd={vdd:g}\n"


def bias(cell_name):
    """The bench around one cell. The mirror's C output feeds the pair's common source."""
    pair = (f"Vinp inp 0 {pair_input:g}\n"
            f"Vinn inn 0 {pair_input:g}\n"
            f"Vdp dp 0 {pair_drain:g}\n"
            f"Vdn dn 0 {pair_drain:g}\n")
    if cell_name == "diffpair_cmp":
        return ("Xdut inp inn dp dn s s diffpair_cmp\n"
                f"Itail 0 s {pair_tail:g}\n" + pair)
    if cell_name == "mirror_tree":
        # The loop holds P at Vref while the ideal sink takes k·I. Its output is bounded to the
        # supply's span, because an unbounded gain finds a second solution far below ground.
        return ("Xdut vdd g p a b t c mirror_tree\n"
                "Vdd vdd 0 {vdd}\n"
                f"Iref p 0 {reference_current:g}\n"
                f"Bloop g 0 V = v(vdd) - 0.9 * (1 + tanh(1e5 * ({reference_voltage:g} - v(p))))\n"
                f"Va a 0 {ramp_middle:g}\n"
                f"Vb b 0 {ramp_middle:g}\n"
                f"Vt t 0 {threshold:g}\n"
                "Xload inp inn dp dn c c diffpair_cmp\n" + pair)
    raise HeadroomError(f"no bias is known for cell {cell_name}")


def probe(device):
    # The kit's MOS are subcircuits holding one M device named after the model
    return f"@m.xdut.{device.name.lower()}.m{device.model}"


def deck(cell, netlists, head):
    lines = [f"* headroom of {cell.name}", head.rstrip("\n")]
    lines += [f'.include "{Path(path).resolve()}"' for path in dict.fromkeys(netlists)]
    lines.append(bias(cell.name).rstrip("\n"))
    lines += [".control", "set num_threads=1", "op"]
    for device in cell.devices:
        values = " ".join(f"{quantity} $&{probe(device)}[{quantity}]" for quantity in quantities)
        lines.append(f'echo "headroom {device.name.lower()} {values}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, cell, source="ngspice output"):
    """Every device's values, each read exactly once as a finite number."""
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*error\b", line, re.IGNORECASE) or "aborted" in line.lower()]
    if errors:
        raise HeadroomError(f"{source}: {errors[0]}")
    wanted = {device.name.lower(): device.name for device in cell.devices}
    values = {}
    pattern = r"headroom (\S+)" + "".join(rf"\s+{quantity}\s+(\S+)" for quantity in quantities)
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("headroom "):
            continue
        match = re.fullmatch(pattern, line.strip())
        if match is None:
            raise HeadroomError(f"{source}:{number}: can't read {line.strip()!r}")
        name = wanted.get(match[1])
        if name is None or name in values:
            raise HeadroomError(f"{source}:{number}: unexpected device {match[1]}")
        numbers = {}
        for quantity, word in zip(quantities, match.groups()[1:]):
            if not re.fullmatch(rtc.value_pattern, word) or not math.isfinite(float(word)):
                raise HeadroomError(f"{source}:{number}: {quantity} of {name} is {word!r}")
            numbers[quantity] = float(word)
        values[name] = numbers
    missing = [name for name in wanted.values() if name not in values]
    if missing:
        raise HeadroomError(f"{source}: no values for {', '.join(missing)}")
    return values


def margins(cell, values):
    found = roles(cell, values)
    return [Margin(device.name, found[device.name], values[device.name]["vds"], values[device.name]["vdsat"])
            for device in cell.devices]


def least(rows):
    """The judged device with the least margin; on a tie, the first by name."""
    judged = [row for row in rows if row.judged]
    if not judged:
        raise HeadroomError("no device is judged")
    return min(judged, key=lambda row: (row.margin, row.device))


def simulate(cell, netlists, head, folder, kit):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kits.spiceinit(kit))
    (folder / "headroom.sp").write_text(deck(cell, netlists, head))
    try:
        result = subprocess.run([rtc.find_ngspice(), "-b", "headroom.sp"], cwd=folder, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except rtc.SimulationError as error:
        raise HeadroomError(str(error)) from None
    output = result.stdout + result.stderr
    (folder / "headroom.log").write_text(output)
    if result.returncode != 0:
        raise HeadroomError(f"ngspice failed on {cell.name} (exit {result.returncode}), see {folder}")
    return margins(cell, parse(output, cell, folder / "headroom.log"))


def table(cell, rows, point):
    lines = [f"{cell.name} at {point}",
             "device          role      |vds| mV  |vdsat| mV  margin mV"]
    for row in rows:
        state = {"active": "", "stack": "  triode by design", "dummy": "  off"}[row.role]
        lines.append(f"{row.device:<15} {row.role:<8} {1e3 * abs(row.vds):>9.1f} {1e3 * abs(row.vdsat):>11.1f}"
                     f" {1e3 * row.margin:>10.1f}{state}")
    worst = least(rows)
    verdict = "met" if worst.margin >= 0 else "NOT MET"
    lines.append(f"Least margin {1e3 * worst.margin:.1f} mV ({worst.device}), {verdict}")
    return "\n".join(lines)


def cell_netlists(cell_name, netlist, pair_netlist):
    return [netlist, pair_netlist] if cell_name == "mirror_tree" else [netlist]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.sizing.headroom", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--netlists", type=Path, help="folder of CELL.spice, by default build/netlist/KIT")
    parser.add_argument("--cell", choices=cells, help="one cell only, printing its least margin as a figure")
    parser.add_argument("--netlist", type=Path, help="the cell's netlist, with --cell")
    parser.add_argument("--pair", type=Path, help="the pair's netlist as the mirror's load, with --cell")
    parser.add_argument("--header", type=Path, help="models and conditions to include, in place of the corner")
    parser.add_argument("--corner", default=corner)
    parser.add_argument("--temp", type=float, default=temperature)
    parser.add_argument("--vdd", type=float, default=supply)
    parser.add_argument("--out", type=Path, default=rtc.default_out / "headroom", help="run folders")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        if args.header is not None:
            try:
                head = f'.include "{args.header.resolve()}"\n'
                args.header.read_text()
            except OSError as error:
                raise HeadroomError(f"can't read the header {args.header}: {error}") from None
        else:
            head = header(kit, args.corner, args.temp, args.vdd)
        folder = args.netlists or rtc.repository / "build" / "netlist" / kit.name

        # One cell for a sign-off bench: the least margin in mV
        if args.cell:
            if args.netlist is None:
                raise HeadroomError("--cell needs --netlist")
            pair = args.pair or folder / "diffpair_cmp.spice"
            cell = read_cell(args.netlist, args.cell, kit)
            rows = simulate(cell, cell_netlists(args.cell, args.netlist, pair), head, args.out, kit)
            point = "the run's corner" if args.header else f"{args.corner}, {args.temp:g} C, {args.vdd:g} V"
            print(table(cell, rows, point))
            print(f"least_margin_mv = {1e3 * least(rows).margin:.3f}")
            return 0

        point = f"{args.corner}, {args.temp:g} C, {args.vdd:g} V"
        texts = []
        for name in cells:
            netlist = folder / f"{name}.spice"
            cell = read_cell(netlist, name, kit)
            rows = simulate(cell, cell_netlists(name, netlist, folder / "diffpair_cmp.spice"), head,
                            args.out / name, kit)
            texts.append(table(cell, rows, point))
    except (ValueError, HeadroomError) as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(texts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
