from pathlib import Path

import pytest

from hadtick import kit as kits
from hadtick.sizing import network_samples

root = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_network_sigma_against_its_estimate(tmp_path, name):
    """40 fixed seeds put sigma within some 11 % of its true value, so a ratio outside 0.7 to 1.4
    means the sensitivity estimate, not the draw, is off. SG13G2's mismatch section draws every
    unit about a mean of one standard deviation, which shifts T but leaves its spread."""
    kit = kits.load(name)
    table_kit, units, strings = network_samples.read_table(root / "hadtick" / "sizing" / f"{name}_resmix.toml")
    assert table_kit == name
    found = network_samples.run_samples(kit, units, strings, tmp_path)
    assert len(found) == network_samples.samples
    figures = network_samples.figures(kit, units, strings, found)
    for label in ("T", "R", "h"):
        sampled, estimate = figures[label]
        assert 0.7 <= sampled / estimate <= 1.4, label


def test_deck_follows_the_table():
    kit = kits.load("sky130")
    _, units, strings = network_samples.read_table(root / "hadtick" / "sizing" / "sky130_resmix.toml")
    deck = network_samples.deck(kit, units, strings, 7)
    assert ".option seed=7" in deck
    for string in ("T", "R"):
        placed = sum(count for segment in strings[string] for _, count in segment)
        lines = [line for line in deck.splitlines() if line.startswith(f"x{string.lower()}")]
        assert len(lines) == placed
    with pytest.raises(ValueError, match="nokit"):
        network_samples.deck(type("Kit", (), {"name": "nokit"})(), units, strings, 1)


@pytest.mark.parametrize("text, message", [
    ('kit = "sky130"\n[unit]\n', "no"),
    ('kit = "sky130"\n[unit\n', "sky130_resmix.toml"),
    ('kit = "sky130"\n[unit.high]\nkind = "res_high_po"\ndevice = "d"\nw = 1.41\nl = 20.0\n'
     '[string]\nT = [[{unit = "high", count = 3}]]\nR = [[{unit = "xhigh", count = 4}]]\n', "unit 'xhigh', which is not a unit type"),
    ('kit = "sky130"\n[unit.high]\nkind = "res_high_po"\ndevice = "d"\nw = 1.41\nl = 20.0\n'
     '[string]\nT = [[{unit = "high", count = 0}]]\nR = [[{unit = "high", count = 4}]]\n', "not 0"),
    ('kit = "sky130"\n[unit.high]\nkind = "res_high_po"\ndevice = "d"\nw = 1.41\nl = 20.0\n'
     '[string]\nT = [[]]\nR = [[{unit = "high", count = 4}]]\n', "segment 0 must list its branches"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "sky130_resmix.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        network_samples.read_table(path)


def test_missing_table_fails(tmp_path, capsys):
    with pytest.raises(ValueError, match="can't read"):
        network_samples.read_table(tmp_path / "absent.toml")
    assert network_samples.main(["--kit", "sky130", "--table", str(tmp_path / "absent.toml")]) == 1
    assert "network_samples: error" in capsys.readouterr().err
