"""Supply sensitivity of the mirror tree's outputs, simulated and predicted from output conductances."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from hadtick import kit as kits
from hadtick.sizing import headroom, models, rtc

outputs = ("p", "a", "b", "t", "c")
ratios = {"p": 1, "a": 1, "b": 1, "t": 1, "c": 2}

# The plan's point for the comparison, and the line for each output
corner = "ss"
temperature = -40
line_pct_per_v = 0.3

# Supply step either way, as a share of vnom. The conductances are taken over the same span of
# drain voltage, because C sits near its saturation edge at 1.62 V, where its conductance at
# 1.8 V alone predicts some 20 % less than the supply moves it.
span = 0.1


@dataclass(frozen=True)
class Output:
    name: str
    current: float
    conductance: float
    pct_per_v: float

    @property
    def relative(self):
        return self.conductance / self.current


def predicted_pct_per_v(g_out, i_out, g_ref, i_ref):
    """%/V of an output over the supply with the reference current held.

    Every |vds| follows the supply, and the gate moves to cancel the reference's own
    conductance, so only the difference of the relative conductances is left.
    """
    if i_out <= 0 or i_ref <= 0:
        raise ValueError(f"currents of {i_out:g} and {i_ref:g} A can't be compared")
    return 100 * (g_out / i_out - g_ref / i_ref)


def deck(kit, mirror_netlist, pair_netlist, corner_name, temp, vdd):
    held = "\n".join(f"E{name}h {name}h step {'s' if name == 'c' else name} 0 1" for name in outputs)
    includes = "\n".join(f'.include "{Path(path).resolve()}"' for path in dict.fromkeys([mirror_netlist, pair_netlist]))
    # print keeps numdgt digits where echo keeps six, and a conductance is a small difference
    measure = "\n".join(f"let {name}_loop = i(V{name}o)\nlet {name}_held = i(E{name}h)" for name in outputs)
    measure += "\nprint " + " ".join(f"{name}_loop {name}_held" for name in outputs)
    return f"""* mirror_tree supply sensitivity at {corner_name}, {temp:g} C
{models.section(kit, corner_name)}.temp {temp:g}
.options reltol=1e-6
{includes}
* Loop as in the sign-off bench
Xmirror vdd g po ao bo to co mirror_tree
Vdd vdd 0 {vdd:g}
Vpo po p 0
Iref p 0 {headroom.reference_current:g}
Bloop g 0 V = v(vdd) - 0.9 * (1 + tanh(1e5 * ({headroom.reference_voltage:g} - v(p))))
Vao ao a 0
Va a 0 {headroom.ramp_middle:g}
Vbo bo b 0
Vb b 0 {headroom.ramp_middle:g}
Vto to t 0
Vt t 0 {headroom.threshold:g}
Vco co s 0
Xpair inp inn dp dn s s diffpair_cmp
Vinp inp 0 {headroom.pair_input:g}
Vinn inn 0 {headroom.pair_input:g}
Vdp dp 0 {headroom.pair_drain:g}
Vdn dn 0 {headroom.pair_drain:g}
* A copy on the same gate and supply whose drains follow the loop's and step together
Xheld vdd g ph ah bh th ch mirror_tree
Vstep step 0 0
{held}
.control
set num_threads=1
set numdgt=12
op
echo "hadtick_point nominal"
{measure}
let vnom = v(vdd)
let vlow = {1 - span:g} * vnom
let vhigh = {1 + span:g} * vnom
let deeper = -{span:g} * vnom
let shallower = {span:g} * vnom
set vnom = $&vnom
set vlow = $&vlow
set vhigh = $&vhigh
set deeper = $&deeper
set shallower = $&shallower
alter Vstep dc = $deeper
op
echo "hadtick_point deeper"
{measure}
alter Vstep dc = $shallower
op
echo "hadtick_point shallower"
{measure}
alter Vstep dc = 0
alter Vdd dc = $vlow
op
echo "hadtick_point low"
{measure}
alter Vdd dc = $vhigh
op
echo "hadtick_point high"
{measure}
echo "hadtick_vnom $vnom"
.endc
.end
"""


def parse(text, source="ngspice output"):
    """Currents of the loop's outputs and of the held copy at each point."""
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise rtc.SimulationError(f"{source}: {errors[0]}")
    points, current, vnom = {}, None, None
    number = rf"({rtc.value_pattern})"
    for index, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("hadtick_point "):
            current = line.split()[1]
            if current in points:
                raise rtc.SimulationError(f"{source}:{index}: point {current} twice")
            points[current] = {}
        elif line.startswith("hadtick_vnom"):
            match = re.fullmatch(rf"hadtick_vnom {number}", line)
            if match is None:
                raise rtc.SimulationError(f"{source}:{index}: can't read {line!r}")
            vnom = float(match[1])
        elif re.match(r"[a-z]_(loop|held)\b", line):
            match = re.fullmatch(rf"([a-z])_(loop|held)\s*=\s*{number}", line)
            if match is None or current is None or match[1] not in outputs:
                raise rtc.SimulationError(f"{source}:{index}: can't read {line!r}")
            values = points[current].setdefault(match[1], {})
            if match[2] in values:
                raise rtc.SimulationError(f"{source}:{index}: {match[1]}_{match[2]} twice")
            values[match[2]] = float(match[3])
    for point in ("nominal", "deeper", "shallower", "low", "high"):
        found = points.get(point, {})
        if set(found) != set(outputs) or any(set(found[name]) != {"loop", "held"} for name in outputs):
            raise rtc.SimulationError(f"{source}: the {point} point lacks outputs")
    if vnom is None:
        raise rtc.SimulationError(f"{source}: no supply")
    return points, vnom


