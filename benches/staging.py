"""Run a channel deck from an operating point found in stages, in place of its transient operating point.

usage: python3 benches/staging.py DECK [--bands 0,1,2,3] [--post SCRIPT]

Newton fails on the whole channel from a handful of node sets, and the 80 us transient operating point stops
at slow_cold, so the operating point is found in three steps, in the run folder ($SIGNOFF_DIR):

1. the bias loop alone starts up from a 1 us supply ramp with 20 pF on its tail line, in every band, because
   the band sets the string's tap (stage_bias_band*);
2. the rest of the deck runs an op with vbn, vbp and vcm held at the loop's voltages (stage_held); away
   from 27 C, where that op fails, a DC sweep of the temperature from 27 C carries it to the deck's own,
   and where that fails too, the transient op runs again with 1 fF on every node, and then without the
   deck's own node sets;
3. the deck itself runs from the union of both as node sets, one band at a time, where Newton converges.

The deck keeps its own control section. A `foreach b` loop over the bands is unrolled into one run per band,
and its optran lines give way to Newton with a short transient fallback, because the node sets now place
the operating point.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BIAS_LINES = ("vbn", "vbp", "vcm")

# Newton, then gmin stepping; where both fail, a short transient operating point in place of source stepping,
# which ran for half an hour at slow_cold. reset restores the default, so this follows every reset.
FALLBACK = "optran 1 1 0 50n 20u 0"
CSHUNT = "option cshunt=1e-15"

# elements that the bias-loop stage keeps besides the loop: supplies, trim drivers and the tail probe
KEEP = re.compile(r"(vdd|vss|vt\d|rt\d|vprobe|iprobe)$", re.I)


class StageError(SystemExit):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split_deck(path, titled=True):
    """Circuit lines (absolute includes, no title or .end) and the control lines of a deck."""
    circuit, control = [], []
    in_control = False
    for line in logical_lines(path.read_text())[1 if titled else 0:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            control.append(line)
        elif keyword == ".end":
            continue
        elif keyword == ".include":
            target = (path.parent / words[1]).resolve()
            # the benches' own drive files are part of the deck; cell files are definitions
            if target.is_relative_to(ROOT / "benches"):
                circuit += split_deck(target, titled=False)[0]
            else:
                circuit.append(f".include {target}")
        else:
            circuit.append(line)
    return circuit, control


def element(line):
    words = line.split()
    return words[0].lower() if words and not words[0].startswith(("*", ".")) else None


def write_deck(folder, name, title, lines, control, klu=True):
    """A deck on the run's header and netlist; KLU for the stages, the default solver where noise runs."""
    path = folder / f"{name}.sp"
    path.write_text("\n".join([f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}",
                               f".include {os.environ['SIGNOFF_NETLIST']}", *lines, "", ".option klu" if klu else "",
                               ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                               *control, ".endc", ".end", ""]))
    return path


def simulate(folder, path):
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    path.with_suffix(".log").write_text(output)
    failed = [line for line in output.splitlines() if line.strip().lower().startswith("error")]
    if run.returncode != 0 or failed:
        raise StageError(f"{path.stem}: ngspice failed ({failed[0] if failed else f'exit {run.returncode}'}); "
                         f"see {path.stem}.log")
    return output


def node_voltages(path):
    """Voltages from a wrnodev file; an operating point that did not converge fails."""
    try:
        lines = [line for line in path.read_text().splitlines() if line.startswith(".ic ")]
    except OSError as error:
        raise StageError(f"no operating point written: {error}") from None
    if not lines or any("nan" in line.lower() for line in lines):
        raise StageError(f"{path.name}: the operating point did not converge")
    return {line[4:].split("=")[0].strip().lower(): line.split("=")[1].strip() for line in lines}


def with_band(lines, band):
    result = [re.sub(r"(?i)^(\.param\b.*\bband\s*=\s*)\d+", rf"\g<1>{band}", line) for line in lines]
    if result == lines and band != 0:
        raise StageError("the deck has no .param band to set")
    return result


