import re
from dataclasses import dataclass, field

from poplin.kit.asap7 import _logical_lines

SUPPLIES = {"VDD": 1, "VSS": 0}


class NodeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # "n" or "p"
    drain: str
    gate: str
    source: str


@dataclass
class Circuit:
    """A cell flattened to nets. The PM_ resistor networks join their nodes into one net, and
    each net keeps the names ngspice gives its nodes below the testbench instance."""
    name: str
    ports: list
    devices: list
    nets: dict = field(default_factory=dict)      # node name in the cell -> net name
    nodes: dict = field(default_factory=dict)     # net name -> ngspice node names


class _Union:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def _blocks(text):
    blocks, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = blocks[words[1]] = {"ports": words[2:], "lines": []}
        elif head.startswith(".ends"):
            current = None
        elif current is not None:
            current["lines"].append(words)
    return blocks


def _device_kind(model):
    if model.lower().startswith("nmos"):
        return "n"
    if model.lower().startswith("pmos"):
        return "p"
    raise NodeError(f"device model {model!r} is neither nmos nor pmos")


def read_circuit(text, cell, instance="xdut"):
    """The cell of a prepared netlist as nets, devices and ngspice node names."""
    blocks = _blocks(text)
    if cell not in blocks:
        raise NodeError(f"cell {cell} is not in the netlist")
    top = blocks[cell]
    ports = top["ports"]
    union = _Union()
    devices = []
    ngspice_names = {}          # key (top node or (instance, inner node)) -> ngspice name
    supplies = {port.upper(): port for port in ports if port.upper() in SUPPLIES}

    def top_node(name):
        # Nodes are case-blind in SPICE, and the cell names its supplies in capitals while
        # its PM_ instances use lower case.
        name = supplies.get(name.upper(), name)
        key = name.upper()
        if key not in ngspice_names:
            port = next((p for p in ports if p.upper() == key), None)
            ngspice_names[key] = port.lower() if port else f"{instance}.{name.lower()}"
        union.find(key)
        return key

    for port in ports:
        top_node(port)
    for words in top["lines"]:
        head = words[0][0].lower()
        if head == "n" or head == "m":
            if len(words) < 6:
                raise NodeError(f"{cell}: device line too short: {' '.join(words)}")
            drain, gate, source = (top_node(word) for word in words[1:4])
            top_node(words[4])
            devices.append(Device(words[0], _device_kind(words[5]), drain, gate, source))
        elif head == "x":
            name = words[-1]
            if name not in blocks:
                raise NodeError(f"{cell}: instance {words[0]} calls unknown subcircuit {name}")
            inner = blocks[name]
            outer = [top_node(word) for word in words[1:-1]]
            if len(outer) != len(inner["ports"]):
                raise NodeError(f"{cell}: instance {words[0]} has {len(outer)} nodes, "
                                f"{name} has {len(inner['ports'])} ports")
            local = {port.upper(): node for port, node in zip(inner["ports"], outer)}

            def inner_node(node, prefix=words[0].lower()):
                key = node.upper()
                if key in local:
                    return local[key]
                whole = (prefix, key)
                if whole not in ngspice_names:
                    ngspice_names[whole] = f"{instance}.{prefix}.{node.lower()}"
                union.find(whole)
                return whole

            for port in inner["ports"]:
                inner_node(port)
            for inner_words in inner["lines"]:
                kind = inner_words[0][0].lower()
                if kind == "r":
                    union.join(inner_node(inner_words[1]), inner_node(inner_words[2]))
                elif kind == "c":
                    inner_node(inner_words[1])
                    inner_node(inner_words[2])
                else:
                    raise NodeError(f"{name}: unexpected element {inner_words[0]}")
        elif head == "c":
            top_node(words[1])
            top_node(words[2])
        else:
            raise NodeError(f"{cell}: unexpected element {words[0]}")

    circuit = Circuit(cell, ports, [])
    members = {}
    for key in ngspice_names:
        members.setdefault(union.find(key), []).append(key)
    for group in members.values():
        tops = sorted(key for key in group if isinstance(key, str))
        named = [p.upper() for p in ports if p.upper() in tops]
        net = (named or sorted(tops, key=_net_order) or [None])[0]
        if net is None:
            raise NodeError(f"{cell}: a resistor network reaches no node of the cell")
        for key in group:
            circuit.nets[key] = net
        circuit.nodes[net] = sorted(ngspice_names[key] for key in group)
    circuit.devices = [Device(d.name, d.kind, circuit.nets[d.drain], circuit.nets[d.gate],
                              circuit.nets[d.source]) for d in devices]
    circuit.nets = {key: net for key, net in circuit.nets.items() if isinstance(key, str)}
    return circuit


