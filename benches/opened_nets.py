"""Opens loops and brings inner nets out of the subcircuits that a deck instances, for the injection benches.

ngspice cannot split a net inside a subcircuit, so clones of the subcircuits on the way down to each opened net
are written, with the gates on that net moved to a port of their own. The deck names what to open in lines
`*@open INSTANCE[.PATH] NET NODE_SIDE GATE_SIDE`, and the nets to bring out in `*@port INSTANCE NET OUTSIDE`.
"""

import os
import pathlib
import re

import staging
from measure import stability, wrdata

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


class NetlistError(Exception):
    pass


def split_instance(line):
    """(name, nodes, model, parameters) of an X line; parameters is the text from the first name=value on."""
    head = re.split(r"\s+\S+=", line, maxsplit=1)[0]
    tokens = head.split()
    return tokens[0], [node.lower() for node in tokens[1:-1]], tokens[-1].lower(), line[len(head):]


def join_instance(name, nodes, model, parameters):
    return " ".join([name, *nodes, model]) + parameters


class Netlist:
    def __init__(self, texts):
        self.subckts = {}
        for text in texts:
            current = None
            for line in staging.logical_lines(text):
                words = line.split()
                if not words or line.startswith("*"):
                    continue
                keyword = words[0].lower()
                if keyword == ".subckt":
                    ports = [word.lower() for word in words[2:] if "=" not in word]
                    defaults = " ".join(word for word in words[2:] if "=" in word)
                    current = {"ports": ports, "defaults": defaults, "body": []}
                    # ngspice keeps the first definition, so the extracted section B in the run's netlist
                    # stands in for the schematic one that the deck includes after it
                    self.subckts.setdefault(words[1].lower(), current)
                elif keyword == ".ends":
                    current = None
                elif current is not None:
                    current["body"].append(line)
        self.clones = {}

    def instances(self, name):
        for index, line in enumerate(self.subckts[name]["body"]):
            if line[0].lower() == "x":
                yield index, split_instance(line)

    def reaches_gate(self, name, port):
        """True if a MOS gate inside subcircuit name connects, at any depth, to its port."""
        for _, (_, nodes, model, _) in self.instances(name):
            if model in MOS and nodes[1] == port:
                return True
            if model in self.subckts:
                child = self.subckts[model]["ports"]
                if any(node == port and self.reaches_gate(model, child[position]) for position, node in enumerate(nodes)):
                    return True
        return False

    def move_gates(self, body, net, gate):
        """Moves every gate that net reaches in body to gate; returns the new body and whether any moved."""
        moved = False
        result = []
        for line in body:
            if line[0].lower() == "x":
                name, nodes, model, parameters = split_instance(line)
                if model in MOS and nodes[1] == net:
                    nodes[1] = gate
                    moved = True
                elif model in self.subckts:
                    child = self.subckts[model]["ports"]
                    positions = [p for p, node in enumerate(nodes) if node == net and self.reaches_gate(model, child[p])]
                    if len(positions) > 1:
                        raise NetlistError(f"{name} has gates on {net} through more than one port")
                    if positions:
                        model = self.gate_clone(model, child[positions[0]])
                        nodes.append(gate)
                        moved = True
                line = join_instance(name, nodes, model, parameters)
            result.append(line)
        return result, moved

    def gate_clone(self, name, port):
        """Subcircuit name with the gates on port moved to one more port at the end.

        The clone is a subcircuit too, so that a second net opened through the same instance clones it again.
        """
        clone = f"{name}__gates_{port}"
        if clone not in self.clones:
            gate = f"opened_{port}_gate"
            body, _ = self.move_gates(self.subckts[name]["body"], port, gate)
            self.clones[clone] = {"ports": self.subckts[name]["ports"] + [gate],
                                  "defaults": self.subckts[name]["defaults"], "body": body}
            self.subckts[clone] = self.clones[clone]
        return clone

    def open_level(self, name, opens):
        """Clone of subcircuit name with every open (key, instance path, net) below it done.

        Returns the clone's name, its added ports, and for each key the node side and the gate side as
        ("port", index) for a port that the clone already had or ("new", port name) for an added one.
        """
        subckt = self.subckts[name]
        body = list(subckt["body"])
        ports = list(subckt["ports"])
        local = {}

        for key, path, net in opens:
            if path:
                continue
            gate = f"opened{key}_gate"
            body, moved = self.move_gates(body, net, gate)
            if not moved:
                raise NetlistError(f"no gate is reached from net {net} of {name}")
            local[key] = (net, gate)

        children = {}
        for key, path, net in opens:
            if path:
                children.setdefault(path[0], []).append((key, path[1:], net))
        for instance, child_opens in children.items():
            found = [index for index, (name_, _, _, _) in self.instances(name) if name_.lower() == instance]
            if len(found) != 1:
                raise NetlistError(f"no instance {instance} in {name}")
            index = found[0]
            name_, nodes, model, parameters = split_instance(body[index])
            clone, added, references = self.open_level(model, child_opens)
            taken = {word.lower() for line in body for word in line.split()}
            nets = {}
            for port in added:
                # the same net opened in two instances comes up under the instance's name the second time
                net = port if port not in taken else f"{instance}_{port}"
                if net in taken:
                    raise NetlistError(f"net {net} of {name} would be shorted to an opened net")
                nets[port] = net
                nodes.append(net)
            body[index] = join_instance(name_, nodes, clone, parameters)
            for key, _, _ in child_opens:
                local[key] = tuple(nodes[reference[1]] if reference[0] == "port" else nets[reference[1]]
                                   for reference in references[key])

        added = []
        references = {}
        for key, (node, gate) in local.items():
            sides = []
            for net in (node, gate):
                if net in ports:
                    sides.append(("port", ports.index(net)))
                else:
                    ports.append(net)
                    added.append(net)
                    sides.append(("new", net))
            references[key] = sides

        clone = f"{name}__opened_" + "_".join(str(key) for key in sorted(local))
        self.clones[clone] = {"ports": ports, "defaults": subckt["defaults"], "body": body}
        return clone, added, references

    def net_name(self, name, path, net):
        """ngspice's name of net in the instance at path below subcircuit name: a port's position, else a dotted name."""
        if path:
            found = [(nodes, model) for _, (instance, nodes, model, _) in self.instances(name) if instance.lower() == path[0]]
            if len(found) != 1:
                raise NetlistError(f"no instance {path[0]} in {name}")
            nodes, model = found[0]
            inner = self.net_name(model, path[1:], net)
            if isinstance(inner, str):
                return f"{path[0]}.{inner}"
            net = nodes[inner]
        ports = self.subckts[name]["ports"]
        return ports.index(net) if net in ports else net

    def port_level(self, name, items):
        """Clone of subcircuit name with nets brought out as its last ports, in the order of items.

        Each item is (instance path below name, net, outside name). A net of name itself keeps its name as
        the port; each level above it takes the outside name.
        """
        subckt = self.subckts[name]
        body = list(subckt["body"])
        used = {node.lower() for line in body for node in line.split()[1:]}
        ports = list(subckt["ports"])

        children = {}
        for path, net, outside in items:
            if path:
                children.setdefault(path[0], []).append((path[1:], net, outside))
        for instance, below in children.items():
            found = [index for index, (name_, _, _, _) in self.instances(name) if name_.lower() == instance]
            if len(found) != 1:
                raise NetlistError(f"no instance {instance} in {name}")
            name_, nodes, model, parameters = split_instance(body[found[0]])
            if model not in self.subckts:
                raise NetlistError(f"{instance} in {name} is no subcircuit")
            clone = self.port_level(model, below)
            for *_, outside in below:
                if outside in used:
                    raise NetlistError(f"net {outside} of {name} would be shorted to a brought-out net")
            body[found[0]] = join_instance(name_, nodes + [outside for *_, outside in below], clone, parameters)

        for path, net, outside in items:
            if path:
                ports.append(outside)
            elif net in ports:
                raise NetlistError(f"{net} is a port of {name} already")
            elif net not in used:
                raise NetlistError(f"no net {net} in {name}")
            else:
                ports.append(net)

        clone = f"{name}__ports_" + "_".join(outside for *_, outside in items)
        self.clones[clone] = {"ports": ports, "defaults": subckt["defaults"], "body": body}
        self.subckts[clone] = self.clones[clone]
        return clone

    def clone_text(self):
        return "\n\n".join(
            "\n".join([f".subckt {name} {' '.join(clone['ports'])} {clone['defaults']}".rstrip(), *clone["body"], ".ends"])
            for name, clone in self.clones.items())