def with_parameters(lines, environment):
    """The deck's .param lines with the values that signoff sets for this run (SIGNOFF_<NAME>)."""
    own = {"CORNER", "PROCESS", "VDD", "TEMP", "SEED", "DIR", "HEADER", "NETLIST"}
    result = []
    for line in lines:
        if line.lower().startswith(".param"):
            for key, value in environment.items():
                name = key[len("SIGNOFF_"):]
                if key.startswith("SIGNOFF_") and name not in own:
                    line = re.sub(rf"(?i)(\b{re.escape(name)}\s*=\s*)[^\s]+", rf"\g<1>{value}", line)
        result.append(line)
    return result


def deck_temperature(lines):
    """The deck's own .temp, else the run's."""
    values = [float(line.split()[1]) for line in lines if line.lower().startswith(".temp")]
    return values[-1] if values else float(os.environ.get("SIGNOFF_TEMP", 27))


def bias_place(lines):
    """Where the deck's bias loop sits: its instance line, and the prefix of the loop's nets in the deck."""
    for line in lines:
        if element(line) == "xbias":
            return line, ""
    for line in lines:
        words = line.split()
        if element(line) and words[-1].lower() == "channel":
            return None, words[0].lower() + "."
    raise StageError("the deck has neither a bias loop nor a channel instance")


def channel_held(lines, folder, held):
    """The deck's lines with the channel's bias loop replaced by held sources, in a copy of the channel."""
    source = ROOT / "cells" / "channel.spice"
    text = source.read_text()
    if not re.search(r"(?im)^xbias .*bias_loop\s*$", text):
        raise StageError("cells/channel.spice has no bias loop instance to hold")
    copy = folder / "stage_channel.spice"
    copy.write_text(re.sub(r"(?im)^xbias .*bias_loop\s*$", "\n".join(held), text))
    result = [f".include {copy}" if line.lower().startswith(".include") and line.endswith(str(source)) else line
              for line in lines]
    if result == lines:
        raise StageError("the deck does not include cells/channel.spice")
    return result


def grounded_source_nodes(lines):
    """Nodes that a voltage source holds against ground, as wrnodev names them."""
    return {f"v({node.lower()})" for line in lines if (element(line) or "").startswith("v")
            for node in line.split()[1:3] if "0" in line.split()[1:3] and node != "0"}


def source_held_nodes(lines):
    """Nodes that voltage sources hold against ground, directly or through other such nodes.

    A start from another band's op leaves these out: in the cm_error bench a node set on its sense node, a
    0 V source below vdd, made KLU refuse the deck ("the needed element doesn't exist in the matrix") in
    each band where it was tried in the CI run on 9e26c0a (found by halving the node sets in a scratch copy).
    """
    held = {"v(0)"}
    sources = [[f"v({node.lower()})" for node in line.split()[1:3]] for line in lines
               if (element(line) or "").startswith("v")]
    while True:
        more = {node for pair in sources if set(pair) & held for node in pair} - held
        if not more:
            return held - {"v(0)"}
        held |= more


