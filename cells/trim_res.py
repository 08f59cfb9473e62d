"""Types out cells/trim_res.sch, the trim string of the constant-gm loop and its 5-bit tap selector.

Run as `python3 cells/trim_res.py [folder]`; the schematic it writes is committed beside this script.
R(code) is the resistance from top to the selected tap. top sits at vcm and the replica sinks the string
current from bot, so the tap lies R(code) times that current below vcm.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from xschem_sheet import Sheet  # noqa: E402

# table: R(code) = NOMINAL * STEP**(code - 16) at 27 C and typical sheet resistance
NOMINAL = 18.31e3
STEP = 1.021
RHIGH_SHARE = 0.22       # of NOMINAL, in rhigh, against the drift of the servoed gm

# linear fits of the kit's resistors at 27 C: ohms per um of length and the two heads
RPPD_WIDTH, RPPD_PER_UM, RPPD_HEADS = 2.0, 129.22, 35.06
RHIGH_WIDTH, RHIGH_PER_UM, RHIGH_HEADS = 1.0, 1478.2, 160.9


def target(code):
    return NOMINAL * STEP ** (code - 16)


def length(ohms, per_um, heads):
    return f"{(ohms - heads) / per_um:.3f}"


sheet = Sheet()
inner = []
sheet.text("trim_res: trim string and 5-bit tap selector (typed out by cells/trim_res.py)", -300, -1000, 0.35)
notes = [f"R(code) = {NOMINAL / 1e3:g} kOhm * {STEP}^(code - 16) from top to tap at typical sheet resistance and 27 C.",
         f"RH (rhigh, {RHIGH_SHARE:.0%} of R(16)) cancels the temperature drift of the servoed gm; the rppd base and 31 steps follow.",
         "The selector is a binary tree of transmission gates into the amplifier's gate, so no switch carries current."]
for index, note in enumerate(notes):
    sheet.text(note, -300, -950 + 24 * index, 0.2)

# string, top to bottom
rhigh = RHIGH_SHARE * NOMINAL
pitch = 70
y = -800
segments = [("RH", "top", "b1", "rhigh", RHIGH_WIDTH, length(rhigh, RHIGH_PER_UM, RHIGH_HEADS)),
            ("RB", "b1", "t0", "rppd", RPPD_WIDTH, length(target(0) - rhigh, RPPD_PER_UM, RPPD_HEADS))]
for code in range(31):
    segments.append((f"RS{code}", f"t{code}", "bot" if code == 30 else f"t{code + 1}", "rppd", RPPD_WIDTH,
                     length(target(code + 1) - target(code), RPPD_PER_UM, RPPD_HEADS)))
for name, upper, lower, model, width, l_um in segments:
    top, bottom = sheet.two(model, name, 0, y, f"w={width:g}u l={l_um}u model={model} body=vss spiceprefix=X b=0 m=1")
    sheet.label(top, upper)
    sheet.label(bottom, lower)
    y += pitch
sheet.text("RH: rhigh 1u wide", 40, -800)
sheet.text("RB: rest of R(0)", 40, -730)
sheet.text("RS0 to RS30: 2.1 % steps, rppd 2u wide", 40, -660)


def tap(code):
    return "bot" if code == 31 else f"t{code}"


# bit inverters
for bit in range(5):
    bx = 400 + 400 * bit
    p = sheet.mos("pmos", f"MIP{bit}", bx, -860, 0.3, 0.13)
    n = sheet.mos("nmos", f"MIN{bit}", bx, -760, 0.3, 0.13)
    sheet.wire(p["d"], n["d"])
    sheet.wire(p["g"], (bx - 40, -860), (bx - 40, -760), n["g"])
    sheet.label((bx - 40, -810), f"trim{bit}")
    sheet.label(p["s"], "vdd")
    sheet.label(n["s"], "vss")
    sheet.label((bx + 20, -810), f"trim{bit}b")
    inner.append(f"trim{bit}b")

# tree of transmission gates, bit 0 next to the string
inputs = [tap(code) for code in range(32)]
for bit in range(5):
    outputs = []
    bx = 400 + 400 * bit
    rows = len(inputs) // 2
    step = (32 // rows) * 100
    for pair in range(rows):
        out = "tap" if bit == 4 else f"m{bit}_{pair}"
        low, high = inputs[2 * pair], inputs[2 * pair + 1]
        gy = -640 + step * pair
        for side, node, n_gate, p_gate, dy in (("a", low, f"trim{bit}b", f"trim{bit}", 0), ("b", high, f"trim{bit}", f"trim{bit}b", 90)):
            n = sheet.mos("nmos", f"MN{bit}_{pair}{side}", bx, gy + dy, 1, 0.13)
            p = sheet.mos("pmos", f"MP{bit}_{pair}{side}", bx + 120, gy + dy, 2, 0.13, flip=1)
            sheet.wire(n["d"], (bx + 60, gy + dy - 30), p["s"])
            sheet.wire(n["s"], (bx + 60, gy + dy + 30), p["d"])
            sheet.label((bx + 60, gy + dy + 30), node)
            sheet.label((bx + 60, gy + dy - 30), out)
            sheet.label(n["g"], n_gate)
            sheet.label(p["g"], p_gate)
        outputs.append(out)
        if out != "tap":
            inner.append(out)
    inputs = outputs
sheet.text("MN, MP: transmission gates, NMOS 1u/0.13u and PMOS 2u/0.13u; bit 0 picks between neighbouring taps", 400, -700)

for index, (net, kind) in enumerate([("top", "iopin"), ("tap", "opin"), ("bot", "iopin"), ("trim4", "ipin"),
                                     ("trim3", "ipin"), ("trim2", "ipin"), ("trim1", "ipin"), ("trim0", "ipin"),
                                     ("vdd", "iopin"), ("vss", "iopin")]):
    sheet.label((-300, -800 + 40 * index), net, kind)

inner = ["b1"] + [f"t{code}" for code in range(31)] + inner
sheet.wire_loads(inner, 2760, 40)

folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parent
(folder / "trim_res.sch").write_text("\n".join(sheet.lines) + "\n")
