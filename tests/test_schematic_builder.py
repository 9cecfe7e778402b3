import io
from pathlib import Path

import hdl21 as h
import ihp_hdl21
import pytest

from arden.schematic.builder import Cell, SchematicError
from arden.schematic.jamb import synchroniser

ROOT = Path(__file__).resolve().parent.parent


def netlist(module):
    ihp_hdl21.compile(module)
    stream = io.StringIO()
    h.netlist(module, stream, fmt="spice")
    return stream.getvalue()


# NET NAMES
def test_internal_net_named_as_a_port_in_another_case_is_refused():
    cell = Cell("case_port_clash", ["D"], ["Y"])
    with pytest.raises(SchematicError, match="internal net d is port D"):
        cell.inverter("in", "D", "d", 640, 640)


def test_two_internal_nets_that_differ_only_in_case_are_refused():
    cell = Cell("case_net_clash", ["A"], ["Y"])
    cell.inverter("one", "A", "x1", 640, 640)
    with pytest.raises(SchematicError, match="net X1 is net x1"):
        cell.inverter("two", "A", "X1", 640, 640)


def test_port_itself_is_accepted():
    cell = Cell("case_port", ["A"], ["Y"])
    cell.inverter("out", "A", "Y", 640, 640)
    assert ".SUBCKT case_port" in netlist(cell.module)


# INSTANCE NAMES
def test_repeated_instance_name_is_refused():
    cell = Cell("case_instance_twice", ["A"], ["Y"])
    cell.inverter("d", "A", "x", 640, 640)
    with pytest.raises(SchematicError, match="instance name nd is used twice"):
        cell.inverter("d", "x", "Y", 640, 640)


def test_instance_names_that_differ_only_in_case_are_refused():
    cell = Cell("case_instance_case", ["A"], ["Y"])
    cell.device("nx", "n", 640, "Y", "A", "VSS")
    with pytest.raises(SchematicError, match="instance name NX"):
        cell.device("NX", "n", 640, "Y", "A", "VSS")


def test_fingers_of_a_wide_device_take_their_own_names():
    cell = Cell("case_fingers", ["A"], ["Y"])
    cell.device("nw", "n", 2000, "Y", "A", "VSS")
    with pytest.raises(SchematicError, match="nw_2"):
        cell.device("nw_2", "n", 640, "Y", "A", "VSS")


# SYNCHRONISERS
def port_clashes(text, ports):
    """Nets that are a port to SPICE but spelled otherwise."""
    spelled = {port.lower(): port for port in ports}
    lines = text.replace("\n+", " ").splitlines()
    nets = {word for line in lines if line.lower().startswith("x") for word in line.split()[1:5]}
    return sorted(net for net in nets if net.lower() in spelled and net != spelled[net.lower()])


@pytest.mark.parametrize("name, data", [("arden_sync2_1", "D"), ("arden_rstsync_1", None)])
def test_synchroniser_nets_are_no_port_in_another_case(name, data):
    ports = ["CLK", "RESET_B", "Q", "VDD", "VSS"] + ([data] if data else [])
    assert port_clashes(netlist(synchroniser(name, data)), ports) == []


def test_old_synchroniser_netlist_shows_the_clash():
    text = (ROOT / "tests/cases/sync2_input_on_pin.spice").read_text()
    assert port_clashes(text, ["CLK", "D", "RESET_B", "Q", "VDD", "VSS"]) == ["d"]