def bias_stage(folder, bias, band, own_nodesets, prefix):
    """Node voltages of the bias loop alone after its start-up, in one band."""
    # The start-up transient stops with "timestep too small" in a few mismatch samples, at the moment the
    # kick lets go; a finer step, then a transient operating point of the loop alone, get past it.
    name = f"stage_bias_band{band}"
    for attempt, analysis in enumerate(("tran 20n 20u uic", "tran 2n 20u uic", "optran 0 0 0 100n 20u 0\nop")):
        path = write_deck(folder, name, f"bias loop alone from its start-up, band {band}", bias,
                          [analysis, f"wrnodev {name}.ic"])
        try:
            simulate(folder, path)
            break
        except StageError as error:
            (folder / f"{name}_attempt{attempt}.log").write_text((folder / f"{name}.log").read_text())
            failure = error
    else:
        raise failure
    loop = node_voltages(folder / f"{name}.ic")

    # Where the loop rings at the end of the transient (an amplifier without its compensation, as in the
    # miller_to_ground fault), its last voltages are no operating point, so Newton runs once more from them
    # with the supply at its final value and, where it converges, its op is taken instead.
    steady = [re.sub(r"(?i)pwl\(0 0 1u (\S+)\)", r"\1", line) if element(line) == "vdd" else line for line in bias]
    driven = grounded_source_nodes(bias)
    steady += [f".nodeset {node}={value}" for node, value in loop.items() if node not in driven]
    path = write_deck(folder, f"{name}_op", f"bias loop alone, op from the end of its start-up, band {band}",
                      steady, ["op", f"wrnodev {name}_op.ic"])
    try:
        simulate(folder, path)
        loop = node_voltages(folder / f"{name}_op.ic")
    except StageError:
        pass

    # The loop must have reached the design's bias voltages. The window of 250 mV takes in the corners and the
    # trim codes, and still rejects the dead state (vbn near 0) and the latched one (vbn above 0.65 V).
    for net in BIAS_LINES:
        expected = [float(value) for line in own_nodesets
                    for value in re.findall(rf"(?i)\bv\({re.escape(prefix + net)}\)\s*=\s*([\d.]+)", line)]
        if not expected:
            raise StageError(f"the deck sets no node set on {prefix}{net}")
        if abs(float(loop[f"v({net})"]) - expected[0]) > 0.25:
            raise StageError(f"band {band}: the bias loop alone reached {net} = {float(loop[f'v({net})']):.3f} V "
                             f"after its start-up, against {expected[0]} V in the deck's node sets")
    return loop


def tap_offsets():
    """The band controller's tap offset of each band, from its source, which benches/lib/tap_code.spi copies."""
    found = dict(re.findall(r"TapOffsetBand(\d)\s*=\s*5'd(\d+)", (ROOT / "rtl" / "band_control.sv").read_text()))
    if sorted(found) != ["0", "1", "2", "3"]:
        raise StageError("rtl/band_control.sv does not give a tap offset for every band")
    return {int(band): int(offset) for band, offset in found.items()}


def band_taps(bias, bands):
    """The string's tap of each band where the bias-loop deck sees the band only through it, else None.

    That holds where the deck takes tap_code from benches/lib/tap_code.spi, with the code on its .param line,
    and no other line names the band: then the loop alone is the same circuit in two bands with one tap.
    """
    params = [line for line in bias if line.lower().startswith(".param")]
    codes = [match.group(1) for line in params for match in [re.search(r"(?i)\btrim_code\s*=\s*(\d+)\b", line)] if match]
    tap_lines = [line for line in params if re.match(r"(?i)\.param\s+(tap_offset|tap_code)\s*=", line)]
    naming = [line for line in bias if re.search(r"(?i)\bband\b", line) and not line.startswith("*")
              and line not in tap_lines and not re.fullmatch(r"(?i)\.param(\s+\w+=[-+.\deE]+)*", line)]
    # a parameter of the band that no element of the loop's deck uses (the compression tone) changes nothing
    defined = {name.lower() for line in naming if line.lower().startswith(".param")
               for name in re.findall(r"(\w+)\s*=", line)}
    for _ in params:
        defined |= {name.lower() for line in params if line not in tap_lines
                    and any(re.search(rf"(?i)\b{name}\b", line) for name in defined)
                    for name in re.findall(r"(\w+)\s*=", line)}
    used = [line for line in bias if not line.lower().startswith(".param") and not line.startswith("*")
            and any(re.search(rf"(?i)\b{name}\b", line) for name in defined)]
    if len(codes) != 1 or len(tap_lines) != 2 or used or any(not line.lower().startswith(".param") for line in naming):
        return None
    offsets = tap_offsets()
    return {band: min(int(codes[0]) + offsets[band], 31) for band in bands}


def idle(node, value):
    """A resistor's self-heating node at 0 K, where Newton starts anyway.

    About a third of the channel's node sets are these (888 of 2 869 in the ac bench), and ngspice's cost
    of holding node sets in the first Newton iterations grows with their number times the circuit's nodes:
    0.96 s an iteration with all of them against 0.69 s without these, and 22 ms with none, on KLU (scratch
    copy of the ac deck of band 1 at tt, CI run on 9e26c0a).
    """
    return node.endswith(".dt)") and float(value) == 0


