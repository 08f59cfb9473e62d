"""Opens the follower loops of benches/tied_x.sp at the pair gates, runs two injections at each break and prints every loop's margins.

Runs as a command bench. ngspice cannot split a net inside a subcircuit, so this script writes clones of the
subcircuits on the way down to each opened net, with the gates on that net moved to a port of their own.
"""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import staging  # noqa: E402
from measure import stability, wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tied_x.sp"
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
BANDS = range(4)
SWEEP = "ac dec 40 1e4 1e10"

# Any of these in an injection run's log means that Newton missed the written operating point and ngspice
# went on to find one of its own.
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.I)

# printed in this order in every band
LOOPS = {"afb": "section A feedback pair X", "ain": "section A input pair X",
         "bfb": "section B feedback pair X", "bin": "section B input pair X", "rep": "replica X port, vbn held"}

# The section loops pass through the sections' own resonance and common-mode loops below a few MHz, where
# their phase turns by up to a turn, so each margin is read at the crossing modulo one turn. The replica's
# loop is measured with vbn held at AC ground (the deck's chold), so it is its follower loop alone and is
# read as a plain loop.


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
        """Subcircuit name with the gates on port moved to one more port at the end."""
        clone = f"{name}__gates_{port}"
        if clone not in self.clones:
            body, _ = self.move_gates(self.subckts[name]["body"], port, "opened_gate")
            self.clones[clone] = {"ports": self.subckts[name]["ports"] + ["opened_gate"],
                                  "defaults": self.subckts[name]["defaults"], "body": body}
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
                if port in taken:
                    raise NetlistError(f"net {port} of {name} would be shorted to an opened net")
                nets[port] = port
                nodes.append(port)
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
    if not opens:
        raise NetlistError("the deck opens no loop")
    return opens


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


def closed_circuit(lines, opens):
    """The circuit without the probes and injections, which alone touch the opened sides."""
    sides = {side for *_, node, gate in opens for side in (node, gate)}
    return [line for line in lines if not (staging.element(line) and sides & set(line.lower().split()[1:]))]


def held_nodes(lines):
    """Nodes that a voltage source holds against ground; KLU refuses a node set on a node that nothing else touches."""
    held = set()
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0][0].lower() == "v" and "0" in words[1:3]:
            held.update(f"v({node.lower()})" for node in words[1:3] if node != "0")
    return held


def operating_point(folder, circuit, band, nodesets):
    """The opened circuit's operating point in one band, from the staged node sets, written out."""
    path = staging.write_deck(folder, f"tied_x_op_band{band}", f"tied X operating point, band {band}",
                              staging.with_band(circuit, band) + nodesets,
                              [staging.FALLBACK, "op", f"wrnodev tied_x_op{band}.ic"])
    staging.simulate(folder, path)
    return staging.node_voltages(folder / f"tied_x_op{band}.ic")


def run_injections(folder, circuit, band, voltages):
    held = held_nodes(circuit)
    nodesets = [f".nodeset {node}={value}" for node, value in voltages.items() if node not in held]
    control = []
    for loop in LOOPS:
        if loop == "rep":
            control.append("alter chold = 1")
        control += [f"alter vp{loop} acmag = 1", SWEEP,
                    f"wrdata tied_x_{band}_{loop}_series.txt v(g{loop}) i(vp{loop})", f"alter vp{loop} acmag = 0",
                    f"alter ii{loop} acmag = 1", SWEEP,
                    f"wrdata tied_x_{band}_{loop}_shunt.txt v(g{loop}) i(vp{loop})", f"alter ii{loop} acmag = 0"]
        if loop == "rep":
            control.append("alter chold = 1e-18")
    path = staging.write_deck(folder, f"tied_x_band{band}", f"tied X follower loops, band {band}",
                              staging.with_band(circuit, band) + nodesets, control)
    staging.simulate(folder, path)
    fallback = [line for line in path.with_suffix(".log").read_text().splitlines() if FALLBACK.search(line)]
    if fallback:
        raise SystemExit(f"tied_x: band {band}: the injections did not start from the written operating point "
                         f"({fallback[0].strip()}); see {path.stem}.log")


def loop_gains(folder, band, loop):
    runs = []
    for injection in ("series", "shunt"):
        data = wrdata.read(folder / f"tied_x_{band}_{loop}_{injection}.txt")
        # ngspice's probe current runs from the gate side to the node, against the loop
        runs.append((data["frequency"], data[f"v(g{loop})"], -data[f"i(vp{loop})"]))
    (freq, v_series, i_series), (freq_shunt, v_shunt, i_shunt) = runs
    if freq.size != freq_shunt.size or not (freq == freq_shunt).all():
        raise SystemExit(f"tied_x: band {band}, {LOOPS[loop]}: the two injection runs have different sweeps")
    return freq, stability.loop_gain(v_series, i_series, v_shunt, i_shunt)


def margins(folder):
    for band in range(4):
        for loop in LOOPS:
            freq, gain = loop_gains(folder, band, loop)
            margin, crossing = stability.phase_margin(freq, gain, wrap=loop != "rep")
            print(f"phase_margin_deg = {margin:.1f}")
            print(f"unity_mhz = {crossing / 1e6:.1f}")


def main(folder):
    lines, _ = staging.split_deck(DECK)
    lines = staging.with_parameters(lines, os.environ)
    hierarchy = [pathlib.Path(line.split()[1]).read_text() for line in lines if line.lower().startswith(".include")]
    netlist = Netlist([pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), *hierarchy])
    opens = read_opens(lines)
    circuit, renames = opened_circuit(lines, netlist, opens)
    clones = folder / "tied_x_clones.spice"
    clones.write_text(netlist.clone_text() + "\n")
    circuit.append(f".include {clones}")

    # The probes are 0 V at DC, so the closed circuit's operating point is the opened one's, with each
    # opened net's voltage on both its sides.
    _, staged = staging.stage_nodesets(folder, closed_circuit(lines, opens), BANDS)
    for band in BANDS:
        nodesets = []
        for line in staged[band]:
            node, value = line.split()[1].split("=")
            nodesets += [f".nodeset {side}={value}" for side in renames.get(node, (node,))]
        run_injections(folder, circuit, band, operating_point(folder, circuit, band, nodesets))
    margins(folder)


if __name__ == "__main__":
    main(pathlib.Path(os.environ["SIGNOFF_DIR"]))
