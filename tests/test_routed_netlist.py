from pathlib import Path

import pytest

from flow import routed_netlist

CASES = Path(__file__).parent / "cases"


def small():
    ports, instances = routed_netlist.read_cdl((CASES / "routed_small.cdl").read_text())
    caps = routed_netlist.read_spef_caps((CASES / "routed_small.spef").read_text())
    return ports, instances, caps


# KNOWN ANSWERS

def test_wire_capacitance_in_farads():
    ports, instances, caps = small()
    assert caps["_005_"] == pytest.approx(0.921499e-15)
    assert caps["clknet_1_0__leaf_clk"] == pytest.approx(17.53e-15)


def test_femtofarad_unit():
    text = (CASES / "routed_small.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert routed_netlist.read_spef_caps(text)["_005_"] == pytest.approx(0.921499e-18)


def test_continued_instance_keeps_its_pins_in_order():
    ports, instances, caps = small()
    name, nodes, master = instances[1]
    assert master == "sky130_fd_sc_hd__dfstp_1"
    assert nodes == ["clknet_1_0__leaf_clk", "_005_", "net16", "VSS", "VSS", "VDD", "VDD",
                     "state\\[0\\]"]
    assert "code[5]" in ports and "VDD" in ports


def test_netlist_names_and_port_order():
    text = routed_netlist.write_netlist(*small(), "sar_ctrl_routed")
    lines = text.splitlines()
    assert lines[0].split()[1:4] == ["sar_ctrl_routed", "clk", "en"]
    assert lines[0].split()[-8:] == ["code_5", "code_4", "code_3", "code_2", "code_1", "code_0",
                                     "VDD", "VSS"]
    assert "xstate_0__DFF_PN1_ clknet_1_0__leaf_clk _005_ net16 VSS VSS VDD VDD state_0 " \
           "sky130_fd_sc_hd__dfstp_1" in lines
    assert any(line.startswith("cwire") and line.split()[1:] == ["phase_0", "VSS", "2.5000e-15"]
               for line in lines)


# MISSING OR GARBLED INPUT

def test_unknown_unit_fails():
    text = (CASES / "routed_small.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 NF")
    with pytest.raises(routed_netlist.NetlistError):
        routed_netlist.read_spef_caps(text)


def test_net_missing_from_the_name_map_fails():
    text = (CASES / "routed_small.spef").read_text().replace("*3 clknet_1_0__leaf_clk\n", "")
    with pytest.raises(routed_netlist.NetlistError):
        routed_netlist.read_spef_caps(text)


def test_garbled_capacitance_fails():
    text = (CASES / "routed_small.spef").read_text().replace("0.0025", "0.00x25")
    with pytest.raises(routed_netlist.NetlistError):
        routed_netlist.read_spef_caps(text)


def test_parasitics_of_another_design_fail():
    ports, instances, caps = small()
    caps["net999"] = 1e-15
    with pytest.raises(routed_netlist.NetlistError):
        routed_netlist.write_netlist(ports, instances, caps, "sar_ctrl_routed")


def test_missing_port_fails():
    ports, instances, caps = small()
    ports.remove("lclk")
    with pytest.raises(routed_netlist.NetlistError):
        routed_netlist.write_netlist(ports, instances, caps, "sar_ctrl_routed")


def test_empty_netlist_fails():
    with pytest.raises(routed_netlist.NetlistError):
        routed_netlist.read_cdl("* nothing here\n")
