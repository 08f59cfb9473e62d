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
    # Newton with a short transient fallback after every reset
    assert lines[lines.index("  reset") + 1].strip() == staging.FALLBACK
    assert "set num_threads=1" not in lines
    # the inner loop and the if keep their own ends, the band loop's end goes
    assert sum(line.strip() == "end" for line in lines) == 2
    assert lines[-1] == "echo done"


def test_other_loops_stay():
    control = ["foreach s 0 0.05", "  reset", "  optran 0 0 0 100n 80u 0", "  op", "end"]
    assert staging.unrolled(control, 0) == ["set b = 0", staging.FALLBACK, "foreach s 0 0.05", "  reset",
                                            "  " + staging.FALLBACK, "  op", "end"]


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
