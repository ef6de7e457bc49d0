import sys
from collections import Counter
from pathlib import Path

import pytest

from hadtick import schematic

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import xschem_netlist  # noqa: E402

root = Path(__file__).resolve().parent.parent
xhigh = "res_xhigh_po_2p85"
high = "res_high_po_0p69"
series = "res_high_po_1p41"
default_strings = {
    "R": [[("xhigh", 2), ("high", 10)], [("high_series", 3)]],
    "T": [[("xhigh", 9), ("high", 1)], [("high_series", 5)]],
}


def string_text(strings):
    lines = []
    for name, segments in strings.items():
        text = ", ".join("[" + ", ".join(f'{{unit = "{unit}", count = {count}}}' for unit, count in branches) + "]"
                         for branches in segments)
        lines.append(f"{name} = [{text}]")
    return "\n".join(lines)


def sizing_text(strings=None, rows=2, dummy="xhigh", xhigh_device=f"sky130_fd_pr__{xhigh}"):
    return f"""kit = "sky130"
h = 0.75

[unit.xhigh]
kind = "res_xhigh_po"
device = "{xhigh_device}"
w = 2.85
l = 20.0
tc = "negative"

[unit.high]
kind = "res_high_po"
device = "sky130_fd_pr__{high}"
w = 0.69
l = 12.5
tc = "positive"

[unit.high_series]
kind = "res_high_po"
device = "sky130_fd_pr__{series}"
w = 1.41
l = 16.0
tc = "positive"

[string]
{string_text(strings or default_strings)}

[array]
rows = {rows}
dummy = "{dummy}"
"""


def write_sizing(folder, **values):
    path = folder / "resmix.toml"
    path.write_text(sizing_text(**values))
    return path


def network(devices, start, end):
    """The segments from net start to net end, each its branches as (model, count) in order of
    model, and the nets between the segments. A segment ends where the nets branch or at a net
    named as a node, so that a series mix shows its segments too. Every device must lie in
    exactly one branch."""
    attached = {}
    for index, device in enumerate(devices):
        for net in device["terminals"]:
            attached.setdefault(net, []).append(index)
    stops = {net for net, members in attached.items()
             if len(members) != 2 or net in (start, end) or "_node" in net}

    # Chains of devices between stop nets
    chains = []
    seen = set()
    for net in sorted(stops):
        for index in attached.get(net, []):
            if index in seen:
                continue
            models, here, current = [], net, index
            while True:
                seen.add(current)
                models.append(devices[current]["model"])
                first, second = devices[current]["terminals"]
                here = second if first == here else first
                if here in stops:
                    break
                current = next(other for other in attached[here] if other != current)
            chains.append((net, here, models))
    assert len(seen) == len(devices), "some devices lie on no branch between the string's nets"

    segments, nodes, node = [], [start], start
    remaining = list(chains)
    while node != end:
        leaving = [chain for chain in remaining if node in chain[:2]]
        assert leaving, f"net {node} does not continue"
        following = {chain[1] if chain[0] == node else chain[0] for chain in leaving}
        assert len(following) == 1, f"the branches from {node} end on {following}"
        for chain in leaving:
            remaining.remove(chain)
            assert len(set(chain[2])) == 1, f"a branch of {node} mixes {set(chain[2])}"
        segments.append(sorted((chain[2][0], len(chain[2])) for chain in leaving))
        node = following.pop()
        nodes.append(node)
    assert remaining == []
    return segments, nodes


def expected(strings, models):
    return {name: [sorted((models[unit], count) for unit, count in branches) for branches in segments]
            for name, segments in strings.items()}


sky130_models = {"xhigh": xhigh, "high": high, "high_series": series}


def assert_networks(devices, strings=None, models=None):
    """Both strings have exactly the declared segments, with nodes r_node1 and t_node1 between them."""
    want = expected(strings or default_strings, models or sky130_models)
    for name, prefix in (("R", "RR"), ("T", "RT")):
        members = [device for device in devices if device["name"].startswith(prefix)]
        segments, nodes = network(members, f"{name}P", f"{name}N")
        assert segments == want[name]
        assert nodes == [f"{name}P", *(f"{name.lower()}_node{k}" for k in range(1, len(segments))), f"{name}N"]


