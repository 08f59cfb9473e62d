"""Types out cells/replica.sch, the replica of the constant-gm loop: an array of unit CCCII pairs with their copies.

Run as `python3 cells/replica.py [folder]`; the schematic it writes is committed beside this script.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from xschem_sheet import Sheet  # noqa: E402

PAIRS = 16


sheet = Sheet()
inner = []


def pmos_leg(tag, x, y, gate, drain):
    """One PMOS mirror finger of the slice: rppd 0.5u/30u, 1u/1u, low-voltage cascode 4u/0.5u on vcasp."""
    top, bottom = sheet.res(f"R{tag}", x, y, 30)
    device = sheet.mos("pmos", f"M{tag}", x - 20, y + 80, 1, 1)
    cascode = sheet.mos("pmos", f"K{tag}", x - 20, y + 170, 4, 0.5)
    sheet.wire((x, -720), top)
    sheet.wire(bottom, device["s"])
    sheet.wire(device["d"], cascode["s"])
    sheet.label(device["g"], gate)
    sheet.label(cascode["g"], "vcasp")
    sheet.label(cascode["d"], drain)
    for net, point in ((f"s{tag.lower()}", bottom), (f"c{tag.lower()}", device["d"])):
        sheet.label(point, net)
        inner.append(net)


def nmos_leg(tag, x, gate, drain, cascode=True):
    """One NMOS mirror finger of the slice: cascode 4u/0.5u on vcasn, 0.5u/1u, rppd 0.5u/15u."""
    top = drain
    if cascode:
        upper = sheet.mos("nmos", f"K{tag}", x - 20, 40, 4, 0.5)
        sheet.label(upper["d"], drain)
        sheet.label(upper["g"], "vcasn")
        top = f"c{tag.lower()}"
        sheet.label(upper["s"], top)
        inner.append(top)
    device = sheet.mos("nmos", f"M{tag}", x - 20, 130, 0.5, 1)
    r_top, r_bottom = sheet.res(f"R{tag}", x, 220, 15)
    sheet.label(device["d"], top)
    sheet.label(device["g"], gate)
    sheet.wire(device["s"], r_top)
    sheet.wire(r_bottom, (x, 300))
    sheet.label(r_top, f"s{tag.lower()}")
    inner.append(f"s{tag.lower()}")


# title and rails
sheet.text("replica: the constant-gm loop's CCCII, 16 unit pairs with unit X copies (typed out by cells/replica.py)", -200, -1000, 0.35)
notes = [
    "Each of the 16 pairs is the unit slice's: MY and MX 2u/0.5u and a tail of 2 fingers 2u/1u on vbn with its switch. Each drain carries",
    "two fingers of the slice's PMOS mirror per pair, so the side that the reference current steers to stays saturated up to twice the",
    "servoed tail. The X port takes 2 of the 32 fingers of each drain, so its Rx is that of one unit slice, and the pair offset is a",
    "unit pair's divided by 4.",
    "MRS and MRX sink equal currents on vbn from the bottom of the trim string and from x. The reference follows the tails, not a drain,",
    "and since both sinks carry the same current the loop sets the X-port chord resistance equal to the tapped string.",
    "sense is two drain-1 fingers for the start-up; vbp is the gate of ten correction-source fingers 0.5u/1u carrying one unit tail.",
]
for index, note in enumerate(notes):
    sheet.text(note, -200, -950 + 22 * index, 0.2)

LEGS = 4 * PAIRS + 6
span = 80 * LEGS + 1200
sheet.wire((-200, -720), (span, -720))
sheet.label((-200, -720), "vdd", "iopin")
sheet.wire((-200, 300), (span, 300))
sheet.label((-200, 300), "vss", "iopin")

# diode fingers of both drains
x = 0
for index in range(2 * PAIRS):
    pmos_leg(f"DA{index}", x, -690, "d1", "d1")
    x += 80
sheet.text("RDA, MDA, KDA: 32 diode fingers of drain 1", 0, -760)
light = x
for index in range(2 * PAIRS):
    pmos_leg(f"DB{index}", x, -690, "d2", "d2")
    x += 80
sheet.text("RDB, MDB, KDB: 32 diode fingers of drain 2", light, -760)

# unit X port: one finger of drain 1 into x, one of drain 2 folded out of x
copies = x
for index in range(2):
    pmos_leg(f"XA{index}", x + 80 * index, -690, "d1", "x")
    pmos_leg(f"FB{index}", x + 160 + 80 * index, -690, "d2", "n2")
x += 320
sheet.text("XA into x, FB into the fold: 2:32 copies", copies, -760)

# sense fingers
for index in range(2):
    pmos_leg(f"SA{index}", x + 80 * index, -690, "d1", "sense")
sheet.text("SA: two drain-1 fingers for the start-up", x, -760)

# pairs, common source, tails
for index in range(PAIRS):
    px = 160 * index
    my = sheet.mos("nmos", f"MY{index}", px, -300, 2, 0.5)
    mx = sheet.mos("nmos", f"MX{index}", px + 80, -300, 2, 0.5, flip=1)
    tail = sheet.mos("nmos", f"MT{index}", px + 20, -170, 4, 1, ng=2)
    switch = sheet.mos("nmos", f"MS{index}", px + 20, -80, 4, 0.13, ng=2)
    sheet.label(my["d"], "d1")
    sheet.label(mx["d"], "d2")
    sheet.label(my["g"], "y")
    sheet.label(mx["g"], "x")
    sheet.wire(my["s"], (px + 40, -250), mx["s"])
    sheet.wire((px + 40, -250), tail["d"])
    sheet.wire(tail["s"], switch["d"])
    sheet.label(tail["g"], "vbn")
    sheet.label(switch["g"], "vdd")
    sheet.label(switch["s"], "vss")
    sheet.label(tail["s"], f"tsw{index}")
    inner.append(f"tsw{index}")
    if index:
        sheet.wire((px - 120, -250), (px + 40, -250))
sheet.label((40, -250), "src")
sheet.text("MY, MX: 16 unit pairs on one common source; MT, MS: their tails and always-on switches", 0, -350)

# fold of drain 2 out of x, and the reference sinks
x = 0
for index in range(2):
    nmos_leg(f"N2{index}", x + 160 * index, "n2", "n2")
    nmos_leg(f"XN{index}", x + 80 + 160 * index, "n2", "x")
sheet.text("MN2, MXN: fold of drain 2 out of x, two fingers each", 0, -20)
for index, (tag, drain) in enumerate((("RS", "iref"), ("RX", "x"))):
    rx = 400 + 200 * index
    sink = sheet.mos("nmos", f"M{tag}", rx - 20, 130, 1, 1)
    switch = sheet.mos("nmos", f"M{tag}S", rx - 20, 220, 2, 0.13)
    sheet.label(sink["d"], drain)
    sheet.label(sink["g"], "vbn")
    sheet.wire(sink["s"], switch["d"])
    sheet.label(switch["g"], "vdd")
    sheet.wire(switch["s"], (rx, 300))
    sheet.label(sink["s"], f"{tag.lower()}s")
    inner.append(f"{tag.lower()}s")
sheet.text("MRS, MRX: equal sinks on vbn, one finger 1u/1u, a quarter of a unit tail, from the string bottom and from x", 300, -20)

# vbp line
vx = 80 * LEGS + 300
bias = sheet.mos("nmos", "MBT", vx - 20, 130, 4, 1, ng=2)
bias_switch = sheet.mos("nmos", "MBS", vx - 20, 220, 4, 0.13, ng=2)
diode = sheet.mos("pmos", "MBP", vx - 20, 0, 5, 1, ng=10)
sheet.wire(diode["s"], (vx, -720))
sheet.wire(diode["d"], bias["d"])
sheet.wire(diode["d"], (vx - 60, 30), (vx - 60, 0), diode["g"])
sheet.label(bias["g"], "vbn")
sheet.label(bias_switch["g"], "vdd")
sheet.wire(bias["s"], bias_switch["d"])
sheet.wire(bias_switch["s"], (vx, 300))
sheet.label(bias["s"], "bts")
sheet.wire(diode["d"], (vx + 120, 30))
sheet.label((vx + 120, 30), "vbp")
inner.append("bts")
sheet.text("MBT, MBS: a unit tail; MBP: ten correction-source fingers 0.5u/1u at one tail", vx - 60, -60)

# X-port damper
dx = vx + 300
r_top, r_bottom = sheet.res("RXD", dx, 60, 96)
c_top, c_bottom = sheet.cap("CXD", dx, 160, 26)
sheet.label(r_top, "x")
sheet.wire(r_bottom, c_top)
sheet.label(c_bottom, "y")
sheet.label(r_bottom, "xd")
inner.append("xd")
sheet.text("RXD, CXD: 50 kOhm and 1 pF to y damp the X port's local loop", dx + 30, 100)

# ports
for index, (net, kind) in enumerate([("y", "ipin"), ("x", "iopin"), ("vbn", "ipin"), ("vcasp", "ipin"),
                                     ("vcasn", "ipin"), ("vbp", "opin"), ("iref", "iopin"), ("sense", "opin")]):
    sheet.label((-200, -200 + 40 * index), net, kind)

# estimated wire loads, 1 fF on every inner net
nets = ["d1", "d2", "src", "n2"] + inner
sheet.wire_loads(nets, 480, 60)

folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parent
(folder / "replica.sch").write_text("\n".join(sheet.lines) + "\n")
