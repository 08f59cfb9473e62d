"""Phase and gain margin of every common-mode loop in every band, from the two injection runs of benches/cmfb.sp."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import stability, wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cmfb.sp"
LOOPS = {1: "A band-pass", 2: "A low-pass", 3: "B band-pass", 4: "B low-pass"}
BANDS = range(4)

# elements that the first stage keeps: the supplies, the trim pins and the bias loop
BIAS_ELEMENTS = re.compile(r"(vdd|vss|vt\d|xbias)$", re.I)
BIAS_LINES = ("vbn", "vbp", "vcm")


class SimulationError(SystemExit):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def circuit(deck_text, deck_path):
    """The deck's circuit lines, without its title, control section and .end, with absolute includes."""
    lines = []
    in_control = False
    for line in logical_lines(deck_text)[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control or keyword == ".end":
            continue
        elif keyword == ".include":
            lines.append(f".include {(deck_path.parent / words[1]).resolve()}")
        else:
            lines.append(line)
    return lines


def element(line):
    words = line.split()
    return words[0].lower() if words and not words[0].startswith(("*", ".")) else None


def write_deck(folder, name, title, lines, control):
    path = folder / f"{name}.sp"
    path.write_text("\n".join([f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}",
                               f".include {os.environ['SIGNOFF_NETLIST']}", *lines, "", ".option klu",
                               ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                               *control, ".endc", ".end", ""]))
    return path


def simulate(folder, path):
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = path.with_suffix(".log")
    log.write_text(run.stdout + run.stderr)
    failed = [line for line in (run.stdout + run.stderr).splitlines() if line.strip().lower().startswith("error")]
    if run.returncode != 0 or failed:
        raise SimulationError(f"{path.stem}: ngspice failed ({failed[0] if failed else f'exit {run.returncode}'}); "
                              f"see {log.name}")


def node_voltages(path):
    """Node sets from a wrnodev file; an operating point that did not converge fails."""
    try:
        lines = [line for line in path.read_text().splitlines() if line.startswith(".ic ")]
    except OSError as error:
        raise SimulationError(f"no operating point written: {error}") from None
    if not lines or any("nan" in line.lower() for line in lines):
        raise SimulationError(f"{path.name}: the operating point did not converge")
    return {line[4:].split("=")[0].strip().lower(): line.split("=")[1].strip() for line in lines}


def staged_nodesets(folder, deck_text, deck_path, bands):
    """Node sets for every band, from the bias loop alone and then the sections on its bias voltages.

    Newton fails on the whole channel from a handful of node sets, and a transient operating point costs half
    a minute each time an analysis starts, so we find it in stages: first the bias loop alone with its supplies
    and trim pins, then the rest of the bench with the bias lines held at the loop's voltages. The held
    sources exist only in these two decks. The measurement runs on the real circuit from the union of both
    results, where Newton converges in about half a second.
    """
    lines = circuit(deck_text, deck_path)
    own_nodesets = [line for line in lines if line.lower().startswith(".nodeset")]
    lines = [line for line in lines if not line.lower().startswith(".nodeset")]

    # The loop alone also has a dead operating point, which an op from node sets reached in one mismatch
    # sample. So it starts up instead, as on the bench of its own: a 1 us supply ramp from zero and 20 pF on
    # the tail line in place of the slices' gates.
    bias = []
    for line in lines:
        name = element(line)
        if name == "vdd":
            words = line.split()
            bias += [" ".join(words[:3] + [f"pwl(0 0 1u {words[3]})"]), "cstage_vbn vbn 0 20p"]
        elif name is None or BIAS_ELEMENTS.match(name):
            bias.append(line)
    path = write_deck(folder, "stage_bias", "bias loop alone from its start-up, for the node sets", bias,
                      ["tran 20n 20u uic", "wrnodev stage_bias.ic"])
    simulate(folder, path)
    loop = node_voltages(folder / "stage_bias.ic")

    # the state at 20 us must lie within 150 mV of the design's own bias voltages
    for net in BIAS_LINES:
        expected = [float(value) for line in own_nodesets
                    for value in re.findall(rf"(?i)\bv\({net}\)\s*=\s*([\d.]+)", line)]
        if not expected:
            raise SimulationError(f"the deck sets no node set on {net}")
        if abs(float(loop[f"v({net})"]) - expected[0]) > 0.15:
            raise SimulationError(f"the bias loop alone reached {net} = {float(loop[f'v({net})']):.3f} V after its "
                                  f"start-up, against {expected[0]} V in the deck's node sets")

    held = [f"vstage_{net} {net} 0 {loop[f'v({net})']}" for net in BIAS_LINES]
    rest = [line for line in lines if element(line) != "xbias"] + held + own_nodesets
    control = []
    for band in bands:
        control += [f"alterparam band = {band}", "reset", "op", f"wrnodev stage_band{band}.ic"]
    path = write_deck(folder, "stage_sections", "sections on the loop's bias voltages, for the node sets", rest, control)
    simulate(folder, path)

    # A node that a source holds against ground needs no node set, and KLU refuses one on a node that
    # nothing else touches.
    held_nodes = {f"v({node.lower()})" for line in lines if (element(line) or "").startswith("v")
                  for node in line.split()[1:3] if "0" in line.split()[1:3] and node != "0"}
    nodesets = {}
    for band in bands:
        voltages = dict(loop)
        voltages.update((node, value) for node, value in node_voltages(folder / f"stage_band{band}.ic").items()
                        if node not in {f"v({net})" for net in BIAS_LINES})
        nodesets[band] = [f".nodeset {node}={value}" for node, value in voltages.items() if node not in held_nodes]
    return lines, own_nodesets, nodesets


