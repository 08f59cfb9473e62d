"""Opens the follower loops of benches/tied_x.sp at the pair gates, runs the deck and prints every loop's margins.

Runs as a command bench. ngspice cannot split a net inside a subcircuit, so this script writes clones of the
subcircuits on the way down to each opened net, with the gates on that net moved to a port of their own.
The deck finds each band's operating point once, and the injections of that band start from every node of it.
"""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import stability, wrdata
from cmfb_post import logical_lines, node_voltages, simulate, with_band, write_deck  # noqa: E402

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
         "bfb": "section B feedback pair X", "bin": "section B input pair X", "rep": "replica X port"}

# The section loops pass through the sections' own resonance and common-mode loops below a few MHz, where
# their phase turns by up to a turn, so each margin is read at the crossing modulo one turn.
# Below about 3 MHz, ten times the bias loop's unity-gain frequency, the replica's gate break also carries the
# bias loop itself, which reads as positive feedback there. Above it the replica's X loop has no unity crossing
# at all with its damper, so its peak gain up there is printed in place of a phase margin.
BIAS_LOOP_LIMIT_HZ = 3e6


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
            for line in logical_lines(text):
                words = line.split()
                if not words or line.startswith("*"):
                    continue
                keyword = words[0].lower()
                if keyword == ".subckt":
                    ports = [word.lower() for word in words[2:] if "=" not in word]
                    defaults = " ".join(word for word in words[2:] if "=" in word)
                    current = {"ports": ports, "defaults": defaults, "body": []}
                    self.subckts[words[1].lower()] = current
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

    def clone_text(self):
        return "\n\n".join(
            "\n".join([f".subckt {name} {' '.join(clone['ports'])} {clone['defaults']}".rstrip(), *clone["body"], ".ends"])
            for name, clone in self.clones.items())


def opened_circuit(deck_text, netlist):
    """The deck after its title, with its *@open lines done, its includes made absolute and the clones added."""
    top = logical_lines(deck_text)
    opens = {}
    for line in top:
        if line.lower().startswith("*@open"):
            path, net, node, gate = line.split()[1:]
            instance, *rest = path.lower().split(".")
            opens.setdefault(instance, []).append((len(sum(opens.values(), [])), rest, net.lower(), node, gate))
    if not opens:
        raise NetlistError("the deck opens no loop")

    body = []
    for line in top[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {(DECK.parent / words[1]).resolve()}"
        elif words and words[0].lower() in opens:
            name, nodes, model, parameters = split_instance(line)
            items = opens.pop(name.lower())
            clone, added, references = netlist.open_level(model, [(key, rest, net) for key, rest, net, _, _ in items])
            names = {}
            for key, _, _, node, gate in items:
                for reference, outside in zip(references[key], (node, gate)):
                    if reference[0] != "new":
                        raise NetlistError(f"the {outside} side of an opened net is already a port of {name}")
                    names[reference[1]] = outside
            line = join_instance(name, nodes + [names[port] for port in added], clone, parameters)
        body.append(line)
    if opens:
        raise NetlistError(f"no top-level instance {', '.join(opens)}")

    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    return [*body[:end], "", netlist.clone_text()]


def without_control(lines):
    """The circuit lines without the control section and the deck's own node sets."""
    result = []
    in_control = False
    for line in lines:
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif not in_control and keyword != ".nodeset":
            result.append(line)
    return result


def held_nodes(lines):
    """Nodes that a voltage source holds against ground; KLU refuses a node set on a node that nothing else touches."""
    held = set()
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0][0].lower() == "v" and "0" in words[1:3]:
            held.update(f"v({node.lower()})" for node in words[1:3] if node != "0")
    return held


def run_injections(folder, circuit):
    lines = without_control(circuit)
    held = held_nodes(lines)
    for band in BANDS:
        voltages = node_voltages(folder / f"tied_x_op{band}.ic")
        nodesets = [f".nodeset {node}={value}" for node, value in voltages.items() if node not in held]
        control = []
        for loop in LOOPS:
            control += [f"alter vp{loop} acmag = 1", SWEEP,
                        f"wrdata tied_x_{band}_{loop}_series.txt v(g{loop}) i(vp{loop})", f"alter vp{loop} acmag = 0",
                        f"alter ii{loop} acmag = 1", SWEEP,
                        f"wrdata tied_x_{band}_{loop}_shunt.txt v(g{loop}) i(vp{loop})", f"alter ii{loop} acmag = 0"]
        path = write_deck(folder, f"tied_x_band{band}", f"tied X follower loops, band {band}",
                          with_band(lines, band) + nodesets, control)
        simulate(folder, path)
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
            if loop == "rep":
                fast = freq >= BIAS_LOOP_LIMIT_HZ
                peak_db = 20 * np.log10(np.abs(gain[fast]).max())
                if peak_db >= 0:
                    raise SystemExit(f"tied_x: band {band}: the replica's X loop reaches {peak_db:.1f} dB above "
                                     f"{BIAS_LOOP_LIMIT_HZ / 1e6:g} MHz, so it has a crossing of its own to judge")
                print(f"replica_x_peak_gain_db = {peak_db:.1f}")
                continue
            margin, crossing = stability.phase_margin(freq, gain, wrap=True)
            print(f"phase_margin_deg = {margin:.1f}")
            print(f"unity_mhz = {crossing / 1e6:.1f}")


def main(folder):
    text = DECK.read_text()
    hierarchy = [(DECK.parent / line.split()[1]).resolve().read_text() for line in text.splitlines()
                 if line.lower().startswith(".include")]
    netlist = Netlist([pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), *hierarchy])
    circuit = opened_circuit(text, netlist)
    deck = folder / "tied_x_opened.sp"
    deck.write_text("\n".join([text.splitlines()[0], f".include {os.environ['SIGNOFF_HEADER']}",
                               f".include {os.environ['SIGNOFF_NETLIST']}", *circuit, "", ".end", ""]))
    simulate(folder, deck)
    run_injections(folder, circuit)
    margins(folder)


if __name__ == "__main__":
    main(pathlib.Path(os.environ["SIGNOFF_DIR"]))
