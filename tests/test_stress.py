# Device terminal voltage tests

import numpy as np
import pytest

from measure import stress

NETLIST = """* two cells
.subckt cell A B VDD VSS
X1 A G S VSS sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
X2 B G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 $ wide
X3 A B sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X4 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
R1 G S 1k
.ends cell
.subckt top P Q VDD VSS
xinner P N VDD VSS cell
.ends top
"""


def test_subcircuits_join_continuations():
    cells = stress.subcircuits(NETLIST)

    assert cells["cell"]["ports"] == ["a", "b", "vdd", "vss"]
    assert cells["cell"]["elements"][0] == ["x1", "a", "g", "s", "vss", "sky130_fd_pr__nfet_01v8", "w=1", "l=0.15"]
    assert len(cells["top"]["elements"]) == 1


def test_mos_terminals_keep_low_voltage_transistors():
    cells = stress.subcircuits(NETLIST)

    devices = stress.mos_terminals(cells, "cell")

    assert devices == [("x1", ["a", "g", "s", "vss"]), ("x2", ["b", "g", "vdd", "vdd"])]
    with pytest.raises(ValueError, match="no subcircuit"):
        stress.mos_terminals(cells, "missing")
    with pytest.raises(ValueError, match="no 1.8 V transistor"):
        stress.mos_terminals(cells, "top")


def test_node_names_follow_ports_up():
    cells = stress.subcircuits(NETLIST)
    connections, cell = stress.instance_nets(cells, "top", "xinner")
    ports = cells["cell"]["ports"]
    top_ports = cells["top"]["ports"]
    bench = ["rfp", "rfq", "vdd", "0"]

    assert cell == "cell"
    assert stress.node_name("a", ports, connections, "xdut.xinner", top_ports, bench, "xdut") == "rfp"
    assert stress.node_name("b", ports, connections, "xdut.xinner", top_ports, bench, "xdut") == "xdut.n"
    assert stress.node_name("vss", ports, connections, "xdut.xinner", top_ports, bench, "xdut") == "0"
    assert stress.node_name("g", ports, connections, "xdut.xinner", top_ports, bench, "xdut") == "xdut.xinner.g"
    with pytest.raises(ValueError, match="no instance"):
        stress.instance_nets(cells, "top", "xother")


def test_largest_terminal_voltage():
    t = np.linspace(0.0, 1.0, 1001)
    waves = {"d": 1.0 + 0.8 * np.sin(2 * np.pi * 3 * t), "g": np.zeros_like(t), "s": 0.3 + 0.0 * t}

    # drain against the grounded body peaks at 1.8 V, drain against the source at 1.5 V
    assert stress.largest_terminal_voltage(waves, ["d", "g", "s", "0"]) == pytest.approx(1.8, abs=1e-4)
    assert stress.largest_terminal_voltage(waves, ["s", "d"]) == pytest.approx(1.5, abs=1e-4)

    # a swapped order gives the same figure
    assert stress.largest_terminal_voltage(waves, ["0", "s", "g", "d"]) == pytest.approx(1.8, abs=1e-4)


def test_largest_terminal_voltage_rejects_bad_input():
    waves = {"d": np.array([0.0, 1.0]), "s": np.array([0.0, np.nan]), "g": np.array([0.0, 1.0, 2.0])}

    with pytest.raises(ValueError, match="no waveform"):
        stress.largest_terminal_voltage(waves, ["d", "x"])
    with pytest.raises(ValueError, match="nan"):
        stress.largest_terminal_voltage(waves, ["d", "s"])
    with pytest.raises(ValueError, match="length"):
        stress.largest_terminal_voltage(waves, ["d", "g"])
    with pytest.raises(ValueError, match="defined twice"):
        stress.subcircuits(NETLIST + NETLIST)


def test_coupled_nets_cross_one_capacitor():
    cells = stress.subcircuits(NETLIST)

    assert stress.coupled_nets(cells, "cell", {"a"}) == {"a", "b"}
    assert stress.coupled_nets(cells, "cell", {"b"}) == {"a", "b"}
    assert stress.coupled_nets(cells, "cell", {"g"}) == {"g"}
    with pytest.raises(ValueError, match="no subcircuit"):
        stress.coupled_nets(cells, "missing", {"a"})
