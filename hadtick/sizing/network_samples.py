"""Mismatch samples of the T and R networks from the resistor table, against the sensitivity estimate."""

import argparse
import os
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hadtick import kit as kits
from hadtick.block import timing_array
from hadtick.sizing import mismatch, models, network, rtc

folder = Path(__file__).resolve().parent
samples = 40
drive = 0.35

# Library sections with each unit's mismatch switched on
mismatch_sections = {"sky130": "tt_mm", "sg13g2": "res_typ_mismatch"}


def library_lines(kit):
    if kit.name not in mismatch_sections:
        raise ValueError(f"no mismatch section is known for kit {kit.name}")
    if kit.name == "sg13g2":
        return f'.lib "{kit.resistor_library}" {mismatch_sections[kit.name]}'
    return models.section(kit, mismatch_sections[kit.name]).rstrip()


def read_table(path):
    """Units by name and the strings as segments of (unit name, count) branches."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"can't read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    try:
        units = {name: (unit["kind"], unit["device"], float(unit["w"]), float(unit["l"]))
                 for name, unit in table["unit"].items()}
        strings = timing_array.read_network(table, units)
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: no {error}") from None
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return table.get("kit"), units, strings


def segments_for(units, segments):
    """The string as hadtick.sizing.mismatch branches, (kind, width, length, count)."""
    return [[(units[name][0], units[name][2], units[name][3], count) for name, count in segment]
            for segment in segments]


def instance(kit, label, first, second, unit):
    kind, device, width, length = unit
    if kit.name == "sg13g2":
        return f"x{label} {first} {second} 0 {device} w={width:g}e-6 l={length:g}e-6"
    return f"x{label} {first} {second} 0 {device} l={length:g}"


def string_lines(kit, string, units, segments):
    lines, count = [], 0
    start = f"{string.lower()}p"
    for position, segment in enumerate(segments):
        end = f"{string.lower()}n" if position == len(segments) - 1 else f"{string.lower()}{position}"
        for branch, (name, units_in_branch) in enumerate(segment):
            node = start
            for step in range(units_in_branch):
                following = end if step == units_in_branch - 1 else f"{string.lower()}_{position}_{branch}_{step}"
                lines.append(instance(kit, f"{string.lower()}{count}", node, following, units[name]))
                count += 1
                node = following
        start = end
    return lines


def deck(kit, units, strings, seed):
    lines = [f"* timing network mismatch sample, seed {seed}",
             library_lines(kit),
             f".option seed={seed}",
             ".temp 27"]
    for string in network.strings:
        lines.append(f"v{string.lower()} {string.lower()}p 0 {drive:g}")
        lines.append(f"v{string.lower()}n {string.lower()}n 0 0")
        lines += string_lines(kit, string, units, strings[string])
    lines += [".control", "set num_threads=1", "op"]
    for string in network.strings:
        name = string.lower()
        lines.append(f"let r{name} = {drive:g} / i(v{name}n)")
        lines.append(f'echo "hadtick_{name} $&r{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sample(kit, units, strings, seed, out):
    """T and R in ohm of one mismatch sample."""
    run = Path(out) / f"seed_{seed}"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(kits.spiceinit(kit))
    (run / "network.sp").write_text(deck(kit, units, strings, seed))
    result = subprocess.run([rtc.find_ngspice(), "-b", "network.sp"], cwd=run, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env={**os.environ, **dict(getattr(kit, "environment", {}))})
    output = result.stdout + result.stderr
    (run / "network.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise rtc.SimulationError(f"ngspice failed at seed {seed}: {errors[0] if errors else result.returncode}")
    found = {}
    for string in network.strings:
        match = re.search(rf"^hadtick_{string.lower()} ({rtc.value_pattern})\s*$", output, re.MULTILINE)
        if match is None:
            raise rtc.SimulationError(f"no {string} at seed {seed}, see {run}")
        value = float(match[1])
        if not value > 0:
            raise rtc.SimulationError(f"{string} = {value} ohm at seed {seed}, see {run}")
        found[string] = value
    return found


def run_samples(kit, units, strings, out, count=samples, jobs=3):
    """T and R of seeds 1 to count."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda seed: sample(kit, units, strings, seed, out), range(1, count + 1)))


def spread_pct(values):
    return 100 * statistics.stdev(values) / statistics.mean(values)


def figures(kit, units, strings, found):
    """Sampled and estimated sigma of T, R and h in %, by name."""
    coefficients = mismatch.read_coefficients(kit)
    estimate = {string: mismatch.network_sigma(segments_for(units, strings[string]), coefficients)
                for string in network.strings}
    estimate["h"] = mismatch.ratio_sigma_pct(estimate["T"], estimate["R"])
    sampled = {string: spread_pct([entry[string] for entry in found]) for string in network.strings}
    sampled["h"] = spread_pct([entry["T"] / entry["R"] for entry in found])
    return {name: (sampled[name], estimate[name] if name == "h" else estimate[name].sigma_pct)
            for name in ("T", "R", "h")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.sizing.network_samples", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--table", help="resistor table, by default hadtick/sizing/KIT_resmix.toml")
    parser.add_argument("--out", type=Path, default=rtc.default_out / "network_samples", help="run folders")
    parser.add_argument("--samples", type=int, default=samples)
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        name, units, strings = read_table(args.table or folder / f"{kit.name}_resmix.toml")
        if name != kit.name:
            raise ValueError(f"the table is for kit {name!r}, not {kit.name!r}")
        found = run_samples(kit, units, strings, args.out, args.samples)
        results = figures(kit, units, strings, found)
    except (ValueError, rtc.SimulationError) as error:
        print(f"network_samples: error: {error}", file=sys.stderr)
        return 1
    print(f"Mismatch of the {kit.name} timing networks over {args.samples} seeds at the typical corner")
    print(f"{'':<4} {'sampled %':>10} {'estimate %':>11} {'ratio':>6}")
    for label, (sampled, estimate) in results.items():
        print(f"{label:<4} {sampled:>10.4f} {estimate:>11.4f} {sampled / estimate:>6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
