"""Plain-text xschem sheet for the cells that a script types out: kit MOS symbols with their junctions, rppd, cap_cmim, wires, labels and notes."""

FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"
PINS = {"nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
        "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}}


def junctions(w, ng):
    """Kit formula for source and drain areas and perimeters of a device of total width w and ng fingers."""
    f, z1, z2 = f"(({w})/({ng}))", "0.34u", "0.38u"
    if ng % 2:
        area = f"{f}*({z1}+(({ng})-1)/2*{z2})"
        perimeter = f"2*({f}*((({ng})-1)/2+1)+{z1}+(({ng})-1)/2*{z2})"
        return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    return {"as": f"{f}*(2*{z1}+max(0,(({ng})-2)/2)*{z2})", "ad": f"{f}*{z2}/2*({ng})",
            "ps": f"2*({f}*(2+max(({ng})-2,0)/2)+2*{z1}+max(({ng})-2,0)/2*{z2})", "pd": f"({f}+{z2})*({ng})"}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def mos(self, kind, name, x, y, w, l, ng=1, flip=0):
        shape = " ".join(f"{key}='{value}'" for key, value in junctions(f"{w}u", ng).items())
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 {flip} {{name={name} w={w}u l={l}u ng={ng} m=1 "
                          f"model=sg13_lv_{kind} spiceprefix=X {shape} format=\"{FORMAT}\"}}")
        pins = {key: (x - dx if flip else x + dx, y + dy) for key, (dx, dy) in PINS[kind].items()}
        self.label(pins["b"], "vss" if kind == "nmos" else "vdd")
        return pins

    def two(self, symbol, name, x, y, attributes):
        self.lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} {attributes}}}")
        return (x, y - 30), (x, y + 30)

    def res(self, name, x, y, l):
        return self.two("rppd", name, x, y, f"w=0.5u l={l}u model=rppd body=vss spiceprefix=X b=0 m=1")

    def cap(self, name, x, y, side):
        return self.two("cap_cmim", name, x, y, f"w={side}u l={side}u model=cap_cmim spiceprefix=X m=1")

    def wire(self, *points):
        for a, b in zip(points, points[1:]):
            corner = (b[0], a[1])
            for p, q in ((a, corner), (corner, b)):
                if p != q:
                    self.lines.append(f"N {p[0]} {p[1]} {q[0]} {q[1]} {{}}")

    def label(self, point, net, kind="lab_pin"):
        self.labels += 1
        self.lines.append(f"C {{{kind}.sym}} {point[0]} {point[1]} 0 0 {{name=l{self.labels} lab={net}}}")

    def text(self, text, x, y, size=0.18):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire_loads(self, nets, y, per_row):
        """1 fF of estimated wire load from each net to vss, in rows below the circuit."""
        self.text("Estimated wire loads, 1 fF on every inner net", 0, y - 60, 0.2)
        for index, net in enumerate(nets):
            wx, wy = 40 * (index % per_row), y + 120 * (index // per_row)
            self.lines.append(f"C {{capa.sym}} {wx} {wy} 0 0 {{name=CW{index} value=1f}}")
            self.label((wx, wy - 30), net)
            self.label((wx, wy + 30), "vss")