def sheet_devices(sheet):
    return [{"name": instance.name, "model": instance.attributes["model"],
             "length": float(instance.attributes["L"]),
             "terminals": (instance.nets["P"], instance.nets["M"]), "body": instance.nets["B"]}
            for instance in sheet.devices()]


def test_units_dummies_and_network(tmp_path):
    sheet = schematic.generate("sky130", "resarray_timing", write_sizing(tmp_path), tmp_path)
    devices = sheet_devices(sheet)

    strings = [device for device in devices if device["name"].startswith(("RR", "RT"))]
    dummies = [device for device in devices if device["name"].startswith("RD")]
    assert len(devices) == 2 + 10 + 3 + 9 + 1 + 5 + 4
    assert Counter((device["name"][:2], device["model"]) for device in strings) == {
        ("RR", xhigh): 2, ("RR", high): 10, ("RR", series): 3, ("RT", xhigh): 9, ("RT", high): 1,
        ("RT", series): 5}
    assert all(device["body"] == "VSS" for device in devices)

    assert len(dummies) == 4
    assert {device["model"] for device in dummies} == {xhigh}
    assert all(device["terminals"] == ("VSS", "VSS") for device in dummies)

    assert_networks(strings)
    assert {device["length"] for device in devices if device["model"] == high} == {12.5}
    assert {device["length"] for device in devices if device["model"] == series} == {16.0}


def test_series_mix_and_three_segments(tmp_path):
    strings = {"R": [[("xhigh", 4)], [("high", 12)], [("high_series", 2)]],
               "T": [[("high_series", 2)], [("xhigh", 3), ("high", 9)]]}
    sheet = schematic.generate("sky130", "resarray_timing", write_sizing(tmp_path, strings=strings), tmp_path)
    assert_networks(sheet_devices(sheet), strings)


def test_files_carry_the_note_and_port_order(tmp_path):
    schematic.generate("sky130", "resarray_timing", write_sizing(tmp_path), tmp_path)
    note = "Generated by python3 -m hadtick.schematic --kit sky130 resarray_timing"
    for suffix in (".sch", ".sym"):
        lines = (tmp_path / f"resarray_timing{suffix}").read_text().splitlines()
        assert lines[0].startswith("v {xschem version=")
        assert note in lines[1]
    symbol = (tmp_path / "resarray_timing.sym").read_text()
    assert "type=subcircuit" in symbol
    pins = [line.split("name=")[1].split()[0] for line in symbol.splitlines() if line.startswith("B 5")]
    assert pins == ["RP", "RN", "TP", "TN", "VSS"]


def test_committed_schematic_matches_the_sizing(tmp_path):
    schematic.generate("sky130", "resarray_timing", folder=tmp_path)
    for suffix in (".sch", ".sym"):
        committed = root / "xschem" / "sky130" / f"resarray_timing{suffix}"
        assert (tmp_path / committed.name).read_text() == committed.read_text(), \
            f"{committed} is stale, run python3 -m hadtick.schematic --kit sky130 resarray_timing"


@pytest.mark.parametrize("string, segment, branch", [("R", 0, 0), ("R", 0, 1), ("R", 1, 0), ("T", 1, 0)])
@pytest.mark.parametrize("count", [0, -1, 2.5, '"ten"', "true"])
def test_bad_counts_raise(tmp_path, string, segment, branch, count):
    strings = {name: [list(branches) for branches in segments] for name, segments in default_strings.items()}
    unit = strings[string][segment][branch][0]
    strings[string][segment][branch] = (unit, count)
    path = write_sizing(tmp_path, strings=strings)
    output = tmp_path / "out"
    with pytest.raises(ValueError, match=f"string {string}: segment {segment} needs at least one {unit} unit"):
        schematic.generate("sky130", "resarray_timing", path, output)
    assert not output.exists()


def test_zero_rows_raise(tmp_path):
    with pytest.raises(ValueError, match="rows"):
        schematic.generate("sky130", "resarray_timing", write_sizing(tmp_path, rows=0), tmp_path / "out")


