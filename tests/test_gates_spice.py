# ============================================================================
# test_gates_spice.py: tests of the gate netlist converter
# ============================================================================

import copy
import importlib.util
import json
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "rtl" / "gates_spice.py"
spec = importlib.util.spec_from_file_location("gates_spice", SCRIPT)
gates_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates_spice)

# Pin orders as the kit's cell netlist gives them
LIBRARY = """\
* Cell name: sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B
+ VDD VSS
.ends
.subckt sg13g2_slgcp_1 GCLK CLK GATE SCE VDD VSS
.ends
"""

PORTS = ["CLK", "RST_N", "EN", "Q"]


def cell(kind, connections, directions, hidden=True):
    return {"hide_name": int(hidden), "type": kind,
            "port_directions": directions, "connections": connections}


def design():
    # Q = register of NAND(EN, not Q) on a gated clock; nets 2 to 5 are ports.
    return {"modules": {"top": {
        "ports": {
            "Q":     {"direction": "output", "bits": [5]},
            "CLK":   {"direction": "input",  "bits": [2]},
            "EN":    {"direction": "input",  "bits": [4]},
            "RST_N": {"direction": "input",  "bits": [3]},
        },
        "netnames": {
            "gated_clock": {"hide_name": 0, "bits": [6]},
            "$abc$1":      {"hide_name": 1, "bits": [7]},
            "state":       {"hide_name": 0, "bits": [8, 9]},
        },
        "cells": {
            "$abc$10": cell("sg13g2_inv_1", {"A": [5], "Y": [7]},
                            {"A": "input", "Y": "output"}),
            "$abc$11": cell("sg13g2_nand2_1", {"B": [7], "Y": [8], "A": [4]},
                            {"A": "input", "B": "input", "Y": "output"}),
            "$abc$12": cell("sg13g2_dfrbpq_1",
                            {"RESET_B": [3], "D": [8], "Q": [5], "CLK": [6]},
                            {"CLK": "input", "D": "input", "RESET_B": "input",
                             "Q": "output"}),
            "clock_gate": cell("sg13g2_slgcp_1",
                               {"SCE": ["0"], "GATE": ["1"], "CLK": [2], "GCLK": [6]},
                               {"CLK": "input", "GATE": "input", "SCE": "input",
                                "GCLK": "output"}, hidden=False),
        },
    }}}


def convert(netlist=None, ports=PORTS):
    library = gates_spice.read_subcircuits(LIBRARY)
    return gates_spice.convert(netlist or design(), library, "top", ports)