def _net_order(name):
    """Extracted net names (N_8_1) ahead of device terminal names (N_M1_d)."""
    return (bool(re.fullmatch(r"N_M\d+_[DGS]", name)), len(name), name)


# SWITCH-LEVEL PASS

def levels(circuit, inputs, vector):
    """(level of every driven net, {listed net: "floating" or "threshold"}) for one input vector.

    A net is driven when a path of on transistors ties it to a supply or an input at a level
    the path passes at full swing: NMOS passes a low, PMOS a high. Every other net is listed:
    floating when no on transistor joins it to a driven net, and held through a threshold drop
    otherwise. Gates are evaluated until
    nothing changes. A net pulled both ways, or a gate left on a listed net, is an error."""
    if len(vector) != len(inputs):
        raise NodeError(f"{circuit.name}: vector {vector} does not match inputs {inputs}")
    fixed = {}
    for port in circuit.ports:
        key = port.upper()
        if key in SUPPLIES:
            fixed[circuit.nets[key]] = SUPPLIES[key]
    for pin, value in zip(inputs, vector):
        if value not in (0, 1):
            raise NodeError(f"{circuit.name}: input {pin} level {value!r} is not 0 or 1")
        fixed[circuit.nets[pin.upper()]] = value

    known = dict(fixed)
    while True:
        reach = {0: set(), 1: set()}
        for level, kind in ((0, "n"), (1, "p")):
            on = [d for d in circuit.devices if d.kind == kind and known.get(d.gate) == (1 if kind == "n" else 0)]
            frontier = [net for net, value in fixed.items() if value == level]
            seen = set(frontier)
            while frontier:
                net = frontier.pop()
                for device in on:
                    for here, there in ((device.drain, device.source), (device.source, device.drain)):
                        if here == net and there not in seen and there not in fixed:
                            seen.add(there)
                            frontier.append(there)
            reach[level] = seen - set(fixed)
        fought = sorted(reach[0] & reach[1])
        if fought:
            raise NodeError(f"{circuit.name}: nets {', '.join(fought)} are pulled both ways at {vector}")
        found = dict(fixed)
        found.update({net: 0 for net in reach[0]})
        found.update({net: 1 for net in reach[1]})
        if found == known:
            break
        known = found

    undriven = {net for net in circuit.nodes if net not in known}
    undriven_gates = sorted({d.gate for d in circuit.devices if d.gate in undriven})
    if undriven_gates:
        raise NodeError(f"{circuit.name}: gates on listed nets {', '.join(undriven_gates)} at {vector}")

    joined = set(known)
    frontier = list(known)
    on = [d for d in circuit.devices if known[d.gate] == (1 if d.kind == "n" else 0)]
    while frontier:
        net = frontier.pop()
        for device in on:
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here == net and there not in joined:
                    joined.add(there)
                    frontier.append(there)
    listed = {net: "threshold" if net in joined else "floating" for net in sorted(undriven)}
    return known, listed


def channel_kinds(circuit, net):
    """Device kinds ("n", "p") whose drain or source lies on the net."""
    return {device.kind for device in circuit.devices if net in (device.drain, device.source)}