def test_one_unit_is_enough(tmp_path):
    strings = {"R": [[("xhigh", 1)], [("high", 1)]], "T": [[("xhigh", 1)], [("high", 1)]]}
    path = write_sizing(tmp_path, strings=strings, rows=1)
    assert len(schematic.generate("sky130", "resarray_timing", path, tmp_path).devices()) == 6


@pytest.mark.parametrize("strings, message", [
    ({**default_strings, "S": [[("xhigh", 2)]]}, "strings S are not drawn"),
    ({"R": default_strings["R"]}, "string T is missing"),
    ({**default_strings, "R": []}, "string R must list its segments"),
    ({**default_strings, "R": [[("xhigh", 2), ("high", 10)], []]}, "segment 1 must list its branches"),
    ({**default_strings, "R": [[("xhigh", 2), ("poly", 10)]]}, "unit 'poly', which is not a unit type"),
    ({**default_strings, "R": [[("xhigh", 2), ("high", 10)], [("high", 3)]]}, "high in two branches"),
    ({**default_strings, "T": [[("xhigh", 2), ("xhigh", 10)]]}, "xhigh in two branches"),
])
def test_bad_networks_raise(tmp_path, strings, message):
    path = write_sizing(tmp_path, strings=strings)
    output = tmp_path / "out"
    with pytest.raises(ValueError, match=message):
        schematic.generate("sky130", "resarray_timing", path, output)
    assert not output.exists()


@pytest.mark.parametrize("text", [
    "[string\nR = 4\n",
    "kit = \"sky130\"\n[string]\nR = 4\n",
    sizing_text().replace('count = 10', 'count = 10, w = 1'),
    sizing_text().replace('T = [[', 'T = [4, ['),
    sizing_text().replace("[string]\n", "[string]\nR = 4\n[x]\n"),
    sizing_text().replace("l = 12.5", "l = -12.5"),
    sizing_text().replace("w = 1.41\n", ""),
    sizing_text(dummy="poly"),
    sizing_text(xhigh_device=f"sky130_fd_pr__{xhigh.replace('2p85', '1p41')}"),
    sizing_text(xhigh_device="sky130_fd_pr__res_xhigh_po_2p85_nothing"),
    sizing_text().replace('kit = "sky130"', 'kit = "nokit"'),
    sizing_text().replace('tc = "negative"', 'tc = "positive"'),
    sizing_text().replace("[string]\n", "[count]\nr_xhigh = 2\n\n[string]\n"),
])
def test_garbled_sizing_raises(tmp_path, text):
    path = tmp_path / "resmix.toml"
    path.write_text(text)
    output = tmp_path / "out"
    with pytest.raises(ValueError):
        schematic.generate("sky130", "resarray_timing", path, output)
    assert not output.exists()


def test_old_count_table_is_refused(tmp_path):
    with pytest.raises(ValueError, match=r"\[count\] table gave way to \[string\]"):
        schematic.generate("sg13g2", "resarray_timing", root / "tests" / "cases" / "sg13g2_resmix.toml",
                           tmp_path / "out")


def test_missing_sizing_raises(tmp_path):
    with pytest.raises(ValueError, match="no such sizing file"):
        schematic.generate("sky130", "resarray_timing", tmp_path / "absent.toml", tmp_path / "out")


def test_unknown_kit_and_cell_raise(tmp_path):
    path = write_sizing(tmp_path)
    with pytest.raises(ValueError, match="nokit"):
        schematic.generate("nokit", "resarray_timing", path, tmp_path / "out")
    with pytest.raises(ValueError, match="comparator"):
        schematic.generate("sky130", "comparator", path, tmp_path / "out")
    assert not (tmp_path / "out").exists()
    assert schematic.main(["--kit", "nokit", "--sizing", str(path), "--output", str(tmp_path / "out"),
                           "resarray_timing"]) == 1


