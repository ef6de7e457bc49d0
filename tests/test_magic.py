import klayout.db as db
import pytest

from hadtick.device.magic import Device, MagicError, generate
from hadtick.kit import load


def test_one_variant_gives_one_centred_gds(tmp_path):
    device = Device("high_1p41_l5", "sky130_fd_pr__res_high_po_1p41", {"l": 5.0, "guard": 0})
    path = generate(load("sky130"), device, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.each_cell()] == ["high_1p41_l5"]
    box = layout.top_cell().dbbox()
    assert abs(box.center().x) < 0.01 and abs(box.center().y) < 0.01
    body = layout.top_cell().dbbox_per_layer(layout.layer(66, 13))
    assert round(body.height(), 3) == 5.0 and round(body.width(), 3) == 1.41


def test_failed_run_names_the_device_and_the_log(tmp_path):
    device = Device("broken", "sky130_fd_pr__res_nothing_here", {"l": 5.0})
    with pytest.raises(MagicError, match=r"broken: .*magic\.log"):
        generate(load("sky130"), device, tmp_path)


def test_missing_magic_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    device = Device("high_1p41_l5", "sky130_fd_pr__res_high_po_1p41", {"l": 5.0})
    with pytest.raises(MagicError, match="high_1p41_l5: magic is not on PATH"):
        generate(load("sky130"), device, tmp_path)
