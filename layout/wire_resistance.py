"""Wiring resistance of the equalizer core from an R+C extraction"""

import argparse
import collections
import itertools
import sys

import numpy as np

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
PAIR_GATES = {"xhf": ("inp", "inn"), "xmf": ("midp", "midn")}
TAIL_GATES = ("nbias_hf", "nbias_mf")
TAIL_CURRENT_A = 0.6e-3


def net_of(node):
    return node.split("__")[0]


def read(path):
    """Wire resistors and devices of a netlist written by signoff extract."""
    resistors, devices = [], []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].startswith("Rw"):
                resistors.append((words[1], words[2], float(words[3])))
            elif words[0].startswith("X"):
                index = next((n for n, word in enumerate(words) if word in MODELS), None)
                if index is None:
                    raise SystemExit(f"wire_resistance: unknown device in '{line.strip()[:80]}'")
                values = dict(word.split("=", 1) for word in words[index + 1:] if "=" in word)
                devices.append((words[0], words[index], words[1:index], values))
    if not resistors:
        raise SystemExit(f"wire_resistance: {path} holds no wire resistor, extract it with parasitics = \"rc\"")
    return resistors, devices


class Net:
    """The wire resistors of one net, solved for the resistance between groups of its nodes."""

    def __init__(self, name, resistors):
        self.name = name
        pieces = [(a, b, ohms) for a, b, ohms in resistors if net_of(a) == name and net_of(b) == name]
        self.nodes = sorted({node for a, b, _ in pieces for node in (a, b)})
        self.index = {node: n for n, node in enumerate(self.nodes)}
        self.conductance = np.zeros((len(self.nodes), len(self.nodes)))
        for a, b, ohms in pieces:
            i, j = self.index[a], self.index[b]
            self.conductance[i, i] += 1 / ohms
            self.conductance[j, j] += 1 / ohms
            self.conductance[i, j] -= 1 / ohms
            self.conductance[j, i] -= 1 / ohms

    def voltages(self, grounded, injected):
        """Node voltages with the grounded nodes held at 0 and currents injected elsewhere."""
        held = {self.index[node] for node in grounded if node in self.index}
        if not held:
            raise SystemExit(f"wire_resistance: none of the grounded nodes is on {self.name}")
        free = [n for n in range(len(self.nodes)) if n not in held]
        current = np.zeros(len(self.nodes))
        for node, amps in injected.items():
            if node in self.index:
                current[self.index[node]] += amps
        solved = np.linalg.solve(self.conductance[np.ix_(free, free)], current[free])
        volts = np.zeros(len(self.nodes))
        volts[free] = solved
        return {node: volts[self.index[node]] for node in self.nodes}

    def between(self, first, second):
        """Resistance from the nodes of first, joined, to the nodes of second, joined."""
        first = [node for node in first if node in self.index]
        second = [node for node in second if node in self.index and node not in first]
        if not first or not second:
            return 0.0
        # Join the second group through 1 uohm links and feed 1 A into it.
        joined = Net(self.name, [])
        joined.nodes = self.nodes + ["_joined"]
        joined.index = {node: n for n, node in enumerate(joined.nodes)}
        size = len(joined.nodes)
        joined.conductance = np.zeros((size, size))
        joined.conductance[:-1, :-1] = self.conductance
        for node in second:
            i, j = joined.index[node], size - 1
            joined.conductance[i, i] += 1e6
            joined.conductance[j, j] += 1e6
            joined.conductance[i, j] -= 1e6
            joined.conductance[j, i] -= 1e6
        return joined.voltages(first, {"_joined": 1.0})["_joined"]


def groups(devices):
    """Devices joined into the schematic's elements: fingers of one transistor, halves of one load."""
    found = collections.defaultdict(list)
    for name, model, nodes, values in devices:
        nets = [net_of(node) for node in nodes]
        if model.startswith("sg13"):
            drain, gate, source = nets[:3]
            key = (model, gate, *sorted((drain, source)), values.get("l"))
        elif model == "cap_cmim":
            key = (model, name, *nets[:2])
        else:
            key = (model, *sorted(nets[:2]), values.get("w"), values.get("l"))
        found[key].append((name, nodes, values))
    return found


def label(key):
    model = key[0]
    if model == "cap_cmim":
        return f"cap {key[2]}/{key[3]}"
    if model == "rppd":
        return f"rppd {key[1]}-{key[2]} w={key[3]} l={key[4]}"
    return f"{model[-4:]} gate {key[1]} {key[2]}-{key[3]}"


def terminals(members, net):
    return [node for _, nodes, _ in members for node in nodes[:3] if net_of(node) == net]


def report(path, out):
    resistors, devices = read(path)
    elements = groups(devices)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = Net(name, resistors)
        return nets[name]

    rows = []
    for stage, gates in PAIR_GATES.items():
        for side, gate in zip(("sp", "sn"), gates):
            name = f"{stage}_{side}"
            pair = [node for key, members in elements.items() if key[0] == "sg13_lv_nmos" and key[1] == gate
                    for node in terminals(members, name)]
            for key, members in sorted(elements.items()):
                ends = terminals(members, name)
                if not ends or key[1] == gate or key[1] in TAIL_GATES:
                    continue
                if key[0] == "cap_cmim":
                    for node in ends:
                        rows.append((name, "pair sources", label(key), net(name).between(pair, [node])))
                else:
                    rows.append((name, "pair sources", label(key), net(name).between(pair, ends)))

    # nodes inside the degeneration: resistance between each two elements on them
    inner = sorted({net_of(node) for _, _, nodes, _ in devices for node in nodes[:3]
                    if net_of(node).startswith(("xhf_a", "xhf_b", "xmf_r", "xmf_mid", "xmf_c"))})
    for name in inner:
        present = [(key, terminals(members, name)) for key, members in sorted(elements.items())]
        present = [(key, ends) for key, ends in present if ends and not (key[0].startswith("sg13") and key[1] == name)]
        for (first, first_ends), (second, second_ends) in itertools.combinations(present, 2):
            if first[0] == second[0] == "cap_cmim":
                continue
            rows.append((name, label(first), label(second), net(name).between(first_ends, second_ends)))

    # Tail return: the rise of each tail's sources over the vss port with
    # every tail drawing its current.
    tails = [(key, members) for key, members in elements.items() if key[0] == "sg13_lv_nmos" and key[1] in TAIL_GATES]
    injected = collections.Counter()
    for key, members in tails:
        for _, nodes, _ in members:
            source = next(node for node in (nodes[0], nodes[2]) if net_of(node) == "vss")
            injected[source] += TAIL_CURRENT_A / len(members)
    rise = net("vss").voltages(["vss"], injected)
    for key, members in sorted(tails):
        drain = [net_of(node) for node in (members[0][1][0], members[0][1][2]) if net_of(node) != "vss"][0]
        sources = [node for _, nodes, _ in members for node in (nodes[0], nodes[2]) if net_of(node) == "vss"]
        worst = max(rise[node] for node in sources)
        rows.append(("vss", f"tail on {drain}", "rise at 0.6 mA a tail (mV)", worst * 1e3))

    out.write("net,from,to,ohm\n")
    for row in rows:
        out.write(f"{row[0]},{row[1]},{row[2]},{row[3]:.3f}\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    args = parser.parse_args()
    report(args.netlist, sys.stdout)
