import pytest

from tools import merge_fingers

EXTRACTED = """* pair, extracted by Magic
.subckt pair a b g vdd
X0 a g b vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X1 b g a vdd sg13_hv_pmos ad=3p pd=8u as=1p ps=4u w=5u l=1u pre_layout=0
X2 a g vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=2u pre_layout=0
X3 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=9p ps=40u w=5u l=1u pre_layout=0
C0 a vdd 1.5f
R0 a b 10
.ends pair
"""


def transistors(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_on_the_same_nets_become_one_device():
    merged = merge_fingers.merge(EXTRACTED.splitlines())
    devices = transistors(merged)
    assert len(devices) == 2
    pair = next(d for d in devices if "l=1u" in d)
    assert pair[1:5] == ["a", "g", "b", "vdd"]
    fields = dict(field.split("=") for field in pair[6:])
    assert fields["ng"] == "2"
    assert merge_fingers.value(fields["w"]) == pytest.approx(10e-6)
    # x1 has its drain on b, so its drain area joins the source side of the merged device
    assert merge_fingers.value(fields["ad"]) == pytest.approx(2e-12)
    assert merge_fingers.value(fields["as"]) == pytest.approx(5e-12)


def test_another_length_stays_apart_and_shorted_dummies_go():
    merged = merge_fingers.merge(EXTRACTED.splitlines())
    lengths = sorted(next(f for f in d if f.startswith("l=")) for d in transistors(merged))
    assert lengths == ["l=1u", "l=2u"]
    assert not any(d[1] == d[2] == d[3] == d[4] for d in transistors(merged))


def test_other_lines_are_kept_in_place():
    merged = merge_fingers.merge(EXTRACTED.splitlines())
    assert merged[0] == "* pair, extracted by Magic"
    assert "C0 a vdd 1.5f" in merged and "R0 a b 10" in merged
    assert merged[-1] == ".ends pair"


def test_garbled_field_fails():
    lines = EXTRACTED.replace("w=5u l=2u", "w=5u l=2u junk").splitlines()
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_missing_width_fails():
    lines = EXTRACTED.replace("w=5u l=2u", "l=2u").splitlines()
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a\nC0 a 0 1f\n.ends empty\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.main(["merge_fingers", str(source), str(tmp_path / "out.spice")])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge_fingers.main(["merge_fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
