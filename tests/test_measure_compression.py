import numpy as np
import pytest

from measure import MeasureError
from measure.compression import one_db_input, one_db_input_or_largest, settled_gain_db, tone_amplitude

STEPS = np.arange(5e-3, 100.1e-3, 5e-3)


def test_compression():
    # gain falls as c * A**2, referenced to the smallest step, not to A = 0
    c = 1 / 42e-3**2
    gains = 0.3 - c * STEPS**2
    exact = np.sqrt(42e-3**2 + STEPS[0] ** 2)
    assert one_db_input(STEPS, gains) == pytest.approx(exact, rel=5e-3)


def test_expansion():
    c = 1 / 63e-3**2
    gains = -0.2 + c * STEPS**2
    exact = np.sqrt(63e-3**2 + STEPS[0] ** 2)
    assert one_db_input(STEPS, gains) == pytest.approx(exact, rel=5e-3)


def test_linear_interpolation_between_steps():
    amplitudes = [10e-3, 20e-3, 40e-3, 80e-3]
    assert one_db_input(amplitudes, [0.0, -0.2, -0.6, -1.6]) == pytest.approx(56e-3)
    assert one_db_input(amplitudes, [0.0, 0.2, 0.6, 1.6]) == pytest.approx(56e-3)


def test_first_crossing_either_way():
    amplitudes = [10e-3, 20e-3, 30e-3, 40e-3, 50e-3]
    compresses_first = [0.0, -0.5, -1.5, 0.5, 1.5]
    expands_first = [0.0, 0.5, 1.5, -0.5, -1.5]
    assert one_db_input(amplitudes, compresses_first) == pytest.approx(25e-3)
    assert one_db_input(amplitudes, expands_first) == pytest.approx(25e-3)

    late_expansion = [0.0, -0.5, -0.9, 0.5, 1.5]
    late_compression = [0.0, 0.5, 0.9, -0.5, -1.5]
    assert one_db_input(amplitudes, late_expansion) == pytest.approx(45e-3)
    assert one_db_input(amplitudes, late_compression) == pytest.approx(45e-3)


def test_jump_across_both_limits():
    # from -0.5 dB straight to +1.5 dB crosses only the +1 dB limit
    assert one_db_input([1.0, 2.0], [0.0, 1.5]) == pytest.approx(1.0 + 1 / 1.5)
    assert one_db_input([1.0, 2.0, 3.0], [0.0, -0.5, 1.5]) == pytest.approx(2.75)
    assert one_db_input([1.0, 2.0, 3.0], [0.0, 0.5, -1.5]) == pytest.approx(2.75)
    assert one_db_input([1.0, 2.0, 3.0], [0.0, -0.5, 2.5]) == pytest.approx(2.5)


def test_never_reached():
    gains = -0.9 * (STEPS / STEPS[-1]) ** 2
    assert one_db_input(STEPS, gains) is None
    amplitude, reached = one_db_input_or_largest(STEPS, gains)
    assert amplitude == pytest.approx(STEPS[-1])
    assert reached is False

    amplitude, reached = one_db_input_or_largest(STEPS, 2 * gains)
    assert reached is True
    assert amplitude < STEPS[-1]


@pytest.mark.parametrize(
    "amplitudes, gains",
    [
        ([1.0, 2.0, 3.0], [0.0, -1.0]),
        ([1.0, 3.0, 2.0], [0.0, -0.5, -2.0]),
        ([0.0, 1.0, 2.0], [0.0, -0.5, -2.0]),
        ([1.0, 2.0, 3.0], [0.0, np.nan, -2.0]),
        ([1.0], [0.0]),
    ],
)
def test_bad_steps_raise(amplitudes, gains):
    with pytest.raises(MeasureError):
        one_db_input(amplitudes, gains)


def non_uniform_time(frequency, stop, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.1, 1.9, size=int(stop * frequency * 40)) / (frequency * 40)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def test_tone_amplitude_non_uniform_steps():
    frequency = 6e6
    t = non_uniform_time(frequency, 3e-6)
    v = 0.05 + 0.3 * np.sin(2 * np.pi * frequency * t + 1.0) + 0.01 * np.sin(6 * np.pi * frequency * t)
    start = 1e-6
    stop = start + 8 / frequency
    assert tone_amplitude(t, v, frequency, start, stop) == pytest.approx(0.3, rel=1e-3)


def test_tone_amplitude_ignores_outside_window():
    frequency = 4e6
    t = non_uniform_time(frequency, 4e-6)
    amplitude = np.where(t < 2e-6, 0.1, 0.4)
    v = amplitude * np.cos(2 * np.pi * frequency * t)
    assert tone_amplitude(t, v, frequency, 0.5e-6, 1.5e-6) == pytest.approx(0.1, rel=1e-3)
    assert tone_amplitude(t, v, frequency, 2.5e-6, 3.5e-6) == pytest.approx(0.4, rel=1e-3)


def test_tone_amplitude_bad_window():
    frequency = 4e6
    t = non_uniform_time(frequency, 2e-6)
    v = np.sin(2 * np.pi * frequency * t)
    with pytest.raises(MeasureError, match="shorter than one period"):
        tone_amplitude(t, v, frequency, 1e-6, 1.1e-6)
    with pytest.raises(MeasureError, match="outside"):
        tone_amplitude(t, v, frequency, 1.5e-6, 2.5e-6)
    with pytest.raises(MeasureError, match="samples"):
        tone_amplitude(t[::20], v[::20], frequency, 0.5e-6, 0.75e-6)
    with pytest.raises(MeasureError):
        tone_amplitude(t, v[:-1], frequency, 0.5e-6, 1.5e-6)


def test_settled_gain():
    frequency = 4e6
    t = non_uniform_time(frequency, 3e-6)
    v_in = 0.01 * np.sin(2 * np.pi * frequency * t)
    v_out = 0.6 + 0.0108 * np.sin(2 * np.pi * frequency * t - 0.7)
    gain = settled_gain_db(t, v_in, v_out, frequency, 1.5e-6, 2.9e-6, drift_db=0.1)
    assert gain == pytest.approx(20 * np.log10(1.08), abs=1e-3)


def test_settling_window_is_refused():
    # output envelope still falling by about 0.13 dB from the first half of the window to the second
    frequency = 4e6
    t = non_uniform_time(frequency, 3e-6)
    v_in = 0.01 * np.sin(2 * np.pi * frequency * t)
    envelope = 0.01 * (1 + 0.2 * np.exp(-t / 1e-6))
    v_out = envelope * np.sin(2 * np.pi * frequency * t)
    with pytest.raises(MeasureError, match="has not settled"):
        settled_gain_db(t, v_in, v_out, frequency, 1.5e-6, 2.9e-6, drift_db=0.1)
    assert settled_gain_db(t, v_in, v_out, frequency, 1.5e-6, 2.9e-6, drift_db=0.5) > 0


def test_settled_gain_bad_drift():
    frequency = 4e6
    t = non_uniform_time(frequency, 3e-6)
    v = np.sin(2 * np.pi * frequency * t)
    for drift in (0.0, -0.1, np.nan):
        with pytest.raises(MeasureError):
            settled_gain_db(t, v, v, frequency, 1.5e-6, 2.9e-6, drift_db=drift)
