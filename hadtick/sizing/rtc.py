"""Temperature coefficients of the poly resistors, simulated in each of the kit's SPICE libraries."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hadtick import kit as kits

repository = Path(__file__).resolve().parents[2]
default_out = repository / "build" / "sizing"

binary = "ngspice"
corners = ("tt", "hh", "ll")
temperatures = (-40, -25, -10, 0, 5, 20, 27, 35, 50, 60, 65, 80, 95, 110, 125)
reference = 27.0

# The kit states its poly coefficients about tnom = 25 C, so we fit about the same point.
fit_reference = 25.0

# SG13G2's r3_cmc cards give no tnom and the model's default is 27 C
sg13g2_fit_reference = 27.0

hsa_startup = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# The strings carry Vref = 0.35 V across some 36 units, so each unit sees about 10 mV.
bias = 0.01

# Disagreement between the libraries
tc1_relative = 0.10
tc1_floor = 1e-5
tc2_relative = 0.10
tc2_floor = 1e-7
r27_relative = 0.02


class SimulationError(RuntimeError):
    """A simulation that did not run or whose output we could not read."""


@dataclass(frozen=True)
class Unit:
    kind: str
    device: str
    w: float
    l: float
    body: bool = True
    metres: bool = False

    @property
    def label(self):
        return f"{self.kind} {self.w:g}x{self.l:g}"

    def instance(self, index):
        # SG13G2's subcircuits take w and l in metres and a bulk pin
        if self.metres:
            return f"x{index} n{index} 0 0 {self.device} w={self.w:g}e-6 l={self.l:g}e-6"
        # Under the kit's hsa setting the library sets scale = 1e-6, so w and l are in um here.
        if self.body:
            return f"x{index} n{index} 0 0 {self.device} l={self.l:g}"
        return f"x{index} n{index} 0 {self.device} w={self.w:g} l={self.l:g}"


@dataclass(frozen=True)
class Setup:
    """How one kit's resistors are simulated: its libraries by label, corners and ngspice start-up."""

    libraries: dict
    corners: tuple
    typical: str
    fit_reference: float
    startup: str
    environment: dict
    metres: bool


def setup(kit):
    if kit.name == "sky130":
        return Setup({"ngspice": Path(kit.library_ngspice), "combined": Path(kit.library_combined)},
                     corners, "tt", fit_reference, hsa_startup, {}, False)
    if kit.name == "sg13g2":
        return Setup({"ngspice": Path(kit.resistor_library)}, tuple(kit.resistor_corners), kit.resistor_typical,
                     sg13g2_fit_reference, kits.spiceinit(kit), dict(kit.environment), True)
    raise ValueError(f"no resistor simulation is set up for kit {kit.name}")


def libraries(kit):
    return setup(kit).libraries


def generic(kit, w, l):
    if kit.name != "sky130":
        raise ValueError(f"no generic poly resistor is known for kit {kit.name}")
    return Unit("res_generic_po", "sky130_fd_pr__res_generic_po", w, l, body=False)


def fixed(kit, kind, w, l):
    return Unit(kind, kit.resistor_device(kind, w), w, l, metres=setup(kit).metres)


def survey_units(kit):
    if kit.name == "sky130":
        return (
            fixed(kit, "res_xhigh_po", 2.85, 32.0),
            fixed(kit, "res_high_po", 1.41, 32.0),
            generic(kit, 1.41, 32.0),
            fixed(kit, "res_xhigh_po", 0.35, 20.0),
        )
    if kit.name == "sg13g2":
        # The short rppd shows its contacts, whose coefficient is of the other sign
        return (
            fixed(kit, "rhigh", 1.0, 10.0),
            fixed(kit, "rppd", 1.0, 10.0),
            fixed(kit, "rsil", 1.0, 10.0),
            fixed(kit, "rppd", 1.0, 1.0),
        )
    raise ValueError(f"no resistor survey is set up for kit {kit.name}")


def deck(library, corner, units, temps):
    lines = [f"* hadtick resistor temperature sweep, {library.parent.name} {corner}",
             f'.lib "{library}" {corner}']
    for index, unit in enumerate(units):
        lines.append(f"v{index} n{index} 0 {bias:g}")
        lines.append(unit.instance(index))
    lines += [".control",
              "set num_threads=1",
              "set numdgt=10",
              f"foreach t {' '.join(f'{t:g}' for t in temps)}",
              "  set temp=$t",
              "  op",
              '  echo "hadtick_temp $t"']
    for index in range(len(units)):
        lines.append(f"  let res{index} = -{bias:g}/i(v{index})")
    lines.append("  print " + " ".join(f"res{index}" for index in range(len(units))))
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


