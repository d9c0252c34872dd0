"""Tests of the merge of the drawn opamp's fingers."""
import pytest

from layout.extract import ExtractionError, merge, schematic_ports, spice_number

PORTS = ["a", "b", "vdd", "vss"]
# two fingers of one device drawn in opposite directions, a second array, a shorted dummy, a dummy
# whose drain and source sit on the supply, a resistor segment and wiring capacitance
MAGIC = """\
* NGSPICE file created from opamp.ext - technology: sky130A

.subckt opamp
X0 a b a_10_20# vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=2 ps=5 w=4 l=0.5
X1 a_10_20# b a vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=7 as=0.25 ps=11 w=4 l=0.5
X2 a_10_20# vdd vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=2 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=9 pd=9 as=9 ps=9 w=1 l=0.5
X4 vdd vdd vdd vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2.4 as=0 ps=0 w=1 l=0.5
X5 a b vss sky130_fd_pr__res_high_po_1p41 l=9.65
C0 a b 1.5f
C1 a vss 0.2p $ **FLOATING
C2 b vdd 0
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(fields):
    return {key: float(value) for key, _, value in (field.partition("=") for field in fields if "=" in field)}


def test_fingers_merge_with_their_junctions_on_their_nets():
    text, fingers, shorted, count = merge(MAGIC, PORTS)
    assert (fingers, shorted, count) == (5, 1, 3)
    pair = devices(text)["XM0"]
    assert pair[1:6] == ["a", "b", "a_10_20", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    values = params(pair)
    assert values["w"] == pytest.approx(8) and values["nf"] == 2 and values["l"] == pytest.approx(0.5)
    # net a holds X0's drain (1, 3) and X1's source (0.25, 11); a_10_20 the other two sides
    assert (values["ad"], values["pd"]) == (pytest.approx(1.25), pytest.approx(14))
    assert (values["as"], values["ps"]) == (pytest.approx(2.5), pytest.approx(12))


def test_other_devices_and_capacitance_kept():
    text, *_ = merge(MAGIC, PORTS)
    lines = text.splitlines()
    assert lines[0] == ".subckt opamp a b vdd vss" and lines[-1] == ".ends opamp"
    found = devices(text)
    assert params(found["XM1"])["nf"] == 1
    # the dummy between the supplies keeps its junction to the substrate
    assert found["XM2"][1:5] == ["vdd", "vdd", "vdd", "vss"] and params(found["XM2"])["ad"] == pytest.approx(0.1)
    assert found["X0"][1:5] == ["a", "b", "vss", "sky130_fd_pr__res_high_po_1p41"]
    caps = [line.split() for line in lines if line.startswith("C")]
    assert [(c[1], c[2], float(c[3])) for c in caps] == [("a", "b", pytest.approx(1.5e-15)),
                                                         ("a", "vss", pytest.approx(2e-13))]


def test_device_with_fingers_joins_its_array_by_finger_width():
    text, fingers, _, count = merge(MAGIC.replace("X5 a b vss", "X6 a b a_10_20# vss sky130_fd_pr__nfet_01v8_lvt "
                                                  "ad=2 pd=2 as=2 ps=2 w=12 l=0.5 nf=3\nX5 a b vss"), PORTS)
    assert (fingers, count) == (6, 3)
    values = params(devices(text)["XM0"])
    assert values["w"] == pytest.approx(20) and values["nf"] == 5


def test_port_missing_from_layout_fails():
    with pytest.raises(ExtractionError, match="vcm"):
        merge(MAGIC, PORTS + ["vcm"])


def test_garbled_netlists_fail():
    with pytest.raises(ExtractionError):
        merge(MAGIC.replace("w=4 l=0.5\nX1", "w=4x l=0.5\nX1"), PORTS)
    with pytest.raises(ExtractionError):
        merge(MAGIC.replace("ad=1 pd=3 ", ""), PORTS)
    with pytest.raises(ExtractionError):
        merge(MAGIC.replace(".ends", ""), PORTS)
    with pytest.raises(ExtractionError):
        merge(MAGIC.replace("C0 a b 1.5f", "C0 a b"), PORTS)
    with pytest.raises(ExtractionError):
        merge(MAGIC.replace(".subckt opamp", ".subckt other"), PORTS)
    with pytest.raises(ExtractionError):
        merge("", PORTS)


def test_numbers_with_suffixes():
    assert spice_number("1.33042k", "") == pytest.approx(1330.42)
    assert spice_number("2m", "") == pytest.approx(2e-3)
    assert spice_number("3meg", "") == pytest.approx(3e6)
    assert spice_number("-4e-3", "") == pytest.approx(-4e-3)
    with pytest.raises(ExtractionError):
        spice_number("1.2.3", "")


def test_schematic_ports_read(tmp_path):
    path = tmp_path / "opamp.spice"
    path.write_text("* opamp\n.subckt opamp inp inn vdd vss\nM1 a b c d n\n.ends\n")
    assert schematic_ports(path) == ["inp", "inn", "vdd", "vss"]
    path.write_text("* nothing\n")
    with pytest.raises(ExtractionError):
        schematic_ports(path)
