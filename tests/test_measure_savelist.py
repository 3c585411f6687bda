# Node list for the stress measure

import pytest

from conftest import CASES
from measure import savelist


def saved(path):
    return [line.split("(", 1)[1].rstrip(")") for line in path.read_text().splitlines() if line.startswith(".save v(")]


def test_every_device_node_is_saved(tmp_path):
    print("savelist: hierarchy deck")
    output = tmp_path / "save.spice"
    assert savelist.main([str(CASES / "hierarchy.sp"), str(output), "--cells"]) == 0
    nodes = saved(output)

    # inner nodes of a block and of a standard cell, and a port mapped to its net
    assert "xdut.xcore.mid" in nodes
    assert "xdut.xseq.x_2_.a_27_47#" in nodes
    assert "xdut.dp" in nodes
    assert "xdut.xcore.dp" not in nodes
    assert "0" not in nodes and "xdut.vss" not in nodes
    assert any(line.startswith(".save i(vclk)") for line in output.read_text().splitlines())


def test_missing_deck_fails(tmp_path):
    print("savelist: missing deck")
    assert savelist.main([str(tmp_path / "absent.sp"), str(tmp_path / "save.spice"), "--cells"]) == 1


def test_deck_without_devices_fails(tmp_path):
    print("savelist: deck with no device")
    deck = tmp_path / "empty.sp"
    deck.write_text("Empty\nr1 a 0 1k\nv1 a 0 1\n.end\n")
    assert savelist.main([str(deck), str(tmp_path / "save.spice"), "--cells"]) == 1
