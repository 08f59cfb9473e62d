"""The band changes, tones, clock bursts and tone steps of the transient decks agree with their post scripts."""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import compression_post  # noqa: E402
import function_post  # noqa: E402
import switching_post  # noqa: E402
from staging import logical_lines  # noqa: E402

TONES = {0: 4e6, 1: 6e6, 2: 8e6, 3: 12e6}


def deck(name):
    return logical_lines((ROOT / "benches" / name).read_text())


def seconds(text):
    scale = {"n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def clock_bursts(lines):
    comment = " ".join(line[1:] for line in lines if line.startswith("*"))
    words = re.search(r"benches/clock_pwl\.py ([0-9 ]+)\)", comment).group(1).split()
    return int(words[0]), [float(start) * 1e-9 for start in words[1:]]


def stop_time(lines):
    return seconds(next(line.split()[2] for line in lines if line.startswith("tran ")))


def pin_changes(lines, name):
    """Times at which one band pin's PWL starts a new level."""
    line = next(line for line in lines if line.startswith(f"{name} "))
    points = re.search(r"pwl\((.*)\)", line).group(1).split()
    times = [seconds(point) for point in points[0::2]]
    levels = points[1::2]
    return [times[index] for index in range(1, len(times) - 1)
            if levels[index] == levels[index - 1] and levels[index + 1] != levels[index]]


def test_switching_pins_and_tone_follow_the_post():
    lines = deck("switching.sp")
    changes = sorted(set(pin_changes(lines, "vb1") + pin_changes(lines, "vb0")))
    assert changes == pytest.approx(switching_post.CHANGES, abs=1e-12)

    tone = next(line for line in lines if line.startswith("bsig "))
    thresholds = [seconds(value) for value in re.findall(r"time < (\S+) \?", tone)]
    assert thresholds == pytest.approx(switching_post.CHANGES, abs=1e-12)


def test_switching_clocks_every_change():
    lines = deck("switching.sp")
    cycles, starts = clock_bursts(lines)
    assert cycles >= 6
    assert starts[1:] == pytest.approx(switching_post.CHANGES, abs=1e-12)


def test_switching_changes_keep_the_tone_phases():
    # Settle times depend on the tone phase at a change, so every change stays a whole number of 0.5 us
    # (whole periods of every tone) from its place in the 3.2 us schedule that the figures were first taken on.
    for index, change in enumerate(switching_post.CHANGES):
        periods = (change - (7e-6 + index * 3.2e-6)) / 0.5e-6
        assert periods == pytest.approx(round(periods), abs=1e-6)


def test_switching_records_hold_settling_and_final_window():
    # every record must leave room for the 2 us limit to be missed rather than read
    ends = list(switching_post.CHANGES[1:]) + [stop_time(deck("switching.sp"))]
    for start, end in zip(switching_post.CHANGES, ends):
        assert end - start >= switching_post.FINAL_WINDOW + 0.5e-6


def test_function_windows_end_at_the_band_changes():
    lines = deck("function.sp")
    parameters = dict(re.findall(r"(\w+)=(\S+)", next(line for line in lines if line.startswith(".param"))))
    changes = [seconds(parameters[name]) for name in ("t_band1", "t_band2", "t_band3", "t_stop")]
    assert stop_time(lines) == pytest.approx(changes[-1], abs=1e-12)
    for (band, tone, start, stop), change in zip(function_post.WINDOWS, changes):
        assert tone == TONES[band]
        assert stop == pytest.approx(change, abs=1e-12)
        assert stop - start >= 4 / tone

    cycles, starts = clock_bursts(lines)
    assert cycles >= 6
    assert starts == pytest.approx(changes[:3], abs=1e-12)


def compression_steps(lines):
    """(amplitude in V, start in dwells) of each sine source, in their series order from ground to sig."""
    sources = {}
    for line in lines:
        match = re.fullmatch(r"vsig\d+ (\S+) (\S+) sin\(0 (\S+) \{f_tone\} (\S+)\)", line.strip())
        if match:
            top, bottom, amplitude, start = match.groups()
            start = 0 if start == "0" else float(re.fullmatch(r"\{(\d+)\*dwell\}", start).group(1))
            sources[bottom] = (top, seconds(amplitude.replace("m", "e-3")), start)
    steps, node = [], "0"
    while node in sources:
        node, amplitude, start = sources.pop(node)
        steps.append((amplitude, start))
    assert node == "sig" and not sources
    return steps


def test_compression_steps_are_the_posts_amplitudes():
    lines = deck("compression.sp")
    dwell = next(re.search(r"dwell=\{(\d+)/f_tone\}", line).group(1) for line in lines if "dwell=" in line)
    assert int(dwell) == compression_post.PERIODS_PER_STEP
    steps = compression_steps(lines)
    assert [start for _, start in steps] == list(range(len(compression_post.STEPS_MV)))
    totals = [sum(amplitude for amplitude, _ in steps[:index + 1]) * 1e3 for index in range(len(steps))]
    assert totals == pytest.approx(compression_post.STEPS_MV, abs=1e-9)
