"""Run a sign-off bench on the kit's libs.tech/ngspice library and judge it by the same rows."""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

from hadtick.kit import load, spiceinit

figure_line = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
error_line = re.compile(r"^\s*error\b|simulation interrupted", re.I)


class KitlibError(RuntimeError):
    pass


@dataclass
class Pending:
    """signoff's list of open items, as (key, reason) pairs."""

    path: Path
    entries: list

    def reasons(self, names, row):
        """Reasons of the keys that hold spec row ROW of a configuration called by any of NAMES."""
        found = []
        for key, reason in self.entries:
            parts = key.split(":")
            if not any(fnmatchcase(name, parts[0]) for name in names) or parts[1] not in ("spec", "*"):
                continue
            if len(parts) == 3 and not fnmatchcase(row, parts[2]):
                continue
            found.append(reason)
        return found


@dataclass
class Verdict:
    lines: list = field(default_factory=list)
    summary: list = field(default_factory=list)
    binding: int = 0
    passed: int = 0
    failures: int = 0
    open: int = 0
    stretch_misses: int = 0


def read_pending(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitlibError(f"can't read the pending list {path}: {error}") from error
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        parts = words[0].split(":")
        if len(words) < 2 or len(parts) not in (2, 3) or not all(parts):
            raise KitlibError(f"{path}:{number}: expected 'NAME:CHECK[:ITEM]  reason', got {line.strip()!r}")
        entries.append((words[0], words[1].strip()))
    return Pending(path, entries)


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
    figures = {}
    for line in text.splitlines():
        match = figure_line.match(line)
        if match is None:
            if error_line.search(line):
                raise KitlibError(f"ngspice reported an error: {line.strip()!r}")
            continue
        if match[1] in figures:
            raise KitlibError(f"ngspice printed {match[1]} twice in one run")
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


def judge(rows, figures_by_point, standing=None, points=None):
    """Rows checked at their points; a row missing from POINTS is checked at every point.

    STANDING maps a row to the words printed on its misses, which then count as open.
    """
    standing = standing or {}
    verdict = Verdict()
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        stretch = row.get("stretch", False)
        low, high = row.get("min", float("-inf")), row.get("max", float("inf"))
        row_points = points[row["name"]] if points and row["name"] in points else list(figures_by_point)
        outside = 0
        for point in row_points:
            figures = figures_by_point[point]
            verdict.binding += not stretch
            if name not in figures:
                verdict.lines.append(f"{row['name']} {point}: {name} missing  FAIL")
                verdict.failures += 1
                outside += 1
                continue
            value = figures[name]
            if low <= value <= high:
                text = "pass"
                verdict.passed += not stretch
            elif stretch:
                text = "miss (stretch row, gates nothing)"
                verdict.stretch_misses += 1
            elif row["name"] in standing:
                text = f"miss ({standing[row['name']]})"
                verdict.open += 1
            else:
                text = "FAIL"
                verdict.failures += 1
                outside += 1
            verdict.lines.append(f"{row['name']} {point}: {name} = {value:.4g}  (limits {low:g} .. {high:g})  {text}")
        if outside:
            verdict.summary.append(f"{row['name']}: {outside} of {len(row_points)} points outside its limits")
    return verdict


def row_temps(row, corner):
    at = row.get("at", {})
    others = sorted(set(at) - {"temp"})
    if others:
        raise KitlibError(f"row {row['name']} sweeps {', '.join(others)}, which this runner can't follow")
    temps = at.get("temp", corner["temp"])
    return temps if isinstance(temps, list) else [temps]


def run(kit, config, bench_name, cell, netlist, folder, pending):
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
    if len({row["name"] for row in rows}) != len(rows):
        raise KitlibError(f"{config} names a row on bench {bench_name} twice")
    if all(row.get("stretch", False) for row in rows):
        raise KitlibError(f"every row on bench {bench_name} is a stretch row, so nothing here binds")
    corners = {corner["name"]: corner for corner in table.get("corner", [])}
    if not corners:
        raise KitlibError(f"{config} names no corner")
    if len(corners) != len(table["corner"]):
        raise KitlibError(f"{config} names a corner twice")
    if not Path(netlist).exists():
        raise KitlibError(f"no netlist at {netlist}")

    # Leave a miss open only under other reasons than 'tool:', since a 'tool:' row is what this check stands in for.
    names = {Path(config).stem, table.get("name", Path(config).stem)}
    standing = {}
    for row in rows:
        reasons = pending.reasons(names, row["name"])
        if reasons and not any(reason.startswith("tool:") for reason in reasons):
            standing[row["name"]] = f"open in {pending.path}: {reasons[0][:60]}"

    points, runs = {}, {}
    for row in rows:
        unknown = sorted(set(row.get("corners", corners)) - set(corners))
        if unknown:
            raise KitlibError(f"row {row['name']} names corners {', '.join(unknown)}, which {config} lacks")
        points[row["name"]] = []
        for corner in [corners[name] for name in row.get("corners", corners)]:
            for temp in row_temps(row, corner):
                point = f"{corner['name']} {temp} C"
                if point not in points[row["name"]]:
                    points[row["name"]].append(point)
                runs[point] = (corner, temp)

    figures_by_point = {}
    for point, (corner, temp) in runs.items():
        text = deck(kit, corner, temp, bench_text, netlist)
        figures_by_point[point] = simulate(text, Path(folder) / f"{corner['name']}_{temp}", spiceinit(kit))
    verdict = judge(rows, figures_by_point, standing, points)
    if verdict.binding == 0:
        raise KitlibError(f"no binding figure was judged on bench {bench_name}")
    verdict.lines += [f"{name}: a mismatch row, judged by signoff only" for name in left]
    return verdict


def main(argv=None):
    parser = argparse.ArgumentParser(description="A sign-off bench on libs.tech/ngspice.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--config", required=True)
    parser.add_argument("--bench", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", default=None, help="default build/extracted/CELL.spice")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/kitlib")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        pending = read_pending(args.pending)
        verdict = run(kit, args.config, args.bench, args.cell, args.netlist or f"build/extracted/{args.cell}.spice",
                      Path(args.out) / args.bench, pending)
    except (KitlibError, ValueError, OSError, KeyError) as error:
        print(f"kitlib: {error}", file=sys.stderr)
        print("KITLIB FAIL")
        return 1
    print("\n".join(verdict.lines + verdict.summary))
    print(f"KITLIB {'PASS' if verdict.failures == 0 else 'FAIL'}: {verdict.passed} of {verdict.binding} "
          f"binding figures within their rows on {kit.library_ngspice}, {verdict.open} misses open in "
          f"{pending.path}, {verdict.stretch_misses} stretch misses listed above")
    return 0 if verdict.failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