def read_opens(lines):
    """The deck's *@open lines as (instance, path below it, net, node side, gate side)."""
    opens = []
    for line in lines:
        if line.lower().startswith("*@open"):
            path, net, node, gate = line.lower().split()[1:]
            instance, *rest = path.split(".")
            opens.append((instance, rest, net, node, gate))
    return opens


def read_ports(lines):
    """The deck's *@port lines as {instance: [(path below it, net, outside name)]}."""
    ports = {}
    for line in lines:
        if line.lower().startswith("*@port"):
            path, net, outside = line.lower().split()[1:]
            instance, *rest = path.split(".")
            ports.setdefault(instance, []).append((rest, net, outside))
    return ports


def brought_out(lines, netlist, ports):
    """The circuit lines with the inner nets of each *@port line brought out of its instance.

    Returns the lines and, for each brought-out net, its name in the circuit as written and its outside name.
    """
    ports = dict(ports)
    result = []
    renames = {}
    for line in lines:
        if staging.element(line) in ports:
            name, nodes, model, parameters = split_instance(line)
            here = ports.pop(name.lower())
            for path, net, outside in here:
                inner = netlist.net_name(model, path, net)
                if not isinstance(inner, str):
                    raise NetlistError(f"{net} is a port of {name} already")
                renames[f"v({name.lower()}.{inner})"] = (f"v({outside})",)
            clone = netlist.port_level(model, here)
            line = join_instance(name, nodes + [outside for *_, outside in here], clone, parameters)
        result.append(line)
    if ports:
        raise NetlistError(f"no top-level instance {', '.join(ports)}")
    return result, renames


