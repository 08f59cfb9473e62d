import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "rule_checks.py"
spec = importlib.util.spec_from_file_location("rule_checks", SCRIPT)
rule_checks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_checks)

# kit layers, typed from the SG13G2 layer table rather than taken from the script
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1))]
PMOS_ISLAND = [(NWELL, (-60, -60, -50, -50)), (ACTIV, (-57, -57, -53, -53)), (PSD, (-58, -58, -52, -52))]
METAL1_STUB = [(METALS["Metal1"], (-70, -70, -69.8, -69.8))]
NMOS_BESIDE_TIE = [(ACTIV, (2, 0, 3, 1))]
BASE = TIE + NMOS_BESIDE_TIE + PMOS_ISLAND + METAL1_STUB


def write_gds(path, shapes, top="section_b", dbu=0.001):
    layout = kdb.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)
    for layer, shape in shapes:
        if isinstance(shape, tuple):
            shape = kdb.DBox(*shape)
        cell.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def run(tmp_path, shapes, capsys, dbu=0.001):
    path = write_gds(tmp_path / "case.gds", shapes, dbu=dbu)
    code = rule_checks.main([str(path), "section_b"])
    output = capsys.readouterr()
    return code, output.out + output.err


def figure(output, name):
    values = [line.split("=")[1] for line in output.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, output
    return int(values[0])


def nplus_at(x, y, size=2.0):
    return [(ACTIV, (x, y, x + size, y + size))]


# LU.b: distance from N+ to a substrate tie

@pytest.mark.parametrize("distance, violations", [(10, 0), (19.9, 0), (20.1, 1), (25, 1)])
def test_tie_distance(tmp_path, capsys, distance, violations):
    # distance from the tie to the far side of a 0.5 um square of N+
    code, output = run(tmp_path, BASE + nplus_at(1 + distance - 0.5, 0.25, 0.5), capsys)
    assert figure(output, "lu_b_violations") == violations
    assert code == (1 if violations else 0)


def test_every_part_of_a_long_strip_is_measured(tmp_path, capsys):
    # starts 10 um from the tie and runs on to 30 um
    code, output = run(tmp_path, BASE + [(ACTIV, (11, 0, 31, 1))], capsys)
    assert figure(output, "lu_b_violations") == 1
    assert "(21.000, 0.000) to (31.000, 1.000)" in output
    assert code == 1


def test_diagonal_distance_is_euclidean(tmp_path, capsys):
    # 15 um in x and y is 21.2 um away, though each axis alone is within 20 um
    code, output = run(tmp_path, BASE + nplus_at(16, 16, 0.5), capsys)
    assert figure(output, "lu_b_violations") == 1
    code, output = run(tmp_path, BASE + nplus_at(13, 13, 0.5), capsys)
    assert figure(output, "lu_b_violations") == 0


def test_pmos_diffusion_is_no_tie(tmp_path, capsys):
    # P+ in NWell 5 um away, the real tie 25 um away
    shapes = BASE + nplus_at(26, 0) + [(NWELL, (18, -2, 24, 4)), (ACTIV, (20, 0, 22, 2)), (PSD, (19.9, -0.1, 22.1, 2.1))]
    code, output = run(tmp_path, shapes, capsys)
    assert figure(output, "lu_b_violations") == 1


def test_ntap_is_not_checked(tmp_path, capsys):
    shapes = BASE + [(NWELL, (40, 0, 45, 5)), (ACTIV, (41, 1, 44, 4))]
    code, output = run(tmp_path, shapes, capsys)
    assert figure(output, "lu_b_violations") == 0
    assert code == 0


@pytest.mark.parametrize("inner, violations", [(30, 0), (60, 1)])
def test_guard_ring(tmp_path, capsys, inner, violations):
    ring = kdb.DPolygon(kdb.DBox(100, 0, 102 + inner, 2 + inner))
    ring.insert_hole(kdb.DBox(101, 1, 101 + inner, 1 + inner))
    middle = inner / 2
    shapes = BASE + [(ACTIV, ring), (PSD, ring)] + nplus_at(100 + middle, middle)
    code, output = run(tmp_path, shapes, capsys)
    assert figure(output, "lu_b_violations") == violations


def test_violations_are_counted_per_area(tmp_path, capsys):
    code, output = run(tmp_path, BASE + nplus_at(40, 0) + nplus_at(0, 40) + nplus_at(-40, 0), capsys)
    assert figure(output, "lu_b_violations") == 3


def test_long_reports_are_cut_short(tmp_path, capsys):
    shapes = BASE + [shape for k in range(12) for shape in nplus_at(40 + 5 * k, 0)]
    code, output = run(tmp_path, shapes, capsys)
    assert figure(output, "lu_b_violations") == 12
    assert output.count("farther than 20 um") == 10 and "and 2 more" in output


# wide-metal spacing

def line_pair(layer, width, length, gap, x=0.0, y=10.0):
    return [(layer, (x, y, x + width, y + length)),
            (layer, (x + width + gap, y, x + 2 * width + gap, y + length))]


def run_lines(tmp_path, capsys, shapes):
    return run(tmp_path, BASE + shapes, capsys)


CLASSES = [("Metal1", 0.5, 5, 0.22), ("Metal1", 12, 12, 0.6)]
CLASSES += [(metal, 0.5, 5, 0.24) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")]
CLASSES += [(metal, 12, 12, 0.6) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")]
CLASSES += [("TopMetal2", 6, 60, 5.0)]


@pytest.mark.parametrize("metal, width, length, space", CLASSES)
@pytest.mark.parametrize("offset, violations", [(-0.01, 1), (0.01, 0)])
def test_space_beside_wide_line(tmp_path, capsys, metal, width, length, space, offset, violations):
    code, output = run_lines(tmp_path, capsys, line_pair(METALS[metal], width, length, space + offset))
    assert figure(output, "metal_spacing_violations") == violations
    assert code == (1 if violations else 0)
    if violations:
        assert f"{metal} " in output and f"{space + offset:.3f} um" in output


@pytest.mark.parametrize("metal, width, length, gap, violations", [
    ("Metal1", 0.30, 5, 0.2, 0),
    ("Metal1", 0.31, 5, 0.2, 1),
    ("Metal1", 0.5, 1.0, 0.2, 0),
    ("Metal1", 0.5, 1.1, 0.2, 1),
    ("Metal2", 0.39, 5, 0.2, 0),
    ("Metal2", 0.40, 5, 0.2, 1),
    ("Metal3", 10, 12, 0.5, 0),
    ("Metal3", 10.2, 12, 0.5, 1),
    ("Metal4", 12, 10, 0.5, 0),
    ("Metal4", 12, 10.2, 0.5, 1),
    ("TopMetal2", 5, 60, 4, 0),
    ("TopMetal2", 5.2, 60, 4, 1),
    ("TopMetal2", 6, 50, 4, 0),
    ("TopMetal2", 6, 51, 4, 1),
])
def test_width_and_run_thresholds(tmp_path, capsys, metal, width, length, gap, violations):
    code, output = run_lines(tmp_path, capsys, line_pair(METALS[metal], width, length, gap))
    assert figure(output, "metal_spacing_violations") == violations


@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_one_wide_line_is_enough(tmp_path, capsys, order):
    layer = METALS["Metal2"]
    wide, narrow = (layer, (0, 10, 1, 15)), (layer, (1.2, 10, 1.4, 15))
    if order == "narrow first":
        wide, narrow = (layer, (0.4, 10, 1.4, 15)), (layer, (0, 10, 0.2, 15))
    code, output = run_lines(tmp_path, capsys, [wide, narrow])
    assert figure(output, "metal_spacing_violations") == 1


def test_short_stub_beside_wide_line(tmp_path, capsys):
    layer = METALS["Metal1"]
    code, output = run_lines(tmp_path, capsys, [(layer, (0, 10, 1, 15)), (layer, (1.1, 12, 1.3, 12.8))])
    assert figure(output, "metal_spacing_violations") == 0


def test_gaps_are_counted_once_each(tmp_path, capsys):
    # one gap under both tiers, one plain M1.e gap, one Metal3 gap
    shapes = line_pair(METALS["Metal1"], 12, 12, 0.2)
    shapes += line_pair(METALS["Metal1"], 0.5, 5, 0.2, x=40)
    shapes += line_pair(METALS["Metal3"], 0.5, 5, 0.2, x=60)
    code, output = run_lines(tmp_path, capsys, shapes)
    assert figure(output, "metal_spacing_violations") == 3
    assert "not drawn Metal2 Metal4 Metal5 TopMetal2" in output


def test_notch_in_one_wide_shape(tmp_path, capsys):
    layer = METALS["Metal1"]
    shape = kdb.DPolygon([kdb.DPoint(*point) for point in
                          [(0, 0), (1.2, 0), (1.2, 5), (0.7, 5), (0.7, 1), (0.5, 1), (0.5, 5), (0, 5)]])
    code, output = run_lines(tmp_path, capsys, [(layer, shape)])
    assert figure(output, "metal_spacing_violations") == 1


@pytest.mark.parametrize("distance, gap, violations", [(19.9, 0.25, 0), (20.1, 0.23, 2)])
def test_coarse_database_unit(tmp_path, capsys, distance, gap, violations):
    shapes = BASE + nplus_at(1 + distance - 0.5, 0.25, 0.5) + line_pair(METALS["Metal2"], 0.5, 5, gap)
    code, output = run(tmp_path, shapes, capsys, dbu=0.005)
    assert figure(output, "lu_b_violations") + figure(output, "metal_spacing_violations") == violations


def test_shapes_in_placed_subcells(tmp_path, capsys):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("section_b")
    for layer, box in BASE:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    strap = layout.create_cell("strap")
    strap.shapes(layout.layer(*METALS["Metal2"])).insert(kdb.DBox(0, 0, 0.5, 5))
    for x in (10, 10.7):
        top.insert(kdb.DCellInstArray(strap.cell_index(), kdb.DTrans(kdb.DVector(x, 10))))
    layout.write(str(tmp_path / "placed.gds"))
    assert rule_checks.main([str(tmp_path / "placed.gds"), "section_b"]) == 1
    assert figure(capsys.readouterr().out, "metal_spacing_violations") == 1


# checks that cannot run

@pytest.mark.parametrize("missing", [ACTIV, PSD, NWELL, METALS["Metal1"]])
def test_missing_layer_fails(tmp_path, capsys, missing):
    shapes = [shape for shape in BASE if shape[0] != missing]
    code, output = run(tmp_path, shapes, capsys)
    assert code == 2
    assert "cannot run" in output and f"({missing[0]}/{missing[1]})" in output


def test_no_nplus_fails(tmp_path, capsys):
    code, output = run(tmp_path, TIE + PMOS_ISLAND + METAL1_STUB, capsys)
    assert code == 2
    assert "lu_b_violations =" not in output


def test_unreadable_file_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no layout")
    assert rule_checks.main([str(garbled), "section_b"]) == 2
    assert rule_checks.main([str(tmp_path / "absent.gds"), "section_b"]) == 2
    output = capsys.readouterr()
    assert "cannot run" in output.err and "= " not in output.out


def test_missing_top_cell_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "case.gds", BASE, top="section_a")
    assert rule_checks.main([str(path), "section_b"]) == 2
    assert "section_a" in capsys.readouterr().err


def test_command_line(tmp_path):
    clean = write_gds(tmp_path / "clean.gds", BASE)
    dirty = write_gds(tmp_path / "dirty.gds", BASE + nplus_at(30, 0))
    result = subprocess.run([sys.executable, str(SCRIPT), str(clean), "section_b"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "lu_b_violations = 0" in result.stdout and "metal_spacing_violations = 0" in result.stdout
    result = subprocess.run([sys.executable, str(SCRIPT), str(dirty), "section_b"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "lu_b_violations = 1" in result.stdout