def figures(points, vnom):
    found = {}
    for name in outputs:
        current = points["nominal"][name]["loop"]
        if current <= 0:
            raise rtc.SimulationError(f"output {name.upper()} carries {current:g} A")
        width = 2 * span * vnom
        conductance = (points["deeper"][name]["held"] - points["shallower"][name]["held"]) / width
        change = points["high"][name]["loop"] - points["low"][name]["loop"]
        found[name] = Output(name, current, conductance, 100 * change / current / width)
    return found


def simulate(kit, mirror_netlist, pair_netlist, out, corner_name=corner, temp=temperature, vdd=None):
    for path in (mirror_netlist, pair_netlist):
        if not Path(path).is_file():
            raise ValueError(f"no netlist {path}")
    run = Path(out) / f"{corner_name}_{temp:g}"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(kits.spiceinit(kit))
    (run / "mirror.sp").write_text(deck(kit, mirror_netlist, pair_netlist, corner_name, temp, vdd or kit.vnom))
    result = subprocess.run([rtc.find_ngspice(), "-b", "mirror.sp"], cwd=run, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (run / "mirror.log").write_text(output)
    if result.returncode != 0:
        raise rtc.SimulationError(f"ngspice failed at {corner_name}, {temp:g} C (exit {result.returncode}), see {run}")
    return figures(*parse(output, run / "mirror.log"))


def report(found, point):
    reference = found["p"]
    lines = [f"Mirror tree at {point}, P held at {headroom.reference_voltage:g} V"
             f" carrying {1e6 * headroom.reference_current:g} uA",
             "output  ratio  current uA  g_out nS  g/I 1/V   %/V simulated  %/V predicted"]
    for name in outputs:
        output = found[name]
        row = (f"{name.upper():>6} {ratios[name]:>6} {1e6 * output.current:>11.4f} {1e9 * output.conductance:>9.4f}"
               f" {output.relative:>8.5f}")
        if name != "p":
            prediction = predicted_pct_per_v(output.conductance, output.current, reference.conductance,
                                             reference.current)
            row += f" {output.pct_per_v:>14.4f} {prediction:>14.4f}"
        lines.append(row)
    worst = max((found[name] for name in outputs if name != "p"), key=lambda output: (abs(output.pct_per_v), output.name))
    verdict = "met" if abs(worst.pct_per_v) <= line_pct_per_v else "NOT MET"
    lines.append(f"Largest {abs(worst.pct_per_v):.4f} %/V ({worst.name.upper()}) against {line_pct_per_v:g} %/V, {verdict}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.sizing.mirror", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--netlists", type=Path, help="folder of CELL.spice, by default build/netlist/KIT")
    parser.add_argument("--out", type=Path, default=rtc.default_out / "mirror", help="run folders")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        folder = args.netlists or rtc.repository / "build" / "netlist" / kit.name
        found = simulate(kit, folder / "mirror_tree.spice", folder / "diffpair_cmp.spice", args.out)
    except (ValueError, rtc.SimulationError) as error:
        print(f"mirror: error: {error}", file=sys.stderr)
        return 1
    print(report(found, f"{corner}, {temperature:g} C, {kit.vnom:g} V"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