def parse_netlist(text):
    """The .subckt line and the units of an xschem netlist, failing on any other line."""
    header = None
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            assert header is None
            header = fields[1:]
        elif fields[0].lower() == ".ends":
            pass
        elif fields[0].startswith("X") and len(fields) == 8:
            # The kit's symbols list their pins as M, P, B.
            parameters = dict(field.split("=") for field in fields[5:])
            devices.append({"name": fields[0][1:], "model": fields[4].removeprefix("sky130_fd_pr__"),
                            "length": float(parameters["L"]),
                            "terminals": (fields[2], fields[1]), "body": fields[3]})
        else:
            raise AssertionError(f"unparsed netlist line: {line}")
    return header, devices


def test_xschem_netlist(tmp_path):
    schematic.generate("sky130", "resarray_timing", write_sizing(tmp_path), tmp_path)
    path = xschem_netlist.netlist(tmp_path / "resarray_timing.sch", tmp_path / "netlist")

    header, devices = parse_netlist(path.read_text())
    assert header == ["resarray_timing", "RP", "RN", "TP", "TN", "VSS"]
    assert len(devices) == 34
    assert all(device["body"] == "VSS" for device in devices)
    assert {device["length"] for device in devices if device["model"] == xhigh} == {20.0}

    dummies = [device for device in devices if device["name"].startswith("RD")]
    assert [device["terminals"] for device in dummies] == [("VSS", "VSS")] * 4
    assert {device["model"] for device in dummies} == {xhigh}

    assert_networks([device for device in devices if device not in dummies])


# SG13G2, from the stand-in resistor network

standin = root / "tests" / "cases" / "sg13g2_resmix_network.toml"
sg13g2_models = {"rhigh": "rhigh", "rppd": "rppd", "rppd_series": "rppd"}
standin_strings = {
    "R": [[("rhigh", 4), ("rppd", 8)], [("rppd_series", 72)]],
    "T": [[("rhigh", 3), ("rppd", 6)], [("rppd_series", 54)]],
}


def sg13g2_text(units=None, strings=None, dummy="rppd", kit="sg13g2"):
    units = units if units is not None else [
        ("rhigh", "rhigh", 1.0, 20.0, '"negative"'),
        ("rppd", "rppd", 2.0, 10.0, '"positive"'),
    ]
    strings = strings if strings is not None else {"R": [[("rhigh", 2)], [("rppd", 10)]],
                                                   "T": [[("rhigh", 9)], [("rppd", 1)]]}
    lines = [f'kit = "{kit}"']
    for name, kind, width, length, tc in units:
        lines += [f"[unit.{name}]", f'kind = "{kind}"', f'device = "{kind}"', f"w = {width}", f"l = {length}"]
        if tc is not None:
            lines.append(f"tc = {tc}")
    lines += ["[string]", string_text(strings)]
    lines += ["[array]", "rows = 2", f'dummy = "{dummy}"']
    return "\n".join(lines) + "\n"


def sg13g2_devices(sheet):
    return [{"name": instance.name, "model": instance.attributes["model"],
             "w": instance.attributes["w"], "l": instance.attributes["l"], "body": instance.attributes["body"],
             "terminals": (instance.nets["P"], instance.nets["M"])}
            for instance in sheet.devices()]


def test_sg13g2_sheet_from_the_standin(tmp_path):
    sheet = schematic.generate("sg13g2", "resarray_timing", standin, tmp_path)
    devices = sg13g2_devices(sheet)
    strings = [device for device in devices if not device["name"].startswith("RD")]
    dummies = [device for device in devices if device["name"].startswith("RD")]

    assert len(devices) == 4 + 8 + 72 + 3 + 6 + 54 + 6
    assert Counter((device["name"][:2], device["model"]) for device in strings) == {
        ("RR", "rhigh"): 4, ("RR", "rppd"): 80, ("RT", "rhigh"): 3, ("RT", "rppd"): 60}
    sizes = {device["model"]: (device["w"], device["l"]) for device in devices}
    assert sizes == {"rhigh": ("3e-6", "12.3e-6"), "rppd": ("1.2e-6", "19.2e-6")}
    assert {device["body"] for device in devices} == {"VSS"}
    assert {instance.nets["B"] for instance in sheet.devices()} == {"VSS"}
    assert [device["terminals"] for device in dummies] == [("VSS", "VSS")] * 6
    assert {device["model"] for device in dummies} == {"rppd"}
    assert_networks(strings, standin_strings, sg13g2_models)

    # The kit's symbols have no body pin, so no label stands where a SKY130 body pin would be
    text = (tmp_path / "resarray_timing.sch").read_text()
    assert "sg13g2_pr/rhigh.sym" in text and "sky130" not in text
    symbol = (tmp_path / "resarray_timing.sym").read_text()
    pins = [line.split("name=")[1].split()[0] for line in symbol.splitlines() if line.startswith("B 5")]
    assert pins == ["RP", "RN", "TP", "TN", "VSS"]


