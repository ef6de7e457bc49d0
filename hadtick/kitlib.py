"""Run a sign-off bench on the kit's libs.tech/ngspice library and judge it by the same rows."""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from hadtick.kit import load, spiceinit

figure_line = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class KitlibError(RuntimeError):
    pass


def read_config(path):
    """The configuration with its included files merged, as signoff adds them up."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitlibError(f"can't read {path}: {error}") from error
    includes = table.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        other = read_config(name)
        for key, value in other.items():
            if isinstance(value, list):
                table[key] = value + table.get(key, [])
            else:
                table.setdefault(key, value)
    return table


def models(kit, corner):
    """Model cards of the kit's ngspice library for a corner, its passive corner swapped in."""
    library = kit.library_ngspice
    try:
        text = library.read_text()
    except OSError as error:
        raise KitlibError(f"no model library at {library}") from error
    match = re.search(rf"^\.lib {corner['process']}\s*$(.*?)^\.endl", text, re.S | re.M)
    if match is None:
        raise KitlibError(f"{library} has no section {corner['process']}")
    lines = []
    for line in match[1].splitlines():
        words = line.split()
        if line.startswith(".include"):
            target = (library.parent / words[1].strip("\"'")).resolve()
            lines.append(f'.include "{target}"')
        elif line.startswith(".param"):
            lines.append(line)
        elif line.startswith("."):
            raise KitlibError(f"section {corner['process']} of {library} holds {words[0]}, which this runner can't follow")
    passive = corner.get("res", "typ")
    if passive != "typ":
        lines = [line.replace("res_typical__cap_typical", f"res_{passive}__cap_{corner.get('cap', passive)}")
                 for line in lines]
    return lines


def deck(kit, corner, temp, bench_text, netlist):
    title, _, body = bench_text.partition("\n")
    lines = [title] + models(kit, corner)
    lines += [f".temp {temp}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    lines += [f'.include "{Path(netlist).resolve()}"', body]
    return "\n".join(lines)


def parse(text):
    """Figures printed as 'name = number'; an ngspice error voids the run."""
    if re.search(r"^\s*(Error|error:)", text, re.M) or "Simulation interrupted" in text:
        raise KitlibError("ngspice reported an error")
    figures = {}
    for line in text.splitlines():
        match = figure_line.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError as error:
                raise KitlibError(f"can't read a number in {line.strip()!r}") from error
    return figures


def simulate(text, folder, init=""):
    if shutil.which("ngspice") is None:
        raise KitlibError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init or "set num_threads=1\n")
    (folder / "bench.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise KitlibError(f"ngspice exited {result.returncode}, see {folder / 'ngspice.log'}")
    return parse(result.stdout + result.stderr)


def judge(rows, bench, figures_by_point):
    """Rows of this bench checked at every point they name; returns the lines and the failures.

    A stretch row is printed and gates nothing, as in sign-off, so its misses are counted apart.
    """
    lines, failures, misses = [], 0, 0
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        stretch = row.get("stretch", False)
        for point, figures in figures_by_point.items():
            if name not in figures:
                lines.append(f"{row['name']} {point}: {name} missing  FAIL")
                failures += 1
                continue
            value = figures[name]
            low, high = row.get("min", float("-inf")), row.get("max", float("inf"))
            ok = low <= value <= high
            verdict = "pass" if ok else "miss (stretch row, gates nothing)" if stretch else "FAIL"
            failures += not ok and not stretch
            misses += not ok and stretch
            lines.append(f"{row['name']} {point}: {name} = {value:.4g}  (limits {low:g} .. {high:g})  {verdict}")
    return lines, failures, misses


def run(kit, config, bench_name, cell, netlist, folder):
    table = read_config(config)
    benches = {bench["name"]: bench for bench in table.get("bench", [])}
    if bench_name not in benches or "deck" not in benches[bench_name]:
        raise KitlibError(f"{config} has no deck bench {bench_name}")
    bench_text = Path(benches[bench_name]["deck"]).read_text()
    rows = [row for row in table.get("spec", []) if row["figure"].startswith(f"{bench_name}.")
            and row.get("cell", cell) == cell]
    # mismatch rows need the kit's mismatch sections, which only sign-off draws samples from
    left = [row["name"] for row in rows if "samples" in row]
    rows = [row for row in rows if "samples" not in row]
    if not rows:
        raise KitlibError(f"{config} has no row on bench {bench_name}")
    if not Path(netlist).exists():
        raise KitlibError(f"no netlist at {netlist}")

    figures_by_point = {}
    for corner in table.get("corner", []):
        temps = sorted({temp for row in rows for temp in row.get("at", {}).get("temp", [corner["temp"]])})
        for temp in temps:
            point = f"{corner['name']} {temp} C"
            text = deck(kit, corner, temp, bench_text, netlist)
            figures_by_point[point] = simulate(text, Path(folder) / f"{corner['name']}_{temp}", spiceinit(kit))
    lines, failures, misses = judge(rows, bench_name, figures_by_point)
    binding = len(lines) - misses
    lines += [f"{name}: a mismatch row, judged by signoff only" for name in left]
    return lines, failures, misses, binding


def main(argv=None):
    parser = argparse.ArgumentParser(description="A sign-off bench on libs.tech/ngspice.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--config", required=True)
    parser.add_argument("--bench", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", default=None, help="default build/extracted/CELL.spice")
    parser.add_argument("--out", default="build/kitlib")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        lines, failures, misses, binding = run(kit, args.config, args.bench, args.cell,
                              args.netlist or f"build/extracted/{args.cell}.spice", Path(args.out) / args.bench)
    except (KitlibError, ValueError, OSError, KeyError) as error:
        print(f"kitlib: {error}", file=sys.stderr)
        print("KITLIB FAIL")
        return 1
    print("\n".join(lines))
    print(f"KITLIB {'PASS' if failures == 0 else 'FAIL'}: {binding - failures} of {binding} "
          f"binding figures within their rows on {kit.library_ngspice}, {misses} stretch misses listed above")
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
