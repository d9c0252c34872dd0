"""Tests of the macro's area estimate."""
import pytest

from tools.area import AreaError, device_area, expand, subcircuits

NETLIST = """\
* parent and a drawn block
.subckt top a b vss
xblock1 a b vss block
xblock2 b a vss block
xmiddle a b vss middle
.ends top
.subckt middle a b vss
xc a b sky130_fd_pr__cap_mim_m3_1 w=4 l=2
xs a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
+ ad=1 as=1 pd=1 ps=1
.ends middle
.subckt block a b vss
xr a b vss sky130_fd_pr__res_high_po w=1.41 l=9.65
.ends block
"""


@pytest.fixture
def cells(tmp_path):
    (tmp_path / "parts.spice").write_text(NETLIST)
    return subcircuits(tmp_path)


def test_drawn_blocks_stop_the_expansion(cells):
    blocks, devices = expand(cells, "top", {"block"})
    assert blocks == {"block": 2}
    assert [model for model, _ in devices] == ["sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__nfet_01v8"]


def test_schematic_blocks_are_counted_by_device(cells):
    blocks, devices = expand(cells, "top", set())
    assert blocks == {}
    assert sum(model.startswith("sky130_fd_pr__res") for model, _ in devices) == 2


def test_device_rules():
    assert device_area("sky130_fd_pr__cap_mim_m3_1", {"w": "4", "l": "2"}, 30) == ("MIM capacitors", pytest.approx(24))
    # two fingers of 2 um: (4 + 2) x (0.5 + 1), twice over
    assert device_area("sky130_fd_pr__nfet_01v8", {"w": "4", "l": "0.5", "nf": "2"}, 30) == ("transistors", pytest.approx(18))
    assert device_area("sky130_fd_pr__res_high_po", {}, 29.5) == ("resistor segments", 29.5)


def test_unknown_cell_and_garbled_size_fail(cells, tmp_path):
    with pytest.raises(AreaError):
        expand(cells, "absent", set())
    (tmp_path / "parts.spice").write_text(NETLIST.replace("xmiddle a b vss middle", "xmiddle a b vss nowhere"))
    with pytest.raises(AreaError):
        expand(subcircuits(tmp_path), "top", set())
    with pytest.raises(AreaError):
        device_area("sky130_fd_pr__cap_mim_m3_1", {"w": "4x", "l": "2"}, 30)
    with pytest.raises(AreaError):
        device_area("sky130_fd_pr__diode_pw2nd_05v5", {}, 30)
