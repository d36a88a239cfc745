# ============================================================================
# test_merge_fingers.py  --  finger merging of the extracted pump
# ============================================================================
import importlib.util
import pathlib

import pytest

PATH = pathlib.Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
SPEC = importlib.util.spec_from_file_location("merge_fingers", PATH)
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

PORTS = ["vdd", "out", "bias"]

EXTRACTED = """* NGSPICE file created from cell.ext
.subckt cell out vdd bias inner
X0 vdd bias out vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=4u
X1 out bias vdd vdd sg13_lv_pmos ad=1.7n pd=0.01 as=0 ps=0 w=0.5u l=4u
X2 vdd bias out vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u
X3 out bias vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u
X4 inner out vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=2u
+ l=0.13u
X5 vdd vdd vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u
X6 out vdd bias rppd l=21u w=0.5u
C0 out vdd 1.5f
C1 res_body out 0.3f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def test_fingers_of_one_device_become_one_instance():
    text = merge_fingers.merge(EXTRACTED, PORTS, "cell")
    sources = [d for d in devices(text) if d[2] == "bias" and d[5] == "sg13_lv_pmos"]
    assert len(sources) == 1
    fields = sources[0]
    assert params(fields)["m"] == "4"
    assert params(fields)["w"] == "0.5u"
    assert set(fields[1:5:2]) == {"vdd", "out"}


def test_junctions_are_the_finger_estimate_not_magic_lumps():
    text = merge_fingers.merge(EXTRACTED, PORTS, "cell")
    source = [d for d in devices(text) if d[2] == "bias" and d[5] == "sg13_lv_pmos"][0]
    values = params(source)
    assert float(values["ad"]) == pytest.approx(0.5e-6 * 0.29e-6)
    assert float(values["as"]) == pytest.approx(0.5e-6 * 0.29e-6)
    assert float(values["pd"]) == pytest.approx(2 * (0.5e-6 + 0.29e-6))
    assert values["pre_layout"] == "0"


def test_unequal_groups_in_both_orders():
    wide = "X9 inner out vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=2u l=0.13u\n"
    bias = "X0 vdd bias out vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u\n"
    head = ".subckt cell out vdd bias inner\n"
    for body in (wide * 2 + bias * 3, bias * 3 + wide * 2):
        merged = devices(merge_fingers.merge(head + body + ".ends\n", PORTS, "cell"))
        counts = {d[2]: params(d).get("m", "1") for d in merged}
        assert counts == {"bias": "3", "out": "2"}


def test_ports_follow_the_schematic_and_dummies_go():
    text = merge_fingers.merge(EXTRACTED, PORTS, "cell")
    header = [line for line in text.splitlines() if line.startswith(".subckt")][0]
    assert header.split()[2:] == PORTS
    assert not [d for d in devices(text) if d[1:5] == ["vdd"] * 4]
    assert any(d[-3] == "rppd" for d in devices(text))


def test_capacitor_to_a_floating_node_is_dropped():
    text = merge_fingers.merge(EXTRACTED, PORTS, "cell")
    capacitors = [line for line in text.splitlines() if line.startswith("C")]
    assert capacitors == ["C0 out vdd 1.5f"]


def test_missing_port_fails():
    with pytest.raises(merge_fingers.NetlistError, match="nosuch"):
        merge_fingers.merge(EXTRACTED, PORTS + ["nosuch"], "cell")


def test_garbled_parameter_fails():
    garbled = EXTRACTED.replace("w=0.5u l=4u\nX2", "w=0.5u 4u\nX2")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(garbled, PORTS, "cell")


def test_missing_cell_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(EXTRACTED, PORTS, "other")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("", PORTS, "cell")


def test_schematic_ports_read():
    schematic = ".subckt cell vdd out\n+ bias\nm1 out bias vdd vdd p\n.ends\n"
    assert merge_fingers.schematic_ports(schematic, "cell") == PORTS
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.schematic_ports(schematic, "other")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers.py", "cell", str(tmp_path / "none.spice"),
                            str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