def seed_nodesets(voltages, skip):
    """Node sets from a solved operating point, without the nodes that KLU or the held deck refuse."""
    return [f".nodeset {node}={value}" for node, value in voltages.items()
            if node not in skip and "vstage" not in node and "xbias." not in node
            and not re.search(r"_int\d+\)$", node) and not idle(node, value)]


def nodeset_voltages(nodesets):
    """{node: value} of a list of .nodeset lines, one node each, as stage_nodesets returns them."""
    return dict(line.split(None, 1)[1].split("=", 1) for line in nodesets)


def stage_nodesets(folder, lines, bands, seeds=None):
    """Node sets of the whole deck for every band.

    seeds, where given, holds the node sets that an earlier staging of the same circuit in the same run
    returned (another code or temperature): the held op of each band starts from them first. Without seeds,
    a band after the first that fails from the deck's own node sets starts next from the held op of the band
    before it. Either start only places Newton: the operating point is the deck's own, and where Newton
    fails from it the other tries follow.
    """
    own_nodesets = [line for line in lines if line.lower().startswith(".nodeset")]
    lines = [line for line in lines if not line.lower().startswith(".nodeset")]
    instance, prefix = bias_place(lines)

    # 1. the bias loop alone, started up as on its own bench, in every band: the band sets the string's tap
    bias = [".param trim_code=16"] if not any(re.search(r"(?i)\btrim_code\s*=", line) for line in lines) else []
    for line in lines:
        name = element(line)
        if name == "vdd":
            words = line.split()
            bias += [" ".join(words[:3] + [f"pwl(0 0 1u {words[3]})"])]
        elif name is None and not line.lower().startswith(".save") or (name and KEEP.match(name)):
            bias.append(line)
    if instance is None:
        bias.append("xbias vbn vbp vcm t4 t3 t2 t1 t0 vdd vss bias_loop")
    else:
        bias.append(instance)
    bias.append("cstage_vbn vbn 0 20p")
    has_band = any(re.match(r"(?i)\.param\b.*\bband\s*=", line) for line in lines)
    taps = band_taps(bias, bands) if has_band else None
    loops, started = {}, {}
    for band in bands:
        # bands with the same tap share one start-up of the loop (bands 1 and 2 at offset 1)
        key = taps[band] if taps else band
        if key not in started:
            started[key] = bias_stage(folder, with_band(bias, band) if has_band else bias, band, own_nodesets, prefix)
        loops[band] = started[key]

    # 2. the rest with the bias lines held
    if instance is None:
        held = [f"vstage_{net} {net} vss {{stage_{net}}}" for net in BIAS_LINES]
        rest = channel_held(lines, folder, held)
    else:
        held = [f"vstage_{net} {net} 0 {{stage_{net}}}" for net in BIAS_LINES]
        rest = [line for line in lines if element(line) != "xbias"] + held
        # KLU refuses a node set on a net that only the removed loop touched
        gone = {net.lower() for net in instance.split()[1:-1]} - {*BIAS_LINES, "vdd", "vss"}
        own_nodesets = [kept for kept in (" ".join(setting for setting in line.split()[1:]
                                                   if not re.match(r"(?i)v\((xbias\.|(%s)\))" % "|".join(map(re.escape, gone)),
                                                                   setting))
                                          for line in own_nodesets) if kept]
        own_nodesets = [f".nodeset {line}" for line in own_nodesets]
    # Each band in a run of its own, so that an op that fails can be tried again another way: Newton and
    # gmin stepping with a 20 us transient behind them, then, away from 27 C, a sweep of the temperature
    # from 27 C, where the held op converges, to the deck's own.
    held_lines = rest + own_nodesets
    temperature = deck_temperature(held_lines)
    methods = [[FALLBACK, "op"]]
    if temperature != 27:
        # At slow_cold Newton from the deck's own node sets failed in every band of the five staged benches
        # that list their tries (ac, noise, compression, cmfb, cm_error), and the sweep converged wherever
        # it came next (CI run on 9e26c0a), so below 27 C the sweep goes first.
        sweep = [FALLBACK, f"dc temp 27 {temperature:g} {(temperature - 27) / 8:g}"]
        methods.insert(0 if temperature < 27 else 1, sweep)
    # The transient op of some mismatch samples stops with "timestep too small"; 1 fF from every node to
    # ground carries it through and leaves the DC solution as it is.
    methods.append([CSHUNT, FALLBACK, "op"])
    # At 27 C the held op can also stop where it converges at 85 C (tt, section A's split input bank), so
    # the last try sweeps the temperature down from there.
    if temperature == 27:
        methods.append([FALLBACK, "dc temp 85 27 -7.25"])
    # A node that a source holds against ground needs no node set, and KLU refuses one on a node that
    # nothing else touches.
    held_nodes = grounded_source_nodes(lines)
    # a start from another op sets none on a node that sources hold, through other sources too
    seed_skip = source_held_nodes(lines)

    bias_nodes = {f"v({prefix}{net})" for net in BIAS_LINES}
    held = {}
    for band in bands:
        band_lines = with_band(held_lines, band) if has_band else held_lines
        band_lines = [" ".join([".param"] + [f"stage_{net}={loops[band][f'v({net})']}" for net in BIAS_LINES]),
                      *band_lines]
        # Last, without the deck's own node sets: a set that starts Newton well at one corner (the flat nets
        # of the extracted section B at fast_hot) can stop it at another (tt, trim code 15).
        bare = [line for line in band_lines if line not in own_nodesets]
        # From a solved op of this circuit: the same band at another code or temperature converges by plain
        # Newton (9 s against 19 s with gmin stepping at tt, 85 C), so it goes first. The band before it
        # still needs gmin stepping and is slower than the deck's own sets where those work, but it got
        # band 1 going where they stopped (scratch runs on 832b3d6), so it comes after them except where
        # they mostly fail (below).
        tries = [(band_lines, method) for method in methods] + [(bare, [FALLBACK, "op"])]
        if seeds and seeds.get(band):
            tries.insert(0, (bare + seed_nodesets(nodeset_voltages(seeds[band]), seed_skip | bias_nodes),
                             [FALLBACK, "op"]))
        elif held:
            before = (bare + seed_nodesets(held[list(held)[-1]], seed_skip | bias_nodes), [FALLBACK, "op"])
            if band == 1 and temperature >= 27:
                # Band 1 from 27 C up: the band before, then the try without the deck's own node sets, then
                # those sets. In the CI run on 9e26c0a the deck's own sets failed in band 1 of 27 staged runs,
                # and there the band before converged next in 17; in the run on ad0692c the try without them
                # converged in mismatch sample 5 of the ac, trim and cm_error benches after four failed tries
                # (about 270 s in the cm_error bench, the last job of the spec stage), and in the run on
                # 9e26c0a it failed only where every try failed (cm_error, sample 4).
                tries = [before, tries.pop()] + tries
            else:
                # Elsewhere the band before goes second. Below 27 C the sweep from the deck's own sets stays
                # first: at slow_cold it converged in every band where it was tried, and the band before
                # failed in some (compression, band 1).
                tries.insert(1, before)
        for attempt, (deck, method) in enumerate(tries):
            path = write_deck(folder, f"stage_held_band{band}", f"the deck with its bias lines held, band {band}",
                              deck, method + [f"wrnodev stage_band{band}.ic"])
            try:
                simulate(folder, path)
                break
            except StageError as error:
                (folder / f"stage_held_band{band}_attempt{attempt}.log").write_text(path.with_suffix(".log").read_text())
                failure = error
        else:
            raise failure
        held[band] = node_voltages(folder / f"stage_band{band}.ic")
    nodesets = {}
    for band in bands:
        voltages = {}
        for node, value in loops[band].items():
            name = node[2:-1]
            if name in ("vdd", "vss") or re.fullmatch(r"t\d", name) or name.startswith("stage"):
                continue
            if name in BIAS_LINES or name.startswith("xbias."):
                voltages[f"v({prefix}{name})"] = value
        voltages.update((node, value) for node, value in held[band].items()
                        if node not in bias_nodes and "vstage" not in node)
        # ngspice's own internal nodes (ey_int1 of a controlled source) take no node set under KLU
        nodesets[band] = [f".nodeset {node}={value}" for node, value in voltages.items()
                          if node not in held_nodes and not re.search(r"_int\d+\)$", node) and not idle(node, value)]
    return lines, nodesets


