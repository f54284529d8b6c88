# ============================================================================
# test_spice_netlist.py  routed netlist written out on kit cells
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from flow.spice_netlist import NetlistError, read_cells, read_instances, write_netlist

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).resolve().parent / "cases" / "flow"
ROUTED  = CASES / "routed_small.v"
CELLS   = CASES / "cells_small.spice"


def netlist(routed_text=None):
    routed_text = ROUTED.read_text() if routed_text is None else routed_text
    return write_netlist(read_instances(routed_text), read_cells(CELLS.read_text()))


def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("x")]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_pins_follow_the_cell_order_not_the_verilog_order():
    lines = instance_lines(netlist())
    assert lines[0] == "x0 enable net1 dvdd vss sg13g2_buf_1"
    assert lines[1] == "x1 state_q clk wait_cycles_2_ rst_n dvdd vss sg13g2_dfrbpq_1"
    assert lines[2] == "x2 bias_en net1 state_q dvdd vss sg13g2_and2_1"


def test_fill_cells_are_left_out_and_open_pins_get_their_own_node():
    lines = instance_lines(netlist())
    assert len(lines) == 4
    assert not any("fill" in line for line in lines)
    assert lines[3] == "x3 open_3_y bias_en dvdd vss sg13g2_inv_1"


def test_ports_in_the_bench_order_and_used_cells_copied():
    text = netlist()
    assert (".subckt wakeup_sequencer_cells clk rst_n enable wait_cycles_0_ wait_cycles_1_ "
            "wait_cycles_2_ wait_cycles_3_ bias_en sample_en ready dvdd vss") in text
    assert ".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS" in text
    assert ".subckt sg13g2_fill_2" not in text


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_cell_missing_from_the_kit_netlist_raises():
    text = ROUTED.read_text().replace("sg13g2_inv_1 _2_", "sg13g2_inv_8 _2_")
    with pytest.raises(NetlistError, match="sg13g2_inv_8 not in the cell netlist"):
        netlist(text)


def test_two_nets_with_one_spice_name_raise():
    text = ROUTED.read_text().replace(".X(net1));", ".X(net1));\n sg13g2_buf_1 input2 (.A(net1), .X(\\state.q ));")
    with pytest.raises(NetlistError, match="both become state_q"):
        netlist(text)


@pytest.mark.parametrize("old, new, message", [
    ("module wakeup_sequencer", "module other_block", "no module wakeup_sequencer"),
    (" sg13g2_inv_1 _2_", " assign ready = bias_en;\n sg13g2_inv_1 _2_", "assign"),
])
def test_garbled_routed_netlist_raises(old, new, message):
    with pytest.raises(NetlistError, match=message):
        netlist(ROUTED.read_text().replace(old, new))


def test_cell_netlist_without_subcircuits_raises():
    with pytest.raises(NetlistError, match="no subcircuit"):
        read_cells("* nothing here\n")


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "flow.spice_netlist", str(tmp_path / "none.v"),
                             str(CELLS), str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "none.v: not found" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_netlist(tmp_path):
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, "-m", "flow.spice_netlist", str(ROUTED), str(CELLS),
                             str(output)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert instance_lines(output.read_text())[0] == "x0 enable net1 dvdd vss sg13g2_buf_1"
