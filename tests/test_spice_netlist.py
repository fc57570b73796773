# =============================================================================
# test_spice_netlist.py    routed netlist to kit-cell SPICE
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "logic"

spec = importlib.util.spec_from_file_location("spice_netlist", ROOT / "flow" / "spice_netlist.py")
spice_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spice_netlist)


def generate(tmp_path, verilog=None, spef=None, ports=("b", "a", "y")):
    verilog_path = tmp_path / "routed.v"
    spef_path = tmp_path / "routed.spef"
    verilog_path.write_text(verilog if verilog is not None else (CASES / "routed.v").read_text())
    spef_path.write_text(spef if spef is not None else (CASES / "routed.spef").read_text())
    output = tmp_path / "toy.spice"
    status = spice_netlist.main([str(verilog_path), str(spef_path), str(CASES / "kit_cells.spice"),
                                 str(output), "--ports", *ports])
    return status, output


# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------

def test_cells_in_kit_pin_order_with_supplies(tmp_path):
    status, output = generate(tmp_path)
    assert status == 0
    lines = output.read_text().splitlines()
    assert ".subckt toy b a y VDD VSS" in lines
    assert "X_0_ a b VSS VSS VDD VDD net1 sky130_fd_sc_hd__nand2_1" in lines
    assert "Xoutput1 net1 VSS VSS VDD VDD y sky130_fd_sc_hd__inv_1" in lines


def test_physical_cells_left_out_and_kit_cells_copied_once(tmp_path):
    text = generate(tmp_path)[1].read_text()
    assert "tapvpwrvgnd" not in text
    assert "fill_2" not in text
    assert text.count(".subckt sky130_fd_sc_hd__nand2_1 ") == 1
    assert text.count(".subckt sky130_fd_sc_hd__inv_1 ") == 1


def test_wire_capacitance_from_spef_in_femtofarads(tmp_path):
    lines = generate(tmp_path)[1].read_text().splitlines()
    assert "Cw_net1 net1 VSS 1.5f" in lines
    assert "Cw_a a VSS 2f" in lines
    assert "Cw_b b VSS 0.5f" in lines
    assert "Cw_y y VSS 1f" in lines


# -----------------------------------------------------------------------------
# Input that must fail
# -----------------------------------------------------------------------------

def test_garbled_verilog_fails(tmp_path):
    text = (CASES / "routed.v").read_text().replace(".Y(net1));", ".Y(net1)) garbage;")
    status, output = generate(tmp_path, verilog=text)
    assert status != 0
    assert not output.exists()


def test_unknown_cell_fails(tmp_path):
    text = (CASES / "routed.v").read_text().replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2")
    assert generate(tmp_path, verilog=text)[0] != 0


def test_net_missing_from_spef_fails(tmp_path):
    text = (CASES / "routed.spef").read_text().replace("*D_NET *1 0.0015", "*D_NET *9 0.0015")
    assert generate(tmp_path, spef=text)[0] != 0


def test_wrong_port_list_fails(tmp_path):
    assert generate(tmp_path, ports=("a", "y"))[0] != 0


def test_empty_spef_fails(tmp_path):
    assert generate(tmp_path, spef="")[0] != 0
