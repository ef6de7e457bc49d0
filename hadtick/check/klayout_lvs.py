"""The kit's KLayout LVS (run_lvs.py, deep mode) on SG13G2 cells, one run folder each."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hadtick.check import CheckError
from hadtick.check.netlist import join_continuations
from hadtick.kit import sg13g2 as kit

gds_pattern = "build/gds/sg13g2/{cell}.gds"
netlist_pattern = "build/netlist/sg13g2/{cell}.spice"
run_root = "build/lvs-klayout"
most_jobs = 2

summary_title = "Important Summary"
log_message = re.compile(r"^\S+ \S+ \| [A-Z]+ *\| (.*)$")
summary_border = re.compile(r"^\+-+\+-+\+$")
summary_row = re.compile(r"^\| (.*?) +\| (.*?) *\|$")
matched = ("Match", "MatchWithWarning")


@dataclass
class Outcome:
    cell: str
    match: bool
    text: str

    def line(self):
        return f"{self.cell}: {self.text}"


def element_letters():
    """The SPICE element letter that the deck's reader wants for each kit device."""
    letters = {model: "R" for model in kit.resistors}
    letters[kit.mim["device"]] = "C"
    letters[kit.nmos["device"]] = "M"
    letters[kit.pmos["device"]] = "M"
    return letters


def deck_form(text, path="schematic"):
    """The xschem netlist with every kit device as a device line rather than a subcircuit call.

    xschem writes the IHP devices with spiceprefix X (XR1 A M VSS rppd ...), and the deck's
    reader takes an X line as a call of an undefined subcircuit, which simplify then drops, so
    we rename XR1 to RXR1 (device XR1 in the report). A call of a subcircuit that the netlist
    does not define would vanish the same way, so it is refused.
    """
    lines = [line for _, line in join_continuations(text, path)]
    defined = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}
    letters = element_letters()

    written = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            written.append(line)
            continue
        positional = []
        for field in fields:
            if "=" in field:
                break
            positional.append(field)
        if len(positional) < 2:
            raise CheckError(f"can't read the instance line {line!r}")
        model = positional[-1].lower()
        if model in letters:
            written.append(letters[model] + line)
        elif model in defined:
            written.append(line)
        else:
            raise CheckError(f"{fields[0]} calls {model}, which is neither an SG13G2 device nor a subcircuit of the netlist")
    return "\n".join(written) + "\n"


def command(deck, gds, netlist, folder, cell):
    # Series units are kept apart, so that a string of N units does not match one unit N times as long
    return [sys.executable, str(deck), f"--layout={gds}", f"--netlist={netlist}", f"--run_dir={folder}",
            f"--topcell={cell}", "--run_mode=deep", "--no_series_res"]


def read_summary(folder):
    """The rows of run_lvs.py's summary table in its own log, or None if no log has the table."""
    logs = sorted(Path(folder).glob("lvs_run_*.log"))
    if len(logs) > 1:
        raise CheckError(f"{folder} holds {len(logs)} run_lvs.py logs, expected one")
    if not logs:
        return None
    messages = []
    for line in logs[0].read_text(errors="replace").splitlines():
        found = log_message.match(line)
        if found:
            messages.append(found.group(1).rstrip())
    if summary_title not in messages:
        return None

    table = messages[messages.index(summary_title) + 1:]
    if not table or not summary_border.match(table[0]):
        raise CheckError(f"{logs[0]}: the summary has no table after its title")
    rows = {}
    for message in table[1:]:
        if summary_border.match(message):
            break
        row = summary_row.match(message)
        if not row:
            raise CheckError(f"{logs[0]}: can't parse the summary line {message!r}")
        rows[row.group(1)] = row.group(2)
    else:
        raise CheckError(f"{logs[0]}: the summary table is cut short")
    for key in ("Status", "Outcome", "Top Cell"):
        if key not in rows:
            raise CheckError(f"{logs[0]}: the summary has no {key} row")
    return rows