def opened_circuit(lines, netlist, opens):
    """The circuit lines with every open done, and for each opened net its closed name and its two sides."""
    items = {}
    for key, (instance, rest, net, node, gate) in enumerate(opens):
        items.setdefault(instance, []).append((key, rest, net, node, gate))

    result = []
    renames = {}
    for line in lines:
        if staging.element(line) in items:
            name, nodes, model, parameters = split_instance(line)
            here = items.pop(name.lower())
            clone, added, references = netlist.open_level(model, [(key, rest, net) for key, rest, net, _, _ in here])
            names = {}
            for key, rest, net, node, gate in here:
                for reference, outside in zip(references[key], (node, gate)):
                    if reference[0] != "new":
                        raise NetlistError(f"the {outside} side of an opened net is already a port of {name}")
                    names[reference[1]] = outside
                inner = netlist.net_name(model, rest, net)
                closed = f"{name.lower()}.{inner}" if isinstance(inner, str) else nodes[inner]
                renames[f"v({closed})"] = (f"v({node})", f"v({gate})")
            line = join_instance(name, nodes + [names[port] for port in added], clone, parameters)
        result.append(line)
    if items:
        raise NetlistError(f"no top-level instance {', '.join(items)}")
    return result, renames


def closed_circuit(lines, sides):
    """The circuit without the probes and injections, which alone touch the opened sides and brought-out nets."""
    return [line for line in lines if not (staging.element(line) and sides & set(line.lower().split()[1:]))]


def held_nodes(lines):
    """Nodes that a voltage source holds against ground; KLU refuses a node set on a node that nothing else touches."""
    held = set()
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0][0].lower() == "v" and "0" in words[1:3]:
            held.update(f"v({node.lower()})" for node in words[1:3] if node != "0")
    return held


# Any of these in an injection run's log means that Newton missed the written operating point and ngspice
# went on to find one of its own.
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.I)