def find_ngspice():
    path = shutil.which(binary)
    if path is None:
        raise SimulationError(f"{binary} is not on PATH, so no resistor can be simulated")
    return path


def run(folder, library, corner, units, temps, startup=hsa_startup, environment=None):
    """Resistance of every unit at every temperature, as an array (temperature, unit).

    startup is the run folder's .spiceinit, and environment adds to the process environment.
    """
    library = Path(library)
    if not library.is_file():
        raise SimulationError(f"SPICE library {library} does not exist")
    executable = find_ngspice()

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(startup)
    (folder / "sweep.sp").write_text(deck(library, corner, units, temps))
    result = subprocess.run([executable, "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, **(environment or {})})
    output = result.stdout + result.stderr
    (folder / "sweep.log").write_text(output)

    errors = [line for line in output.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {first}")
    return parse(output, len(units), temps, source=folder / "sweep.log")


value_pattern = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(text, count, temps, source="ngspice output"):
    """Read the temperature markers and res<i> lines of a sweep, in order and complete."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("hadtick_temp"):
            match = re.fullmatch(rf"hadtick_temp\s+({value_pattern})", stripped)
            if not match:
                raise SimulationError(f"{source}:{number}: can't read temperature line {stripped!r}")
            rows.append((float(match.group(1)), {}))
        elif re.match(r"res\d+\b", stripped):
            match = re.fullmatch(rf"res(\d+)\s*=\s*({value_pattern})", stripped)
            if not match:
                raise SimulationError(f"{source}:{number}: can't read resistance line {stripped!r}")
            if not rows:
                raise SimulationError(f"{source}:{number}: resistance before any temperature line")
            index, value = int(match.group(1)), float(match.group(2))
            if index >= count or index in rows[-1][1]:
                raise SimulationError(f"{source}:{number}: unexpected resistance res{index}")
            if not math.isfinite(value) or value <= 0:
                raise SimulationError(f"{source}:{number}: resistance res{index} = {value} ohm is not positive")
            rows[-1][1][index] = value

    found = [row[0] for row in rows]
    if len(found) != len(temps) or any(abs(a - b) > 1e-9 for a, b in zip(found, temps)):
        raise SimulationError(f"{source}: temperatures {found} where {list(temps)} were swept")
    for temp, values in rows:
        if len(values) != count:
            raise SimulationError(f"{source}: {len(values)} of {count} resistances at {temp:g} C")
    return np.array([[values[index] for index in range(count)] for _, values in rows])


def run_all(jobs, workers=None):
    """Run independent sweeps in parallel, one ngspice thread and one folder each.

    jobs maps a key to the arguments of run(); the answer maps the same keys to arrays.
    """
    find_ngspice()
    for arguments in jobs.values():
        if not Path(arguments[1]).is_file():
            raise SimulationError(f"SPICE library {arguments[1]} does not exist")
    workers = workers or min(len(jobs), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(run, *arguments) for key, arguments in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


@dataclass(frozen=True)
class Fit:
    r_ref: float
    tc1: float
    tc2: float
    tref: float


def fit(temps, resistance, tref=fit_reference):
    """Least-squares R(T) = R(tref) (1 + tc1 (T - tref) + tc2 (T - tref)^2)."""
    offset = np.asarray(temps, dtype=float) - tref
    second, first, constant = np.polyfit(offset, np.asarray(resistance, dtype=float), 2)
    return Fit(constant, first / constant, second / constant, tref)


def disagreement(fit_a, fit_b, r27_a, r27_b):
    """Reasons why two libraries' readings of one device differ, empty when they agree."""
    reasons = []
    if abs(fit_a.tc1 - fit_b.tc1) > max(tc1_relative * max(abs(fit_a.tc1), abs(fit_b.tc1)), tc1_floor):
        reasons.append("TC1")
    if abs(fit_a.tc2 - fit_b.tc2) > max(tc2_relative * max(abs(fit_a.tc2), abs(fit_b.tc2)), tc2_floor):
        reasons.append("TC2")
    if abs(r27_a - r27_b) > r27_relative * max(r27_a, r27_b):
        reasons.append("R27")
    return reasons


def change_pct(temps, resistance, temp):
    temps = list(temps)
    return (resistance[temps.index(temp)] / resistance[temps.index(reference)] - 1) * 100


def jobs_for(simulation, folder, units, temps, libraries=None, corners=None):
    """run_all's jobs for the named libraries and corners (all of them by default), keyed (library, corner)."""
    return {(library, corner): (Path(folder) / f"{library}_{corner}", simulation.libraries[library], corner, units,
                                temps, simulation.startup, simulation.environment)
            for library in (libraries or simulation.libraries) for corner in (corners or simulation.corners)}


def survey(kit, out=default_out, workers=None):
    units = survey_units(kit)
    simulation = setup(kit)
    paths = simulation.libraries
    results = run_all(jobs_for(simulation, Path(out) / "rtc", units, temperatures), workers)

    rows = []
    for index, unit in enumerate(units):
        for corner in simulation.corners:
            readings = {}
            for library in paths:
                resistance = results[(library, corner)][:, index]
                readings[library] = (resistance, fit(temperatures, resistance, simulation.fit_reference))
            reasons = []
            if len(readings) == 2:
                (r_a, fit_a), (r_b, fit_b) = readings.values()
                reasons = disagreement(fit_a, fit_b, r_a[temperatures.index(reference)],
                                       r_b[temperatures.index(reference)])
            for library, (resistance, fitted) in readings.items():
                rows.append({"unit": unit, "library": library, "corner": corner,
                             "r27": resistance[temperatures.index(reference)],
                             "cold": change_pct(temperatures, resistance, -40),
                             "hot": change_pct(temperatures, resistance, 125),
                             "fit": fitted, "flag": ",".join(reasons)})
    return rows


def sign(value):
    return "negative" if value < 0 else "positive"


def table(rows, compare=True):
    """The survey as text; compare adds the column that names where two libraries disagree."""
    lines = [f"{'device':<24} {'library':<9} {'corner':<7} {'R27 (ohm)':>11} {'-40 C':>8} {'125 C':>8}"
             f" {'TC1 (1/K)':>11} {'TC2 (1/K2)':>11}  {'TC1 sign':<8}" + ("  disagree" if compare else "")]
    for row in rows:
        line = (f"{row['unit'].label:<24} {row['library']:<9} {row['corner']:<7} {row['r27']:>11.1f}"
                f" {row['cold']:>+7.2f}% {row['hot']:>+7.2f}% {row['fit'].tc1:>11.3e}"
                f" {row['fit'].tc2:>11.3e}  {sign(row['fit'].tc1):<8}")
        lines.append(line + (f"  {row['flag'] or '-'}" if compare else ""))
    return "\n".join(lines)


def signs(rows):
    """Each unit's label and the sign of its TC1 over every library and corner, or 'mixed'."""
    found = {}
    for row in rows:
        found.setdefault(row["unit"].label, set()).add(sign(row["fit"].tc1))
    return {label: values.pop() if len(values) == 1 else "mixed" for label, values in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.sizing.rtc",
                                     description="Fit TC1 and TC2 of the poly resistors in each SPICE library.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default=default_out, type=Path, help="base folder for the run folders")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs")
    args = parser.parse_args(argv)

    try:
        kit = kits.load(args.kit)
        simulation = setup(kit)
        rows = survey(kit, args.out, args.jobs)
        roles = {role: kits.device(kit, f"resistor.{role}") for role in ("negative", "positive")}
    except (ValueError, SimulationError) as error:
        print(f"rtc: error: {error}", file=sys.stderr)
        return 1

    compare = len(simulation.libraries) == 2
    print(f"Poly resistors of {kit.name} at {bias * 1000:g} mV per unit, {len(temperatures)} temperatures"
          f" from {temperatures[0]} to {temperatures[-1]} C, corners {', '.join(simulation.corners)}")
    print(f"TC1 and TC2 are least-squares fits about Tref = {simulation.fit_reference:g} C (the kit's tnom),"
          f" the -40 C and 125 C columns are changes against {reference:g} C.\n")
    print(table(rows, compare))

    print("\nSign of TC1 over every library and corner")
    for label, found in signs(rows).items():
        print(f"  {label:<24} {found}")
    print(f"The kit's roles: {roles['negative']} for the negative coefficient, {roles['positive']} for the positive.")
    if not compare:
        return 0

    print(f"\nA device is flagged when the libraries differ in TC1 by more than {tc1_relative:.0%} of the larger"
          f" (at least {tc1_floor:g}/K), in TC2 by more than {tc2_relative:.0%} of the larger"
          f" (at least {tc2_floor:g}/K2), or in R27 by more than {r27_relative:.0%}.")
    flagged = sorted({(row["unit"].label, row["corner"], row["flag"]) for row in rows if row["flag"]})
    for label, corner, flag in flagged:
        print(f"  {label} at {corner}: the libraries disagree on {flag.replace(',', ', ')}")
    if not flagged:
        print("  The libraries agree on every device.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
