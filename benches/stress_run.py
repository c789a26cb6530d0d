"""Largest terminal voltage of every 1.8 V transistor on the tank and RF nets."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure
from measure import stress
from spice_decks import build_deck, prepare, run, top_level

# instance in the analog top, its cell, and the cell's ports that carry the tank or the RF
TANK_INSTANCES = {
    "xvco": ("vco_core", {"lop", "lon", "tail"}),
    "xbank": ("freq_bank", {"lop", "lon"}),
    "xmixer": ("mixer_quad", {"rfp", "rfn", "ifp", "ifn", "lop", "lon"}),
    "xmatch": ("input_match", {"rfp", "rfn", "xp", "xn"}),
    "xdet": ("peak_detector", {"lop", "lon"}),
}
SAVED = "v(xdut.lop) v(xdut.lon)"


def bench_connections(deck):
    # the bench's nets on the analog top, in port order
    found = re.findall(r"(?m)^xdut (.*) flex_tank\s*$", deck)
    if len(found) != 1:
        raise ValueError(f"the deck has {len(found)} flex_tank instances, expected one")
    return found[0].lower().split()


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = os.environ["SIGNOFF_VDD"]
    prepare(folder)

    # find every 1.8 V transistor with a terminal on the tank or RF nets, or on a plate that a MIM
    # couples to them, and its nodes in the bench
    deck = build_deck("stress.sp", {".param vdd=1.8": f".param vdd={vdd}"})
    cells = stress.subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text() + "\n" + top_level())
    top_ports = cells["flex_tank"]["ports"]
    bench_nets = bench_connections(deck)
    devices = []
    for instance, (cell, ports) in TANK_INSTANCES.items():
        connections, found_cell = stress.instance_nets(cells, "flex_tank", instance)
        if found_cell != cell:
            raise ValueError(f"{instance} holds {found_cell}, expected {cell}")
        rf_nets = stress.coupled_nets(cells, cell, ports)
        for name, nets in stress.mos_terminals(cells, cell):
            if not rf_nets & set(nets):
                continue
            nodes = [stress.node_name(net, cells[cell]["ports"], connections, f"xdut.{instance}", top_ports, bench_nets, "xdut")
                     for net in nets]
            devices.append((cell, f"{instance}.{name}", nodes))
    nodes = sorted({node for _, _, terminals in devices for node in terminals if node not in ("0", "gnd")})
    print(f"{len(devices)} transistors on {len(nodes)} nodes", file=sys.stderr)

    # run every bank code at tail codes 8 and 15
    vectors = " ".join(f"v({node})" for node in nodes)
    deck = deck.replace(f"save {SAVED}", f"save {vectors}", 1).replace(f"wrdata stress.txt {SAVED}", f"wrdata stress.txt {vectors}", 1)
    run(folder, "stress.sp", deck)
    table = measure.read_wrdata(folder / "stress.txt")
    waves = {name[2:-1]: values for name, values in table.items() if name.startswith("v(")}

    # print the worst device of each cell, then the worst of all, over every terminal pair and
    # over the gate oxide alone (gate to drain, source and body)
    worst = {}
    oxide = 0.0
    for cell, name, terminals in devices:
        volts = stress.largest_terminal_voltage(waves, terminals)
        drain, gate_node, source, body = terminals
        gate = max(stress.largest_terminal_voltage(waves, [gate_node, other]) for other in (drain, source, body))
        oxide = max(oxide, gate)
        print(f"{name}: {volts:.3f} V, gate {gate:.3f} V", file=sys.stderr)
        if cell not in worst or volts > worst[cell][1]:
            worst[cell] = (name, volts)
    for cell, (name, volts) in worst.items():
        print(f"{cell}: worst {name} at {volts:.3f} V", file=sys.stderr)
        print(f"{cell}_max_v = {volts:.4f}")
    print(f"gate_max_v = {oxide:.4f}")
    print(f"device_max_v = {max(volts for _, volts in worst.values()):.4f}")


if __name__ == "__main__":
    main()
