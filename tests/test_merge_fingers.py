# ============================================================================
# test_merge_fingers.py  parallel finger merge of extracted netlists
# ============================================================================

import pytest

from extraction.merge_fingers import (NetlistError, merge, schematic_ports, tie_floating,
                                      value, with_ports)

FINGER_A = "X0 out g vdd vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=1u"
FINGER_B = "X1 vdd g out vdd sg13_lv_pmos ad=3p pd=8u as=0.5p ps=3u w=10u l=1u"


def params(line):
    return dict(field.split("=") for field in line.split()[6:])


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

def test_swapped_fingers_sum_on_their_own_net():
    merged = merge([FINGER_A, FINGER_B])
    assert len(merged) == 1
    fields = merged[0].split()
    assert fields[:6] == ["X0", "out", "g", "vdd", "vdd", "sg13_lv_pmos"]
    found = params(merged[0])
    assert value(found["w"]) == pytest.approx(20e-6)
    assert found["ng"] == "2"
    # out carries 1p from X0's drain and 0.5p from X1's source
    assert value(found["ad"]) == pytest.approx(1.5e-12)
    assert value(found["as"]) == pytest.approx(5e-12)
    assert value(found["pd"]) == pytest.approx(7e-6)
    assert value(found["ps"]) == pytest.approx(14e-6)


def test_swapped_fingers_in_the_other_order():
    merged = merge([FINGER_B, FINGER_A])
    fields = merged[0].split()
    assert fields[1] == "vdd" and fields[3] == "out"
    found = params(merged[0])
    assert value(found["ad"]) == pytest.approx(5e-12)
    assert value(found["as"]) == pytest.approx(1.5e-12)


def test_other_length_gate_or_model_stays_apart():
    longer = FINGER_B.replace("l=1u", "l=2u")
    other_gate = FINGER_B.replace(" g ", " h ")
    thick = FINGER_B.replace("sg13_lv_pmos", "sg13_hv_pmos")
    assert len(merge([FINGER_A, longer])) == 2
    assert len(merge([FINGER_A, other_gate])) == 2
    assert len(merge([FINGER_A, thick])) == 2


def test_fingers_already_grouped_count_their_own():
    grouped = FINGER_B.replace("w=10u l=1u", "w=30u l=1u ng=3")
    found = params(merge([FINGER_A, grouped])[0])
    assert found["ng"] == "4"
    assert value(found["w"]) == pytest.approx(40e-6)


def test_shorted_dummy_keeps_its_junction_on_one_net():
    dummy = "X5 vss vss vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=4u l=2u"
    found = params(merge([dummy, dummy.replace("X5", "X6")])[0])
    assert value(found["ad"]) == pytest.approx(8e-12)
    assert found["as"] == "0"


def test_capacitors_and_other_devices_pass_unchanged():
    lines = ["C0 a b 1.5f", "X3 vdd x cap_cmim l=20u w=20u", FINGER_A]
    assert merge(lines)[:2] == lines[:2]


def test_garbled_inputs_fail():
    with pytest.raises(NetlistError):
        merge([FINGER_A.replace("w=10u", "w=ten")])
    with pytest.raises(NetlistError):
        merge([FINGER_A.replace(" as=2p", "")])
    with pytest.raises(NetlistError):
        merge([FINGER_A + " m=2"])
    with pytest.raises(NetlistError):
        merge([FINGER_A.replace("w=10u", "w")])


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def test_ports_take_the_schematic_order():
    lines = [".subckt cell vdd vss", FINGER_A, "C1 a_n5_10# vss 1f", ".ends"]
    result = with_ports(lines, "cell", ["out", "g", "vdd"])
    assert result[0] == ".subckt cell out g vdd"
    assert "#" not in result[2]
    assert result[2].split()[1] == "n_a_n5_10"


def test_a_port_without_a_label_fails():
    lines = [".subckt cell vdd", FINGER_A, ".ends"]
    with pytest.raises(NetlistError):
        with_ports(lines, "cell", ["out", "enable"])
    with pytest.raises(NetlistError):
        with_ports([FINGER_A], "cell", ["out"])


def test_schematic_ports_read_continuation_lines():
    text = ".subckt other a b\n.ends\n.subckt cell in out\n+ vdd vss w=1\n.ends\n"
    assert schematic_ports(text, "cell") == ["in", "out", "vdd", "vss"]
    with pytest.raises(NetlistError):
        schematic_ports(text, "missing")


# ----------------------------------------------------------------------------
# Nets that only capacitors touch
# ----------------------------------------------------------------------------

def test_a_resistor_body_gets_a_tie_and_nothing_else_does():
    lines = [".subckt cell a b vss", "X1 a b vss rppd l=9.6u w=2u", "C0 body a 0.1f",
             "C1 body vss 0.2f", "C2 a b 0.3f", FINGER_A, ".ends"]
    result = tie_floating(lines)
    assert result[-2] == "Rfloat0 body 0 1e15"
    assert sum(line.startswith("Rfloat") for line in result) == 1
    assert result[-1] == ".ends"


def test_a_cell_without_ends_fails():
    with pytest.raises(NetlistError):
        tie_floating([".subckt cell a", "C0 a b 1f"])