def rows(instances):
    return {instance: (nodes, kind) for instance, nodes, kind in instances}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_library_pins_follow_the_subckt_line_with_continuations():
    pins = gates_spice.read_subcircuits(LIBRARY)
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert pins["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]


def test_nodes_follow_the_kit_pin_order():
    table = rows(convert())
    assert table["Xu1"] == (["n7", "Q", "VDD", "VSS"], "sg13g2_inv_1")
    assert table["Xu2"] == (["state_0", "EN", "n7", "VDD", "VSS"], "sg13g2_nand2_1")
    assert table["Xu3"] == (["Q", "gated_clock", "state_0", "RST_N", "VDD", "VSS"],
                            "sg13g2_dfrbpq_1")


def test_constants_tie_to_the_supplies():
    nodes, kind = rows(convert())["Xclock_gate"]
    assert kind == "sg13g2_slgcp_1"
    assert nodes == ["gated_clock", "CLK", "VDD", "VSS", "VDD", "VSS"]


def test_port_order_is_the_order_given_in_both_orders():
    forward = gates_spice.write(convert(), "top", PORTS, "x.json").splitlines()
    backward_ports = PORTS[::-1]
    backward = gates_spice.write(convert(ports=backward_ports), "top", backward_ports,
                                 "x.json").splitlines()
    assert forward[1] == ".subckt top CLK RST_N EN Q VDD VSS"
    assert backward[1] == ".subckt top Q EN RST_N CLK VDD VSS"
    assert forward[2:] == backward[2:]
    assert forward[-1] == ".ends top"


def test_wire_loads_count_the_pins_on_each_net():
    text = gates_spice.write(convert(), "top", PORTS, "x.json", wire_load_ff=1.5)
    loads = {line.split()[1]: line.split()[3] for line in text.splitlines()
             if line.startswith("CW")}
    # gated_clock: GCLK and the register's CLK; Q: the register and the inverter
    assert loads["gated_clock"] == "3f"
    assert loads["Q"] == "3f"
    assert loads["EN"] == "1.5f"
    assert "VDD" not in loads and "VSS" not in loads
    assert all(line.split()[2] == "VSS" for line in text.splitlines() if line.startswith("CW"))


def test_no_wire_loads_by_default():
    text = gates_spice.write(convert(), "top", PORTS, "x.json")
    assert not any(line.startswith("CW") for line in text.splitlines())


@pytest.mark.parametrize("load", [-1.0, float("nan")])
def test_bad_wire_loads_fail(load):
    with pytest.raises(gates_spice.NetlistError):
        gates_spice.write(convert(), "top", PORTS, "x.json", wire_load_ff=load)


def test_main_writes_the_netlist(tmp_path):
    (tmp_path / "d.json").write_text(json.dumps(design()))
    (tmp_path / "cells.spice").write_text(LIBRARY)
    output = tmp_path / "out.spice"
    status = gates_spice.main(["gates_spice", "--json", str(tmp_path / "d.json"),
                               "--library", str(tmp_path / "cells.spice"), "--top", "top",
                               "--ports", " ".join(PORTS), "--output", str(output)])
    assert status == 0
    lines = output.read_text().splitlines()
    assert len(lines) == 2 + 4 + 1
    assert lines[-2].split() == ["Xclock_gate", "gated_clock", "CLK", "VDD", "VSS",
                                 "VDD", "VSS", "sg13g2_slgcp_1"]


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def broken(change):
    netlist = copy.deepcopy(design())
    change(netlist["modules"]["top"])
    return netlist


@pytest.mark.parametrize("change", [
    lambda m: m["cells"]["$abc$10"].update(type="sg13g2_inv_9"),
    lambda m: m["cells"]["$abc$11"]["connections"].pop("B"),
    lambda m: m["cells"]["$abc$11"]["connections"].update(C=[4]),
    lambda m: m["cells"]["$abc$11"]["connections"].update(B=[40]),
    lambda m: m["cells"]["$abc$11"]["connections"].update(B=[4, 7]),
    lambda m: m["cells"]["$abc$11"]["port_directions"].pop("B"),
    lambda m: m["cells"]["$abc$11"]["connections"].update(Y=[7]),
    lambda m: m["cells"]["clock_gate"]["connections"].update(SCE=["x"]),
    lambda m: m["cells"].pop("$abc$12"),
    lambda m: m["ports"]["EN"].update(bits=[5]),
    lambda m: m["ports"].pop("EN"),
    lambda m: m["ports"].update(VDD={"direction": "input", "bits": [30]}),
    lambda m: m["cells"].clear(),
], ids=["unknown cell", "missing pin", "extra pin", "floating input", "two bits",
        "no direction", "two drivers", "undefined constant", "undriven output",
        "ports shorted", "port missing", "supply port", "no cells"])
def test_broken_netlists_fail(change):
    with pytest.raises(gates_spice.NetlistError):
        convert(broken(change))


def test_unknown_top_fails():
    library = gates_spice.read_subcircuits(LIBRARY)
    with pytest.raises(gates_spice.NetlistError):
        gates_spice.convert(design(), library, "other", PORTS)


@pytest.mark.parametrize("text", ["", "* no cells\n", LIBRARY + LIBRARY])
def test_bad_libraries_fail(text):
    with pytest.raises(gates_spice.NetlistError):
        gates_spice.read_subcircuits(text)


def test_garbled_or_missing_json_fails_with_non_zero_exit(tmp_path):
    (tmp_path / "cells.spice").write_text(LIBRARY)
    (tmp_path / "d.json").write_text('{"modules": {"top": ')
    arguments = ["--library", str(tmp_path / "cells.spice"), "--top", "top",
                 "--ports", " ".join(PORTS), "--output", str(tmp_path / "out.spice")]
    assert gates_spice.main(["gates_spice", "--json", str(tmp_path / "d.json")] + arguments) == 1
    assert gates_spice.main(["gates_spice", "--json", str(tmp_path / "none.json")] + arguments) == 1
    assert not (tmp_path / "out.spice").exists()