def prepared(deck, folder, bands, name):
    """The deck's circuit with its nets opened and brought out, and its node sets in every band.

    The node sets come from the closed circuit as the deck writes it, without its probes and injections.
    The probes are 0 V and the injections 0 A at DC, so the closed circuit's operating point is the opened
    one's, with each opened net's voltage on both its sides.
    """
    lines, _ = staging.split_deck(deck)
    lines = staging.with_parameters(lines, os.environ)
    hierarchy = [pathlib.Path(line.split()[1]).read_text() for line in lines if line.lower().startswith(".include")]
    netlist = Netlist([pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), *hierarchy])
    opens, ports = read_opens(lines), read_ports(lines)
    if not opens and not ports:
        raise NetlistError("the deck opens no loop and brings out no net")

    circuit, renames = brought_out(lines, netlist, ports)
    circuit, opened = opened_circuit(circuit, netlist, opens)
    renames.update(opened)
    clones = folder / f"{name}_clones.spice"
    clones.write_text(netlist.clone_text() + "\n")
    circuit.append(f".include {clones}")

    sides = {side for *_, node, gate in opens for side in (node, gate)}
    sides |= {outside for items in ports.values() for *_, outside in items}
    _, staged = staging.stage_nodesets(folder, closed_circuit(lines, sides), bands)
    nodesets = {}
    for band in bands:
        nodesets[band] = []
        for line in staged[band]:
            node, value = line.split()[1].split("=")
            nodesets[band] += [f".nodeset {side}={value}" for side in renames.get(node, (node,))]
    return circuit, nodesets


def operating_point(folder, name, circuit, band, nodesets):
    """The opened circuit's operating point in one band, from the staged node sets, written out."""
    path = staging.write_deck(folder, f"{name}_op_band{band}", f"{name} operating point, band {band}",
                              staging.with_band(circuit, band) + nodesets,
                              [staging.FALLBACK, "op", f"wrnodev {name}_op{band}.ic"])
    staging.simulate(folder, path)
    return staging.node_voltages(folder / f"{name}_op{band}.ic")


def run_from(folder, name, circuit, band, voltages, control):
    """One band's analyses from node sets on every node of its operating point, which Newton must keep."""
    held = held_nodes(circuit)
    nodesets = [f".nodeset {node}={value}" for node, value in voltages.items() if node not in held]
    path = staging.write_deck(folder, f"{name}_band{band}", f"{name}, band {band}",
                              staging.with_band(circuit, band) + nodesets, control)
    staging.simulate(folder, path)
    fallback = [line for line in path.with_suffix(".log").read_text().splitlines() if FALLBACK.search(line)]
    if fallback:
        raise SystemExit(f"{name}: band {band}: the analyses did not start from the written operating point "
                         f"({fallback[0].strip()}); see {path.stem}.log")


def injections(name, band, loop, gate, sweep):
    """Control lines of the series and the shunt injection at probe vp<loop>, whose gate side is net gate."""
    control = []
    for injection, source in (("series", f"vp{loop}"), ("shunt", f"ii{loop}")):
        control += [f"alter {source} acmag = 1", sweep,
                    f"wrdata {name}_{band}_{loop}_{injection}.txt v({gate}) i(vp{loop})", f"alter {source} acmag = 0"]
    return control


def loop_gain(folder, name, band, loop, gate):
    """Frequencies and loop gain at probe vp<loop> from its two injection runs."""
    runs = []
    for injection in ("series", "shunt"):
        data = wrdata.read(folder / f"{name}_{band}_{loop}_{injection}.txt")
        # ngspice's probe current runs from the gate side to the node, against the loop
        runs.append((data["frequency"], data[f"v({gate})"], -data[f"i(vp{loop})"]))
    (freq, v_series, i_series), (freq_shunt, v_shunt, i_shunt) = runs
    if freq.size != freq_shunt.size or not (freq == freq_shunt).all():
        raise SystemExit(f"{name}: band {band}, loop {loop}: the two injection runs have different sweeps")
    return freq, stability.loop_gain(v_series, i_series, v_shunt, i_shunt)
