"""Reset switch figures: on-resistance, the start voltage V0 = k·I·Ron, off leakage and injected charge."""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from hadtick import kit as kits
from hadtick.block import switch_cells as cell_table
from hadtick.sizing import rtc

folder = Path(__file__).resolve().parent
corners = ("tt", "ss", "ff")
temperatures = (-40, 27, 125)

# Budget points: k·I at the typical corner, the ramp's top (Vth - V0 of 0.26 V above V0), and
# the timing capacitor
charge_current = 1.05e-6
ramp_top = 0.27
swing = 0.26
timing_capacitance = 2e-12
vdd = 1.8
step = 1e-3

# Budget lines of SKY130: leakage into each timing capacitor at 125 C, and the residual of
# Vth - V0 against h·Vref
leakage_budget_pct = 0.02
residual_budget_pct = 0.1


@dataclass(frozen=True)
class Switch:
    device: str
    w: float
    l: float
    nf: int


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    ron: float
    v0: float
    leakage: float
    vth: float
    gate_farad: float

    @property
    def v0_from_ron(self):
        return charge_current * self.ron

    @property
    def injection(self):
        """Half the channel charge, the usual share that lands on the drain side, over C."""
        return self.gate_farad * (vdd - self.vth) / 2 / timing_capacitance


def read_switch(path, kit):
    """The switch size from the table the cells are drawn from, checked against the kit."""
    params = cell_table.read_params(path)
    params.check(kit)
    return Switch(params.model, params.w, params.l, params.nf)


def deck(kit, switch, corner, temp):
    # Junction areas as Magic's generator draws one finger, 0.29 um of diffusion beyond the gate
    area = switch.w * 0.29 / switch.nf
    perimeter = 2 * (switch.w / switch.nf + 0.29)
    size = (f"w={switch.w:g} l={switch.l:g} nf={switch.nf} ad={area:g} as={area:g}"
            f" pd={perimeter:g} ps={perimeter:g}")
    probe = f"@m.xstep.m{switch.device}"
    return f"""* reset switch at {corner}, {temp} C
.lib {kit.library_combined} {corner}
.temp {temp}
Vg g 0 {vdd}
Vstep dstep 0 {step}
Xstep dstep g 0 0 {switch.device} {size}
Icharge 0 dcharge {charge_current}
Xcharge dcharge g 0 0 {switch.device} {size}
Vtop dtop 0 {ramp_top}
Xoff dtop 0 0 0 {switch.device} {size}
.control
set num_threads=1
op
let ron = -{step} / i(Vstep)
let leakage = -i(Vtop)
echo "ron = $&ron"
echo "v0 = $&v(dcharge)"
echo "leakage = $&leakage"
echo "vth = $&{probe}[vth]"
echo "cgg = $&{probe}[cgg]"
.endc
.end
"""


def simulate(kit, switch, corner, temp, out):
    if shutil.which(rtc.binary) is None:
        raise rtc.SimulationError(f"{rtc.binary} is not on PATH")
    run = Path(out) / f"{corner}_{temp}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "switch.sp").write_text(deck(kit, switch, corner, temp))
    result = subprocess.run([rtc.binary, "-b", "switch.sp"], cwd=run, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (run / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise rtc.SimulationError(f"ngspice failed at {corner}, {temp} C (exit {result.returncode}), see {run}")
    values = {}
    for name in ("ron", "v0", "leakage", "vth", "cgg"):
        match = re.search(rf"^{name} = ([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", result.stdout, re.MULTILINE)
        if match is None:
            raise rtc.SimulationError(f"ngspice printed no {name} at {corner}, {temp} C, see {run}")
        values[name] = float(match[1])
    return Point(corner, temp, values["ron"], values["v0"], values["leakage"], values["vth"], values["cgg"])


def survey(kit, switch, out, jobs=None):
    points = [(corner, temp) for corner in corners for temp in temperatures]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda point: simulate(kit, switch, *point, out), points))


def report(switch, points):
    lines = [f"Reset switch {switch.device} {switch.w:g}/{switch.l:g} um, nf = {switch.nf},"
             f" carrying k·I = {charge_current * 1e6:g} uA; leakage with the drain at {ramp_top:g} V"]
    lines.append("corner  temp   Ron ohm   V0 mV  k·I·Ron mV  V0 error %  leakage pA  % of k·I  injection mV")
    for point in points:
        error = 100 * (point.v0 / point.v0_from_ron - 1)
        lines.append(f"{point.corner:>6} {point.temp:>5g} {point.ron:>9.1f} {point.v0 * 1e3:>7.4f}"
                     f" {point.v0_from_ron * 1e3:>11.4f} {error:>+11.3f} {point.leakage * 1e12:>11.2f}"
                     f" {100 * point.leakage / charge_current:>9.5f} {point.injection * 1e3:>13.4f}")

    worst = max(points, key=lambda point: (point.leakage, point.corner, point.temp))
    share = 100 * worst.leakage / charge_current
    lines.append(f"Worst leakage {worst.leakage * 1e12:.2f} pA at {worst.corner}, {worst.temp:g} C:"
                 f" {share:.5f} % of k·I against the budget line of {leakage_budget_pct:g} %,"
                 f" {'met' if share <= leakage_budget_pct else 'NOT MET'}")

    # The twin cancels V0 but not the charge that the opening switch leaves on C
    for corner in dict.fromkeys(point.corner for point in points):
        steps = [point.injection for point in points if point.corner == corner]
        spread = 100 * (max(steps) - min(steps)) / swing
        lines.append(f"{corner}: injected step {min(steps) * 1e3:.4f} to {max(steps) * 1e3:.4f} mV over"
                     f" -40 to 125 C, a spread of {spread:.4f} % of Vth - V0 (estimate from half the channel charge)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.sizing.switch", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--params", help="switch size, by default hadtick/sizing/KIT_switch.toml")
    parser.add_argument("--out", type=Path, default=rtc.default_out / "switch", help="run folders")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        if kit.name != "sky130":
            raise ValueError(f"no switch survey is set up for kit {kit.name}")
        switch = read_switch(args.params or folder / f"{kit.name}_switch.toml", kit)
        points = survey(kit, switch, args.out, args.jobs)
    except (ValueError, rtc.SimulationError) as error:
        print(f"switch: error: {error}", file=sys.stderr)
        return 1
    print(report(switch, points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