def unrolled(control, band):
    """The deck's control lines for one band: its foreach over the bands opened, its optran lines replaced."""
    result, depth, band_loop, band_set = [f"set b = {band}", FALLBACK], 0, None, False
    for line in control:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == "optran" or keyword == "set" and words[1:2] == ["num_threads=1"]:
            continue
        # The run's circuit already carries the band (with_band), so the loop's own change of band and the
        # reset that applies it would only parse the same circuit a second time, about 6 s of a 25 s ac run.
        if band_loop is not None and depth == band_loop and re.fullmatch(r"(?i)alterparam\s+band\s*=\s*\$b", line.strip()):
            band_set = True
            continue
        if keyword == "reset" and band_set:
            band_set = False
            continue
        if keyword == "reset":
            result += [line, line[:len(line) - len(line.lstrip())] + FALLBACK]
            continue
        if keyword in ("foreach", "while", "repeat", "dowhile", "if"):
            depth += 1
            if keyword == "foreach" and words[1] == "b":
                band_loop = depth
                continue
        elif keyword == "end":
            if depth == band_loop:
                band_loop = None
                depth -= 1
                continue
            depth -= 1
        result.append(line)
    return result


ANALYSES = ("ac", "dc", "noise", "op", "pz", "sens", "tf", "tran")


