# Terminal voltages of the devices in a netlist

import re

import numpy as np

LOW_VOLTAGE_MOS = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")


def subcircuits(text):
    # join continuation lines, then collect each subcircuit's ports and element lines
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            if current in cells:
                raise ValueError(f"subcircuit {current} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            cells[current] = {"ports": ports, "elements": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            cells[current]["elements"].append(words)
    return cells


def mos_terminals(cells, cell):
    # drain, gate, source and body of each 1.8 V transistor
    if cell not in cells:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    devices = []
    for words in cells[cell]["elements"]:
        if not words[0].startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) == 5 and LOW_VOLTAGE_MOS.match(nets[4]):
            devices.append((words[0], nets[:4]))
    if not devices:
        raise ValueError(f"subcircuit {cell} has no 1.8 V transistor")
    return devices


def coupled_nets(cells, cell, seeds):
    # the given nets and every net that a MIM capacitor ties to one of them
    if cell not in cells:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    nets = set(seeds)
    for words in cells[cell]["elements"]:
        terminals = [word for word in words[1:] if "=" not in word]
        if len(terminals) == 3 and terminals[2].startswith("sky130_fd_pr__cap_mim"):
            if terminals[0] in seeds:
                nets.add(terminals[1])
            if terminals[1] in seeds:
                nets.add(terminals[0])
    return nets


def instance_nets(cells, parent, instance):
    # the nets that an instance line of the parent connects, and its cell
    for words in cells[parent]["elements"]:
        if words[0] == instance:
            nets = [word for word in words[1:] if "=" not in word]
            return nets[:-1], nets[-1]
    raise ValueError(f"subcircuit {parent} has no instance {instance}")


def node_name(net, cell_ports, connections, prefix, parent_ports, bench_nets, top_prefix):
    # follow a net of a cell instance up to the bench's node name
    if net in cell_ports:
        parent = connections[cell_ports.index(net)]
        if parent in parent_ports:
            return bench_nets[parent_ports.index(parent)]
        return f"{top_prefix}.{parent}"
    return f"{prefix}.{net}"


def largest_terminal_voltage(waves, terminals):
    # the largest voltage between any two terminals at any time
    def wave(node):
        if node in ("0", "gnd"):
            return None
        if node not in waves:
            raise ValueError(f"no waveform for node {node}")
        values = np.asarray(waves[node], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ValueError(f"node {node} has nan or inf")
        return values

    signals = [wave(node) for node in terminals]
    length = {len(signal) for signal in signals if signal is not None}
    if len(length) != 1:
        raise ValueError("the terminals' waveforms differ in length or are all ground")
    points = length.pop()
    signals = [np.zeros(points) if signal is None else signal for signal in signals]
    largest = 0.0
    for first in range(len(signals)):
        for second in range(first + 1, len(signals)):
            largest = max(largest, float(np.max(np.abs(signals[first] - signals[second]))))
    return largest