def read_report(path, cell):
    """True when the report pairs the cell with the schematic and every circuit pair matches."""
    if not path.is_file():
        raise CheckError(f"no report {path}")
    report = db.LayoutVsSchematic()
    try:
        report.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"can't read the report {path}: {error}") from None
    pairs = list(report.xref().each_circuit_pair()) if report.xref() else []
    if not pairs:
        raise CheckError(f"the report {path} holds no comparison")
    top = [pair for pair in pairs if pair.first() and pair.first().name == cell]
    if not top or not top[0].second():
        return False
    return all(str(pair.status()) in matched for pair in pairs)


def judge(cell, folder, layout_name, returncode):
    """The outcome of one finished run from the files it wrote."""
    folder = Path(folder)
    rows = read_summary(folder)
    if rows is None:
        raise CheckError(f"run_lvs.py exited {returncode} without a summary (see {folder})")
    if rows["Top Cell"] != cell:
        raise CheckError(f"the summary is for top cell {rows['Top Cell']}, not {cell}")
    report = folder / f"{layout_name}.lvsdb"
    if returncode != 0:
        raise CheckError(f"run_lvs.py exited {returncode}, status {rows['Status']} (see {folder})")

    status = rows["Status"]
    if status == "FAIL":
        evidence = report if report.is_file() else folder / f"{layout_name}.log"
        return Outcome(cell, False, f"MISMATCH (see {evidence})")
    if status != "PASS":
        raise CheckError(f"the summary status is {status!r}, not PASS or FAIL ({rows['Outcome']})")

    layout_log = folder / f"{layout_name}.log"
    if not layout_log.is_file() or "Congratulations! Netlists match." not in layout_log.read_text(errors="replace"):
        raise CheckError(f"the summary says PASS but {layout_log} does not")
    if not read_report(report, cell):
        raise CheckError(f"the summary says PASS but the report {report} does not")
    return Outcome(cell, True, "match")


def run_cell(cell, gds, netlist, folder, deck=kit.run_lvs):
    """Run the deck on one cell in its own emptied folder, and say whether the cell matches."""
    gds, netlist, folder = Path(gds), Path(netlist), Path(folder)
    try:
        if not gds.is_file():
            raise CheckError(f"no layout {gds}")
        if not netlist.is_file():
            raise CheckError(f"no netlist {netlist}")
        if not Path(deck).is_file():
            raise CheckError(f"no run_lvs.py at {deck}")

        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        schematic = folder / f"{cell}.schematic.spice"
        schematic.write_text(deck_form(netlist.read_text(errors="replace"), netlist))

        with open(folder / "run_lvs.out", "w") as console:
            run = subprocess.run(command(deck, gds.resolve(), schematic.resolve(), folder.resolve(), cell),
                                 stdin=subprocess.DEVNULL, stdout=console, stderr=subprocess.STDOUT,
                                 env={**os.environ, **kit.environment})
        return judge(cell, folder, gds.name.split(".")[0], run.returncode)
    except (CheckError, OSError) as error:
        return Outcome(cell, False, f"FAILED ({error})")


def run_cells(cells, gds=gds_pattern, netlist=netlist_pattern, out=run_root, jobs=1, deck=kit.run_lvs):
    if not 1 <= jobs <= most_jobs:
        raise ValueError(f"at most {most_jobs} runs at a time, not {jobs}")

    def one(cell):
        return run_cell(cell, gds.format(cell=cell), netlist.format(cell=cell), Path(out) / cell, deck)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        yield from pool.map(one, cells)


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.check.klayout_lvs", description=__doc__)
    parser.add_argument("cells", nargs="+", help="top cells, each in its own GDS and netlist")
    parser.add_argument("--gds", default=gds_pattern, help="layout path with {cell}")
    parser.add_argument("--netlist", default=netlist_pattern, help="xschem netlist path with {cell}")
    parser.add_argument("--out", default=run_root, help="folder of the run folders")
    parser.add_argument("--jobs", type=int, default=1, help=f"runs at a time, at most {most_jobs}")
    parser.add_argument("--deck", default=str(kit.run_lvs), help="run_lvs.py of the kit")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    if not 1 <= args.jobs <= most_jobs:
        print(f"klayout lvs: at most {most_jobs} runs at a time, not {args.jobs}", file=sys.stderr)
        return 2
    failed = 0
    for outcome in run_cells(args.cells, args.gds, args.netlist, args.out, args.jobs, args.deck):
        print(outcome.line(), flush=True)
        failed += not outcome.match
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