def test_committed_sg13g2_schematic_matches_its_table(tmp_path):
    committed = root / "xschem" / "sg13g2" / "resarray_timing.sch"
    note = committed.read_text().splitlines()[1]
    sizing = note.split("--sizing ")[1].split(",")[0] if "--sizing " in note else None
    schematic.generate("sg13g2", "resarray_timing", sizing and root / sizing, tmp_path)
    for suffix in (".sch", ".sym"):
        path = committed.with_suffix(suffix)
        assert (tmp_path / path.name).read_text() == path.read_text(), f"{path} is stale, regenerate it"


def parse_sg13g2_netlist(text):
    """The .subckt line and the units of an SG13G2 xschem netlist, failing on any other line."""
    header = None
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            assert header is None
            header = fields[1:]
        elif fields[0].lower() == ".ends":
            pass
        elif fields[0].startswith("X") and len(fields) == 9:
            # P, M, then the body from the instance's body attribute
            parameters = dict(field.split("=") for field in fields[5:])
            devices.append({"name": fields[0][1:], "model": fields[4], "w": parameters["w"], "l": parameters["l"],
                            "m": parameters["m"], "b": parameters["b"],
                            "terminals": (fields[1], fields[2]), "body": fields[3]})
        else:
            raise AssertionError(f"unparsed netlist line: {line}")
    return header, devices


def test_sg13g2_xschem_netlist(tmp_path):
    schematic.generate("sg13g2", "resarray_timing", standin, tmp_path)
    path = xschem_netlist.netlist(tmp_path / "resarray_timing.sch", tmp_path / "netlist", kit="sg13g2")

    header, devices = parse_sg13g2_netlist(path.read_text())
    assert header == ["resarray_timing", "RP", "RN", "TP", "TN", "VSS"]
    assert len(devices) == 153
    assert {device["body"] for device in devices} == {"VSS"}
    assert {(device["model"], device["w"], device["l"], device["m"], device["b"]) for device in devices} == {
        ("rhigh", "3e-6", "12.3e-6", "1", "0"), ("rppd", "1.2e-6", "19.2e-6", "1", "0")}
    dummies = [device for device in devices if device["name"].startswith("RD")]
    assert [device["terminals"] for device in dummies] == [("VSS", "VSS")] * 6
    assert_networks([device for device in devices if device not in dummies], standin_strings, sg13g2_models)


def test_segments_follow_the_file_not_the_coefficient_sign(tmp_path):
    # Positive units first, and a third unit type of positive tc in parallel with the negative one
    units = [("rppd", "rppd", 2.0, 10.0, '"positive"'), ("rsil", "rsil", 1.0, 5.0, '"positive"'),
             ("rhigh", "rhigh", 1.0, 20.0, '"negative"')]
    strings = {"R": [[("rppd", 3)], [("rsil", 2), ("rhigh", 1)]], "T": [[("rppd", 1)], [("rsil", 1), ("rhigh", 2)]]}
    path = tmp_path / "resmix.toml"
    path.write_text(sg13g2_text(units, strings, dummy="rsil"))
    devices = sg13g2_devices(schematic.generate("sg13g2", "resarray_timing", path, tmp_path))
    strings_found = [device for device in devices if not device["name"].startswith("RD")]
    assert_networks(strings_found, strings, {"rppd": "rppd", "rsil": "rsil", "rhigh": "rhigh"})
    assert {device["model"] for device in devices if device["name"].startswith("RD")} == {"rsil"}


