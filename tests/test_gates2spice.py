import pytest

from scripts import gates2spice

KIT = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
       "sky130_fd_sc_hd__buf_2": ["A", "VGND", "VNB", "VPB", "VPWR", "X"]}


def netlist(*body):
    return "\n".join(["module top (a,", "    y);", " input a;", " output y;", " wire _0_;", *body, "endmodule", ""])


INVERTER = " sky130_fd_sc_hd__inv_1 _1_ (.A(a),\n    .Y(_0_));"


def instance(text, name):
    return next(line.split()[1:-1] for line in text.splitlines() if line.startswith(name + " "))


def test_a_plain_netlist_keeps_its_nets():
    text = gates2spice.convert(netlist(" sky130_fd_sc_hd__inv_1 _1_ (.A(a),\n    .Y(y));"), KIT)
    assert text.splitlines()[0] == ".subckt top a y vddd vss"
    assert instance(text, "X1_") == ["a", "vss", "vss", "vddd", "vddd", "y"]


@pytest.mark.parametrize("assign", [" assign y = _0_;", " assign _0_ = y;"])
def test_an_assign_puts_the_port_on_the_driving_cell(assign):
    text = gates2spice.convert(netlist(INVERTER, assign), KIT)
    assert instance(text, "X1_") == ["a", "vss", "vss", "vddd", "vddd", "y"]
    assert "_0_" not in text


def test_a_chain_of_assigns_reaches_the_port():
    text = gates2spice.convert(netlist(" wire n1;", INVERTER, " assign n1 = _0_;", " assign y = n1;"), KIT)
    assert instance(text, "X1_") == ["a", "vss", "vss", "vddd", "vddd", "y"]


@pytest.mark.parametrize("assign", [" assign y = a;", " assign y = 1'b0;", " assign y = ~_0_;", " assign y = _0_ & a;"])
def test_assigns_a_subcircuit_cannot_carry_fail(assign):
    with pytest.raises(ValueError):
        gates2spice.convert(netlist(INVERTER, assign), KIT)


def test_one_net_onto_two_ports_fails():
    text = netlist(INVERTER, " assign y = _0_;", " assign z = _0_;").replace("module top (a,", "module top (a, z,")
    with pytest.raises(ValueError):
        gates2spice.convert(text, KIT)


def test_bus_ports_and_unknown_cells_fail():
    with pytest.raises(ValueError):
        gates2spice.convert(netlist(INVERTER).replace(" output y;", " output [1:0] y;"), KIT)
    with pytest.raises(ValueError):
        gates2spice.convert(netlist(INVERTER.replace("inv_1", "inv_9")), KIT)
    with pytest.raises(ValueError):
        gates2spice.convert("module top (a);\n input a;\nendmodule\n", KIT)


def test_ports_take_the_given_order():
    text = gates2spice.convert(netlist(" sky130_fd_sc_hd__inv_1 _1_ (.A(a),\n    .Y(y));"), KIT, ["y", "a"])
    assert text.splitlines()[0] == ".subckt top y a vddd vss"
    with pytest.raises(ValueError):
        gates2spice.convert(netlist(INVERTER), KIT, ["y", "b"])
    with pytest.raises(ValueError):
        gates2spice.convert(netlist(INVERTER), KIT, ["y"])


def test_module_ports_in_header_order():
    assert gates2spice.module_ports(netlist(INVERTER))[:2] == ("top", ["a", "y"])
    with pytest.raises(ValueError):
        gates2spice.module_ports("endmodule\n")
