import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("sar_spice", ROOT / "flow" / "sar_spice.py")
sar_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sar_spice)

KIT = """* Cell name: sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
"""
OUTPUTS = {"sg13g2_buf_1": {"X"}, "sg13g2_inv_1": {"Y"}}


def convert(netlist=None, spef=None):
    netlist = netlist if netlist is not None else (CASES / "sar_small.v").read_text()
    spef = spef if spef is not None else (CASES / "sar_small.spef").read_text()
    text, count = sar_spice.write_subcircuit(netlist, spef, sar_spice.kit_cells(KIT), OUTPUTS, "sar_small.v")
    return text.splitlines(), count


def test_instances_in_the_kit_pin_order():
    lines, count = convert()
    assert count == 4
    assert lines[1] == ".subckt sar_cells clk en ecg ready cmp code4 code3 code2 code1 code0 reset strobe done dvdd vss"
    assert lines[2:6] == ["x_064_ en_sync_0_ en dvdd vss sg13g2_inv_1",
                          "xdone__DFF_PN0_ done en_sync_0_ dvdd vss sg13g2_buf_1",
                          "xclkload0 clkload0_Y clk dvdd vss sg13g2_inv_1",
                          "xoutput1 code4 ready dvdd vss sg13g2_buf_1"]


def test_wire_capacitance_in_farads():
    lines, _ = convert()
    assert "xw0 code4 vss cparasitic c=4e-16" in lines
    assert "xw1 en_sync_0_ vss cparasitic c=2.5e-15" in lines


def test_only_the_cells_used_are_copied():
    lines, _ = convert()
    assert lines.count(".subckt sg13g2_buf_1 X A VDD VSS") == 1
    assert lines.count(".subckt sg13g2_inv_1 Y A VDD VSS") == 1


def test_assign_is_refused():
    netlist = (CASES / "sar_small.v").read_text().replace("endmodule", " assign reset = strobe;\nendmodule")
    with pytest.raises(sar_spice.NetlistError, match="unexpected statement"):
        convert(netlist=netlist)


def test_open_input_is_refused():
    netlist = (CASES / "sar_small.v").read_text().replace("(.A(clk))", "(.Y(net5))")
    with pytest.raises(sar_spice.NetlistError, match="input A of instance clkload0"):
        convert(netlist=netlist)


def test_missing_port_is_refused():
    netlist = (CASES / "sar_small.v").read_text().replace(" input cmp;\n", "")
    with pytest.raises(sar_spice.NetlistError, match="has ports"):
        convert(netlist=netlist)


def test_cell_outside_the_kit_is_refused():
    netlist = (CASES / "sar_small.v").read_text().replace("sg13g2_inv_1 clkload0", "nokit_inv_1 clkload0")
    with pytest.raises(sar_spice.NetlistError, match="unexpected statement"):
        convert(netlist=netlist)


def test_spef_net_outside_the_netlist_is_refused():
    spef = (CASES / "sar_small.spef").read_text().replace("*1 en_sync\\[0\\]", "*1 lost_net")
    with pytest.raises(sar_spice.NetlistError, match="lost_net"):
        convert(spef=spef)
