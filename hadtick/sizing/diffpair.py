"""Input offset of the comparator pair: the Pelgrom estimate against mismatch runs of its netlist."""

import argparse
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from hadtick import kit as kits
from hadtick.sizing import headroom, mismatch, models, rtc

folder = Path(__file__).resolve().parent
samples = 40

# 3 sigma of the offset may take 2 % of Vth - V0 (0.26 V)
offset_budget = 0.02 * 0.26


@dataclass(frozen=True)
class Pair:
    model: str
    w: float
    l: float
    units: int


def read_pair(path, kit):
    """Device and units per side from the pair's sizing table."""
    try:
        table = tomllib.loads(Path(path).read_text())
        device, pair = table["device"], table["pair"]
        values = Pair(device["model"], float(device["w"]), float(device["l"]), pair["units"])
    except OSError as error:
        raise ValueError(f"can't read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    except KeyError as error:
        raise ValueError(f"{path} gives no {error.args[0]}") from None
    if table.get("kit") != kit.name:
        raise ValueError(f"{path} is for kit {table.get('kit')!r}, not {kit.name!r}")
    if values.model != kit.pmos_lvt["device"]:
        raise ValueError(f"{path}: model {values.model!r} is not the kit's {kit.pmos_lvt['device']}")
    if not isinstance(values.units, int) or values.units < 1:
        raise ValueError(f"{path}: units = {values.units!r} per side")
    return values


def estimate(kit, pair):
    """Pelgrom sigma of the offset in V, from the kit's own mismatch coefficient."""
    return mismatch.pair_offset_sigma(mismatch.mos_vth_coefficient(kit, pair.model), pair.w, pair.l, pair.units)


def deck(kit, netlist, seed):
    # The same bias and sweep as the sign-off bench, vos = V(INP) - V(INN) at equal drain currents
    return f"""* diffpair_cmp offset, seed {seed}
{models.section(kit, "tt_mm")}.option seed={seed}
.temp 27
.include "{Path(netlist).resolve()}"
Xdut inp inn dp dn s s diffpair_cmp
Itail 0 s {headroom.pair_tail:g}
Vcm cm 0 {headroom.pair_input:g}
Vdiff diff 0 0
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5
Vdp dp 0 {headroom.pair_drain:g}
Vdn dn 0 {headroom.pair_drain:g}
.control
set num_threads=1
dc Vdiff -30m 30m 0.1m
let unbalance = i(Vdp) - i(Vdn)
meas dc vos find v(diff) when unbalance=0
echo "hadtick_vos $&vos"
.endc
.end
"""


def offset(kit, netlist, seed, out):
    """The offset in V of one mismatch sample."""
    run = Path(out) / f"seed_{seed}"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(kits.spiceinit(kit))
    (run / "offset.sp").write_text(deck(kit, netlist, seed))
    result = subprocess.run([rtc.find_ngspice(), "-b", "offset.sp"], cwd=run, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (run / "offset.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise rtc.SimulationError(f"ngspice failed at seed {seed}: {errors[0] if errors else result.returncode}")
    match = re.search(rf"^hadtick_vos ({rtc.value_pattern})\s*$", output, re.MULTILINE)
    if match is None:
        raise rtc.SimulationError(f"no offset at seed {seed}, see {run}")
    return float(match[1])


def offsets(kit, netlist, out, count=samples, jobs=3):
    """Offsets in V for seeds 1 to count."""
    if not Path(netlist).is_file():
        raise ValueError(f"no netlist {netlist}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda seed: offset(kit, netlist, seed, out), range(1, count + 1)))


def report(pair, sigma_estimate, values=None):
    lines = [f"Comparator pair {pair.model} {pair.w:g}/{pair.l:g} um, {pair.units} units per side",
             f"Pelgrom estimate of the offset sigma {1e3 * sigma_estimate:.3f} mV, 3 sigma"
             f" {3e3 * sigma_estimate:.2f} mV against {1e3 * offset_budget:.1f} mV"]
    if values:
        sigma = statistics.stdev(values)
        lines.append(f"Schematic over {len(values)} seeds: sigma {1e3 * sigma:.3f} mV"
                     f" ({sigma / sigma_estimate:.2f} of the estimate), mean {1e3 * statistics.mean(values):+.3f} mV,"
                     f" worst {1e3 * max(values, key=abs):+.3f} mV")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.sizing.diffpair", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--params", help="pair sizing, by default hadtick/sizing/KIT_diffpair.toml")
    parser.add_argument("--netlist", type=Path, help="schematic netlist, by default build/netlist/KIT/diffpair_cmp.spice")
    parser.add_argument("--out", type=Path, default=rtc.default_out / "diffpair", help="run folders")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        pair = read_pair(args.params or folder / f"{kit.name}_diffpair.toml", kit)
        sigma = estimate(kit, pair)
        netlist = args.netlist or rtc.repository / "build" / "netlist" / kit.name / "diffpair_cmp.spice"
        values = offsets(kit, netlist, args.out)
    except (ValueError, rtc.SimulationError) as error:
        print(f"diffpair: error: {error}", file=sys.stderr)
        return 1
    print(report(pair, sigma, values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