@pytest.mark.parametrize("tc", [None, '"zero"', '""', "1", '"positive"'])
def test_unit_without_a_known_tc_raises(tmp_path, tc):
    # The last case gives rhigh a sign that contradicts the kit, and leaves no negative unit
    units = [("rhigh", "rhigh", 1.0, 20.0, tc), ("rppd", "rppd", 2.0, 10.0, '"positive"')]
    path = tmp_path / "resmix.toml"
    path.write_text(sg13g2_text(units))
    output = tmp_path / "out"
    with pytest.raises(ValueError, match="tc"):
        schematic.generate("sg13g2", "resarray_timing", path, output)
    assert not output.exists()


def test_tc_against_the_kit_raises(tmp_path):
    units = [("rhigh", "rhigh", 1.0, 20.0, '"positive"'), ("rppd", "rppd", 2.0, 10.0, '"negative"')]
    path = tmp_path / "resmix.toml"
    path.write_text(sg13g2_text(units))
    with pytest.raises(ValueError, match="unit.rhigh: rhigh has a negative tc"):
        schematic.generate("sg13g2", "resarray_timing", path, tmp_path / "out")


@pytest.mark.parametrize("units", [
    [("rhigh", "rhigh", 0.45, 20.0, '"negative"'), ("rppd", "rppd", 2.0, 10.0, '"positive"')],
    [("rhigh", "rhigh", 1.0, 0.9, '"negative"'), ("rppd", "rppd", 2.0, 10.0, '"positive"')],
    [("rhigh", "rhigh", 1.0, 20.0, '"negative"'), ("rppd", "rppd", 2.001, 10.0, '"positive"')],
    [("rhigh", "npn13G2", 1.0, 20.0, '"negative"'), ("rppd", "rppd", 2.0, 10.0, '"positive"')],
])
def test_sg13g2_unit_off_the_kit_raises(tmp_path, units):
    path = tmp_path / "resmix.toml"
    path.write_text(sg13g2_text(units))
    output = tmp_path / "out"
    with pytest.raises(ValueError):
        schematic.generate("sg13g2", "resarray_timing", path, output)
    assert not output.exists()


def test_sg13g2_device_must_match_its_kind(tmp_path):
    path = tmp_path / "resmix.toml"
    path.write_text(sg13g2_text().replace('device = "rhigh"', 'device = "rppd"'))
    with pytest.raises(ValueError, match="unit.rhigh"):
        schematic.generate("sg13g2", "resarray_timing", path, tmp_path / "out")


def test_nokit_raises_for_the_sg13g2_table(tmp_path):
    output = tmp_path / "out"
    with pytest.raises(ValueError, match="nokit"):
        schematic.generate("nokit", "resarray_timing", standin, output)
    path = tmp_path / "resmix.toml"
    path.write_text(sg13g2_text(kit="nokit"))
    with pytest.raises(ValueError, match="nokit"):
        schematic.generate("sg13g2", "resarray_timing", path, output)
    with pytest.raises(ValueError, match="sg13g2"):
        schematic.generate("sky130", "resarray_timing", standin, output)
    assert not output.exists()
    assert schematic.main(["--kit", "nokit", "--sizing", str(standin), "--output", str(output),
                           "resarray_timing"]) == 1


def test_other_sg13g2_sheets_are_refused():
    from hadtick.block import caparray_timing as caparray, diffpair_cmp as diffpair, mirror_tree as mirror
    from hadtick.block import switch_cells as switch

    sizing = root / "hadtick" / "sizing"
    refused = "is not drawn for kit 'sg13g2'"
    with pytest.raises(ValueError, match=refused):
        schematic.switch_sheet("sg13g2", "switch_twin", switch.read_params(sizing / "sky130_switch.toml"))
    with pytest.raises(ValueError, match=refused):
        schematic.caparray_timing("sg13g2", caparray.read_params(sizing / "sky130_caparray.toml"))
    with pytest.raises(ValueError, match=refused):
        schematic.diffpair_sheet("sg13g2", diffpair.read_params(sizing / "sky130_diffpair.toml"))
    with pytest.raises(ValueError, match=refused):
        schematic.mirror_sheet("sg13g2", mirror.read_params(sizing / "sky130_mirror.toml"))
