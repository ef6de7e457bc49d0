import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))

from hadtick.check import CheckError, klayout_lvs  # noqa: E402
from hadtick.kit import sg13g2 as kit  # noqa: E402

cases = root / "tests" / "cases"
cell = "lvs_pair"
netlists = {
    "pair": cases / "klayout_lvs_pair.spice",
    "fewer": cases / "klayout_lvs_pair_fewer.spice",
    "long": cases / "klayout_lvs_pair_long.spice",
}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    assert shutil.which("klayout"), "klayout is not installed"
    path = tmp_path_factory.mktemp("gds") / f"{cell}.gds"
    run = subprocess.run(["klayout", "-zz", "-rd", f"out={path}", "-r", str(cases / "klayout_lvs_pair.py")],
                         capture_output=True, text=True, env={**os.environ, **kit.environment})
    assert run.returncode == 0 and path.is_file(), run.stdout + run.stderr
    return path


# The three real runs, two at a time
@pytest.fixture(scope="module")
def outcomes(gds, tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")

    def one(name):
        return name, klayout_lvs.run_cell(cell, gds, netlists[name], folder / name)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return {name: (outcome, folder / name) for name, outcome in pool.map(one, netlists)}


def test_matching_pair(outcomes):
    outcome, folder = outcomes["pair"]
    assert outcome.match, outcome.text
    assert outcome.line() == f"{cell}: match"
    assert (folder / f"{cell}.lvsdb").is_file()


def test_one_unit_fewer_fails(outcomes):
    outcome, folder = outcomes["fewer"]
    assert not outcome.match
    assert outcome.text == f"MISMATCH (see {folder / cell}.lvsdb)"


def test_one_unit_twice_as_long_fails(outcomes):
    outcome, _ = outcomes["long"]
    assert not outcome.match
    assert outcome.text.startswith("MISMATCH")


def test_missing_layout(tmp_path):
    outcome = klayout_lvs.run_cell(cell, tmp_path / "none.gds", netlists["pair"], tmp_path / "run")
    assert not outcome.match and "no layout" in outcome.text


def test_missing_netlist(gds, tmp_path):
    outcome = klayout_lvs.run_cell(cell, gds, tmp_path / "none.spice", tmp_path / "run")
    assert not outcome.match and "no netlist" in outcome.text


def test_crash_without_summary(gds, tmp_path):
    deck = tmp_path / "run_lvs.py"
    deck.write_text("import sys\nsys.exit(1)\n")
    outcome = klayout_lvs.run_cell(cell, gds, netlists["pair"], tmp_path / "run", deck)
    assert not outcome.match
    assert "exited 1 without a summary" in outcome.text


def test_crash_after_summary(outcomes, gds, tmp_path):
    # A deck that writes a PASS summary and then exits 1
    summary = next(outcomes["pair"][1].glob("lvs_run_*.log"))
    deck = tmp_path / "run_lvs.py"
    deck.write_text("import shutil, sys\n"
                    "folder = [a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir=')][0]\n"
                    f"shutil.copy({str(summary)!r}, folder)\n"
                    "sys.exit(1)\n")
    outcome = klayout_lvs.run_cell(cell, gds, netlists["pair"], tmp_path / "run", deck)
    assert not outcome.match
    assert "exited 1, status PASS" in outcome.text


def test_run_folder_is_emptied(gds, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "lvs_run_old.log").write_text("left over\n")
    deck = tmp_path / "run_lvs.py"
    deck.write_text("")
    outcome = klayout_lvs.run_cell(cell, gds, netlists["pair"], folder, deck)
    assert not (folder / "lvs_run_old.log").exists()
    assert "exited 0 without a summary" in outcome.text


# Judging a copy of the matching run with one file spoiled
@pytest.fixture
def passed(outcomes, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(outcomes["pair"][1], folder)
    return folder


def test_copy_still_matches(passed):
    assert klayout_lvs.judge(cell, passed, cell, 0).match


def test_truncated_report(passed):
    report = passed / f"{cell}.lvsdb"
    report.write_text(report.read_text()[:300])
    with pytest.raises(CheckError, match="can't read the report"):
        klayout_lvs.judge(cell, passed, cell, 0)


def test_garbled_report(passed):
    (passed / f"{cell}.lvsdb").write_text("garbage\n")
    with pytest.raises(CheckError, match="holds no comparison"):
        klayout_lvs.judge(cell, passed, cell, 0)


def test_missing_report(passed):
    (passed / f"{cell}.lvsdb").unlink()
    with pytest.raises(CheckError, match="no report"):
        klayout_lvs.judge(cell, passed, cell, 0)


def test_report_of_a_mismatch_under_a_pass_summary(outcomes, passed):
    shutil.copy(outcomes["fewer"][1] / f"{cell}.lvsdb", passed)
    with pytest.raises(CheckError, match="the report"):
        klayout_lvs.judge(cell, passed, cell, 0)


def test_layout_log_without_the_match(passed):
    log = passed / f"{cell}.log"
    log.write_text(log.read_text().replace("Congratulations! Netlists match.", ""))
    with pytest.raises(CheckError, match="says PASS but"):
        klayout_lvs.judge(cell, passed, cell, 0)


def summary_log(folder):
    return next(folder.glob("lvs_run_*.log"))


def test_truncated_summary(passed):
    log = summary_log(passed)
    lines = log.read_text().splitlines()
    status = next(index for index, line in enumerate(lines) if "| Status " in line)
    log.write_text("\n".join(lines[:status + 3]) + "\n")
    with pytest.raises(CheckError, match="cut short"):
        klayout_lvs.judge(cell, passed, cell, 0)


def test_unparsed_summary_line(passed):
    log = summary_log(passed)
    text = log.read_text()
    line = next(line for line in text.splitlines() if "| Mode " in line)
    log.write_text(text.replace(line, line.rsplit("|", 1)[0]))
    with pytest.raises(CheckError, match="can't parse the summary line"):
        klayout_lvs.judge(cell, passed, cell, 0)


def test_unknown_status(passed):
    log = summary_log(passed)
    text = log.read_text()
    line = next(line for line in text.splitlines() if "| Status " in line)
    log.write_text(text.replace(line, line.replace("PASS   ", "UNKNOWN")))
    with pytest.raises(CheckError, match="status is 'UNKNOWN'"):
        klayout_lvs.judge(cell, passed, cell, 0)


def test_summary_missing(passed):
    summary_log(passed).unlink()
    with pytest.raises(CheckError, match="without a summary"):
        klayout_lvs.judge(cell, passed, cell, 0)


def test_summary_of_another_cell(passed):
    with pytest.raises(CheckError, match="not other"):
        klayout_lvs.judge("other", passed, cell, 0)


# The netlist in the deck's form
def test_kit_devices_become_device_lines():
    text = ("* title\n.subckt top A B VSS\nXR1 A M VSS rppd w=1e-6 l=10e-6 m=1 b=0\n"
            "XM1 A B VSS VSS sg13_lv_nmos w=1e-6\n+ l=0.13e-6 ng=1 m=1\n"
            "XC1 A B cap_cmim w=5e-6 l=5e-6 m=1\nXR2 M B VSS RHIGH w=1e-6 l=10e-6 m=1 b=0\n.ends\n")
    lines = klayout_lvs.deck_form(text).splitlines()
    assert "RXR1 A M VSS rppd w=1e-6 l=10e-6 m=1 b=0" in lines
    assert "MXM1 A B VSS VSS sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1" in lines
    assert "CXC1 A B cap_cmim w=5e-6 l=5e-6 m=1" in lines
    assert "RXR2 M B VSS RHIGH w=1e-6 l=10e-6 m=1 b=0" in lines


def test_own_subcircuit_call_is_kept():
    text = ".subckt unit A B\n.ends\n.subckt top A B\nX1 A B unit\n.ends\n"
    assert "X1 A B unit" in klayout_lvs.deck_form(text).splitlines()


def test_undefined_subcircuit_call_is_refused():
    with pytest.raises(CheckError, match="neither"):
        klayout_lvs.deck_form(".subckt top A B VSS\nXT1 A VSS ptap1 R=10 w=1e-6 l=1e-6\n.ends\n")


def test_unreadable_instance_line_is_refused():
    with pytest.raises(CheckError, match="can't read"):
        klayout_lvs.deck_form(".subckt top A\nX1\n.ends\n")


# The command line
def test_main_fails_on_a_missing_cell(tmp_path, capsys):
    code = klayout_lvs.main(["absent", "--gds", str(tmp_path / "{cell}.gds"),
                             "--netlist", str(tmp_path / "{cell}.spice"), "--out", str(tmp_path / "runs")])
    assert code == 1
    assert capsys.readouterr().out == f"absent: FAILED (no layout {tmp_path / 'absent.gds'})\n"


def test_main_prints_one_line_a_cell(monkeypatch, capsys):
    def fake(name, gds, netlist, folder, deck):
        return klayout_lvs.Outcome(name, name != "bad", "match" if name != "bad" else "MISMATCH (see x)")

    monkeypatch.setattr(klayout_lvs, "run_cell", fake)
    assert klayout_lvs.main(["good", "bad", "--jobs", "2"]) == 1
    assert capsys.readouterr().out == "good: match\nbad: MISMATCH (see x)\n"
    assert klayout_lvs.main(["good"]) == 0


def test_main_refuses_three_jobs(capsys):
    assert klayout_lvs.main(["x", "--jobs", "3"]) == 2


def test_make_target_refuses_another_kit():
    run = subprocess.run(["make", "-s", "lvs-klayout", "KIT=nokit"], cwd=root, capture_output=True, text=True)
    assert run.returncode != 0
    assert "SG13G2 deck only" in run.stderr