def split_noise(folder, stem, band, circuit, steps, logs):
    """Run the analyses ahead of a deck's noise line on KLU, and return the steps left for the default solver.

    ngspice's .noise gives no output on KLU, and on the default solver an ac point of the channel costs
    about 1.1 s against some 0.05 s on KLU. The steps from the first analysis up to the noise line run in a
    deck of their own on KLU; the noise deck keeps the steps ahead of them (settings, sweep limits) and the
    noise line with what follows it.
    """
    at = next(index for index, line in enumerate(steps) if line.split()[:1] == ["noise"])
    first = next(index for index, line in enumerate(steps) if line.split()[:1] and line.split()[0].lower() in ANALYSES)
    if first == at:
        return steps
    path = write_deck(folder, f"{stem}_ac_band{band}", f"{stem}, band {band}, the analyses ahead of .noise",
                      circuit, steps[:at])
    logs.append(simulate(folder, path))
    return steps[:first] + steps[at:]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=pathlib.Path)
    parser.add_argument("--bands", default=None, help="bands to run, default those of the deck's foreach b")
    parser.add_argument("--post", type=pathlib.Path, help="the deck's post script, run in the same folder")
    args = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = (ROOT / args.deck).resolve() if not args.deck.is_absolute() else args.deck
    lines, control = split_deck(deck)
    lines = with_parameters(lines, os.environ)

    loops = [line.split()[2:] for line in control if line.split()[:2] == ["foreach", "b"]]
    if args.bands:
        bands = [int(band) for band in args.bands.split(",")]
    elif loops:
        bands = [int(band) for band in loops[0]]
    else:
        values = [re.search(r"(?i)\bband\s*=\s*(\d+)", line) for line in lines if line.lower().startswith(".param")]
        bands = [int(next(value for value in values if value).group(1))] if any(values) else [0]

    lines, nodesets = stage_nodesets(folder, lines, bands)
    # ngspice runs .noise only with its default solver (split_noise)
    noise = any(line.split()[:1] == ["noise"] for line in control)
    logs = []
    for band in bands:
        circuit = with_band(lines, band) + nodesets[band]
        steps = unrolled(control, band)
        if noise:
            steps = split_noise(folder, deck.stem, band, circuit, steps, logs)
        path = write_deck(folder, f"{deck.stem}_band{band}", f"{deck.stem}, band {band}", circuit, steps,
                          klu=not noise)
        logs.append(simulate(folder, path))
    (folder / "run.log").write_text("".join(logs))
    if args.post:
        subprocess.run([sys.executable, str(ROOT / args.post)], check=True)


if __name__ == "__main__":
    main()