def with_band(lines, band):
    """The circuit lines with the deck's band parameter set, which saves a reset's second parse."""
    result = [re.sub(r"(?i)^(\.param\b.*\bband\s*=\s*)\d+", rf"\g<1>{band}", line) for line in lines]
    if result == lines and band != 0:
        raise SimulationError("the deck has no .param band to set")
    return result


def run_injections(folder):
    lines, _, nodesets = staged_nodesets(folder, DECK.read_text(), DECK, BANDS)
    for band in BANDS:
        control = []
        for loop in LOOPS:
            control += [f"alter vp{loop} acmag = 1", "ac dec 20 1e4 1e9",
                        f"wrdata cmfb_{band}_{loop}_series.txt v(fb{loop}) i(vp{loop})", f"alter vp{loop} acmag = 0",
                        f"alter ii{loop} acmag = 1", "ac dec 20 1e4 1e9",
                        f"wrdata cmfb_{band}_{loop}_shunt.txt v(fb{loop}) i(vp{loop})", f"alter ii{loop} acmag = 0"]
        path = write_deck(folder, f"cmfb_band{band}", f"common-mode loops, band {band}", with_band(lines, band) + nodesets[band],
                          control)
        simulate(folder, path)


def probe(folder, name, loop):
    data = wrdata.read(folder / name)
    # ngspice's probe current runs from the loaded side to the driver, against the loop
    return data["frequency"], data[f"v(fb{loop})"], -data[f"i(vp{loop})"]


def margins(folder):
    # each band prints its four loops in the order of LOOPS
    for band in BANDS:
        for loop in LOOPS:
            freq, v_series, i_series = probe(folder, f"cmfb_{band}_{loop}_series.txt", loop)
            freq_shunt, v_shunt, i_shunt = probe(folder, f"cmfb_{band}_{loop}_shunt.txt", loop)
            if freq.size != freq_shunt.size or not (freq == freq_shunt).all():
                raise SystemExit(f"cmfb_post: band {band}, {LOOPS[loop]}: the two injection runs have different sweeps")
            gain = stability.loop_gain(v_series, i_series, v_shunt, i_shunt)
            margin, crossing = stability.phase_margin(freq, gain)
            gain_margin, phase_crossing = stability.gain_margin(freq, gain)
            print(f"phase_margin_deg = {margin:.1f}")
            print(f"unity_mhz = {crossing / 1e6:.3f}")
            print(f"gain_margin_db = {gain_margin:.1f}")
            print(f"phase_crossing_mhz = {phase_crossing / 1e6:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--simulate", action="store_true",
                        help="run as a command bench: find the operating points in stages, then inject")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if parser.parse_args().simulate:
        run_injections(folder)
    margins(folder)


if __name__ == "__main__":
    main()
