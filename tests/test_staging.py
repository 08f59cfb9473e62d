import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import staging  # noqa: E402

CONTROL = """set num_threads=1
set wr_vecnames
foreach b 0 1 2 3
  alterparam band = $b
  reset
  optran 0 0 0 100n 80u 0
  foreach k a c
    ac dec 10 1e6 1e7
  end
  if 1
    echo one
  end
  wrdata out_{$b}.txt v(out)
end
echo done""".splitlines()


def test_band_loop_opened_and_optran_dropped():
    lines = staging.unrolled(CONTROL, 2)
    assert lines[0] == "set b = 2"
    assert not any(line.split()[:2] == ["foreach", "b"] for line in lines)
    assert not any(line.strip().startswith("optran 0 0 0") for line in lines)
    # the run's circuit carries the band, so the loop's own band change and its reset go; Newton with a
    # short transient fallback heads the run
    assert lines[1] == staging.FALLBACK
    assert not any(line.strip() in ("reset", "alterparam band = $b") for line in lines)
    assert "set num_threads=1" not in lines
    # the inner loop and the if keep their own ends, the band loop's end goes
    assert sum(line.strip() == "end" for line in lines) == 2
    assert lines[-1] == "echo done"


def test_other_loops_stay():
    control = ["foreach s 0 0.05", "  reset", "  optran 0 0 0 100n 80u 0", "  op", "end"]
    assert staging.unrolled(control, 0) == ["set b = 0", staging.FALLBACK, "foreach s 0 0.05", "  reset",
                                            "  " + staging.FALLBACK, "  op", "end"]


def test_reset_after_another_change_stays():
    control = ["foreach b 0 1", "  alterparam band = $b", "  reset", "  alterparam swing = 1", "  reset",
               "  optran 0 0 0 100n 80u 0", "  op", "end"]
    assert staging.unrolled(control, 1) == ["set b = 1", staging.FALLBACK, "  alterparam swing = 1", "  reset",
                                            "  " + staging.FALLBACK, "  op"]


def test_band_parameter_set():
    lines = [".param noisy_source=1 band=0 trim_code=16", "r1 a b 1k"]
    assert staging.with_band(lines, 3)[0] == ".param noisy_source=1 band=3 trim_code=16"


def test_missing_band_parameter_fails():
    with pytest.raises(staging.StageError):
        staging.with_band(["r1 a b 1k"], 1)


def test_unreadable_operating_point_fails(tmp_path):
    with pytest.raises(staging.StageError):
        staging.node_voltages(tmp_path / "missing.ic")
    bad = tmp_path / "bad.ic"
    bad.write_text(".ic v(a) = nan\n")
    with pytest.raises(staging.StageError):
        staging.node_voltages(bad)


def test_deck_without_bias_loop_fails():
    with pytest.raises(staging.StageError):
        staging.bias_place(["r1 a b 1k", "x1 a b amp"])


def test_deck_temperature(monkeypatch):
    # the deck's own .temp wins over the run's; the last one counts, as in ngspice
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert staging.deck_temperature(["r1 a 0 1k", ".temp -40", ".temp 27"]) == 27
    assert staging.deck_temperature(["r1 a 0 1k", ".TEMP -40"]) == -40
    assert staging.deck_temperature(["r1 a 0 1k"]) == 85
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert staging.deck_temperature(["r1 a 0 1k"]) == 27


TAP_LINES = [".param tap_offset={band == 1 ? 1 : band == 2 ? 1 : band == 3 ? 2 : 0}",
             ".param tap_code={min(trim_code + tap_offset, 31)}"]


def test_band_taps_follow_the_controller_offsets():
    bias = [".param noisy_source=1 band=0 trim_code=16", *TAP_LINES, "vt0 t0_drv 0 {tap_code}"]
    assert staging.band_taps(bias, [0, 1, 2, 3]) == {0: 16, 1: 17, 2: 17, 3: 18}
    assert staging.band_taps([".param band=0 trim_code=30", *TAP_LINES], [3]) == {3: 31}


def test_band_taps_refuse_a_loop_that_sees_the_band_otherwise():
    # an element of the loop's deck that takes the band through a parameter chain
    chained = [".param band=0 trim_code=16", ".param foo={band}", ".param bar={2*foo}", "vt4 a 0 {bar}", *TAP_LINES]
    assert staging.band_taps(chained, [0, 1]) is None
    # an element that names the band itself
    assert staging.band_taps([".param band=0 trim_code=16", "vt4 a 0 {band}", *TAP_LINES], [0, 1]) is None
    # no tap_code.spi
    assert staging.band_taps([".param band=0 trim_code=16", "vt4 a 0 1"], [0, 1]) is None


def test_band_taps_ignore_a_band_parameter_that_no_element_uses():
    bias = [".param band=0 trim_code=16", ".param f_tone={band==0 ? 4e6 : 12e6} dwell={8/f_tone}", *TAP_LINES]
    assert staging.band_taps(bias, [1, 2]) == {1: 17, 2: 17}


def test_split_noise_runs_the_analyses_ahead_of_noise_on_klu(tmp_path, monkeypatch):
    written = []
    monkeypatch.setattr(staging, "write_deck", lambda folder, name, title, lines, control, klu=True:
                        written.append((name, control, klu)) or tmp_path / f"{name}.sp")
    monkeypatch.setattr(staging, "simulate", lambda folder, path: "log\n")
    steps = ["set b = 1", "let f_start = 2e6", "ac dec 100 $&f_start 8e6", "let gain = db(v(out))",
             "wrdata ac.txt gain", "noise v(out) vsig dec 100 $&f_start 8e6", "setplot previous", "wrdata n.txt x"]
    logs = []
    left = staging.split_noise(tmp_path, "noise", 1, ["r1 a 0 1k"], steps, logs)
    assert written == [("noise_ac_band1", steps[:5], True)]
    assert left == ["set b = 1", "let f_start = 2e6", *steps[5:]]
    assert logs == ["log\n"]
    # a deck whose first analysis is the noise line runs whole on the default solver
    assert staging.split_noise(tmp_path, "noise", 1, [], steps[:2] + steps[5:], logs) == steps[:2] + steps[5:]


def test_source_held_nodes_follow_a_chain_of_sources():
    lines = ["vdd vdd 0 1.2", "vsense vdd sense 0", "vprobe a b 0", "r1 sense a 1k", "vsig 0 sig 1"]
    assert staging.source_held_nodes(lines) == {"v(vdd)", "v(sense)", "v(sig)"}


def test_source_held_nodes_hold_every_grounded_source_node():
    lines = ["vdd vdd 0 1.2", "vss vss 0 0", "vsense vdd sense 0", "vt t_drv 0 1", "rt t_drv t 1k"]
    assert staging.grounded_source_nodes(lines) <= staging.source_held_nodes(lines)
