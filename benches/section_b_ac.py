"""f0 and Q of section B alone in every band, biased as the bias loop biases it at the same corner.

Newton's method finds no operating point for the bias loop, and the transient fallback takes over
a minute more once the section hangs on it. So we solve the loop alone first, check that it
regulates, and bias the section from its three output voltages (benches/section_b_ac.sp), where
Newton must converge.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError, response, wrdata  # noqa: E402

# Section B's centre in each band, 1.1955 f0, and its Q
CENTRE_HZ = (4.782e6, 7.173e6, 9.564e6, 14.346e6)
Q = 2.874
BIAS_LINES = ("vbn", "vbp", "vcm")

BIAS_DECK = """* Bias loop alone at trim code 16
.include {header}
vdd vdd 0 {{vdd}}
vss vss 0 0
vt4 t4 0 {{vdd}}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xbias vbn vbp vcm t4 t3 t2 t1 t0 vdd vss bias_loop
.nodeset v(vbn)=0.34 v(vbp)=0.675 v(vcm)=0.6 v(xbias.xcore.x)=0.565 v(xbias.xcore.tap)=0.565
.nodeset v(xbias.xcore.kick)=0 v(xbias.xcore.iref)=0.555 v(xbias.xcore.nbias)=0.34 v(xbias.xcore.vcasn)=0.653 v(xbias.xcore.vcasp)=0.353
.nodeset v(xbias.xcore.xrep.d1)=0.6 v(xbias.xcore.xrep.d2)=0.68 v(xbias.xcore.xrep.src)=0.234
.include {root}/cells/bias_loop.spice
{leaf_cells}
.control
set num_threads=1
op
print v(vbn) v(vbp) v(vcm) v(xbias.xcore.x) v(xbias.xcore.tap)
.endc
.end
"""
LEAF_CELLS = ("cascode_bias", "replica", "trim_res", "bias_amp", "startup", "vcm_ref")


class BenchError(Exception):
    pass


def run(deck, folder, name, newton=True):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        code = subprocess.call(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice ended with {code} on {path}; see {log}")
    if re.search(r"operating point could not|Error", text):
        raise BenchError(f"ngspice failed on {path}; see {log}")
    # a failed operating point goes on as a transient one, which can leave a latch wrong
    if newton and re.search(r"Transient op started", text):
        raise BenchError(f"the operating point of {path} did not converge by Newton's method; see {log}")
    return text


def bias(folder):
    leaf_cells = "\n".join(f".include {ROOT}/build/cells/{cell}.spice" for cell in LEAF_CELLS)
    text = run(BIAS_DECK.format(header=os.environ["SIGNOFF_HEADER"], root=ROOT, leaf_cells=leaf_cells), folder, "bias", newton=False)
    values = {}
    for node in (*BIAS_LINES, "xbias.xcore.x", "xbias.xcore.tap"):
        found = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", text, re.M)
        value = float(found[1]) if found else math.nan
        if not 0.05 < value < 1.3:
            raise BenchError(f"the bias loop gave no sensible {node} ({found[1] if found else 'nothing'})")
        values[node] = value
    # in regulation the replica's X port sits on the trim string's tap
    if abs(values["xbias.xcore.x"] - values["xbias.xcore.tap"]) > 0.005:
        raise BenchError(f"the bias loop does not regulate: x {values['xbias.xcore.x']:.4f} V, tap {values['xbias.xcore.tap']:.4f} V")
    return {line: values[line] for line in BIAS_LINES}


def section(folder, lines):
    body = (ROOT / "benches/section_b_ac.sp").read_text().split("\n", 1)[1]
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    # an extracted section is flat, so its inner node xb.xcore.n is named xb.xcore_n
    if re.search(r"(?m)^\* section_b, extracted by", netlist.read_text(errors="replace")):
        body = re.sub(r"\bxb\.xcore\.(\w+)", r"xb.xcore_\1", body)
    head = [
        "* Section B alone, biased from the loop's operating point",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {netlist}",
        ".param " + " ".join(f"{line}_bias={value:.6f}" for line, value in lines.items()),
    ]
    run("\n".join(head) + "\n" + body, folder, "section")


def figures(folder):
    errors = []
    for band, centre in enumerate(CENTRE_HZ):
        sweep = wrdata.read(folder / f"section_b_band{band}.txt")
        low, high = response.band_edges(sweep["frequency"], sweep["gain"])
        f0 = math.sqrt(low * high)
        q = f0 / (high - low)
        print(f"f0_mhz = {f0 / 1e6:.4f}")
        errors.append(response.f0_error_pct(f0, centre))
        print(f"f0_error_pct = {errors[-1]:.3f}")
        print(f"q = {q:.4f}")
        print(f"q_error_pct = {100.0 * (q / Q - 1.0):.3f}")
        print(f"gain_db = {response.gain_at(sweep['frequency'], sweep['gain'], f0):.3f}")
    # one trim code serves every band, so only the spread between bands is left after trim
    print(f"f0_spread_pct = {max(errors) - min(errors):.3f}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = bias(folder)
        for line, value in lines.items():
            print(f"{line}_v = {value:.4f}")
        section(folder, lines)
        figures(folder)
    except (BenchError, MeasureError, KeyError) as error:
        sys.exit(f"section_b_ac: {error}")


if __name__ == "__main__":
    main()
