"""Z ratios that the cm_error bench reads from the section netlists."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cm_error_post  # noqa: E402

NETLIST = """\
.subckt biquad_t in_p in_n bp_p bp_n lp_p lp_n
xf1 bp_p bp_n lp_p vbn vbp vcasn vcasp vcmfb_lp en2 en1 en0 vdd vss cccii_bank zratio=1
xb1 lp_p xfb bp_n vbn vbp vcasn vcasp vcmfb_bp en2 en1 en0 vdd vss cccii_bank zratio=2
xi2 in_n xin bp_n vbn vbp vcasn vcasp vcmfb_bp en2 en1 en0 vdd vss cccii_bank_split zratio=4.5 zratio1=4
+ 
.ends
"""


@pytest.fixture
def sections(tmp_path, monkeypatch):
    path = tmp_path / "section.spice"
    path.write_text(NETLIST)
    monkeypatch.setattr(cm_error_post, "ROOT", tmp_path)
    monkeypatch.setattr(cm_error_post, "SECTIONS", ("section.spice",))
    return path


def test_split_bank_counts_its_zratio(sections):
    totals = cm_error_post.z_ratios()
    assert totals[("biquad_t", "bp_n")] == pytest.approx(6.5)
    assert totals[("biquad_t", "lp_p")] == pytest.approx(1.0)


def test_an_unknown_bank_is_not_counted(sections):
    sections.write_text(NETLIST.replace("cccii_bank_split", "cccii_other"))
    assert cm_error_post.z_ratios()[("biquad_t", "bp_n")] == pytest.approx(2.0)


def test_the_real_sections_give_the_deck_ratios():
    deck = (ROOT / "benches" / "cm_error.sp").read_text()
    cm_error_post.check_z_ratios(deck)
    with pytest.raises(SystemExit):
        cm_error_post.check_z_ratios(deck.replace("nz_abp=6.5", "nz_abp=7"))
