import numpy as np
import pytest

from measure import MeasureError
from measure.settling import amplitude_envelope, envelope_settle_time

FREQUENCY = 4e6
TAU = 0.3e-6
EVENT = 1e-6
STOP = 5e-6


def non_uniform_time(stop=STOP, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, size=int(stop * FREQUENCY * 60)) / (FREQUENCY * 60)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def switched_tone(t, start, final, phase=0.4):
    # offset and third harmonic must not disturb the envelope
    amplitude = np.where(t < EVENT, start, final + (start - final) * np.exp(-(t - EVENT) / TAU))
    return (
        0.2
        + amplitude * np.sin(2 * np.pi * FREQUENCY * t + phase)
        + 0.02 * np.sin(6 * np.pi * FREQUENCY * t + 1.0)
    )


def analytic_settle(start, final, tolerance_db=1.0):
    limit = final * 10 ** (np.sign(start - final) * tolerance_db / 20)
    return TAU * np.log((start - final) / (limit - final))


# the two-period Hann window delays the envelope by 0.016 * (2 / f)**2 / tau, about 13 ns here
WINDOW_DELAY = 0.016 * (2 / FREQUENCY) ** 2 / TAU


@pytest.mark.parametrize("start, final", [(1.0, 0.5), (0.5, 1.0), (1.0, 0.1), (0.1, 1.0)])
@pytest.mark.parametrize("phase", [0.0, 1.1, 2.3])
def test_exponential_envelope(start, final, phase):
    t = non_uniform_time()
    v = switched_tone(t, start, final, phase)
    settle = envelope_settle_time(t, v, FREQUENCY, EVENT, final)
    assert settle == pytest.approx(analytic_settle(start, final) + WINDOW_DELAY, abs=6e-9)


def test_looser_tolerance_settles_sooner():
    t = non_uniform_time()
    v = switched_tone(t, 1.0, 0.5)
    settle = envelope_settle_time(t, v, FREQUENCY, EVENT, 0.5, tolerance_db=3.0)
    assert settle == pytest.approx(analytic_settle(1.0, 0.5, 3.0) + WINDOW_DELAY, abs=6e-9)


def test_no_change_settles_at_once():
    t = non_uniform_time()
    v = switched_tone(t, 0.7, 0.7)
    assert envelope_settle_time(t, v, FREQUENCY, EVENT, 0.7) == 0.0


@pytest.mark.parametrize("start, final", [(0.3, 0.3), (1.0, 0.3), (0.3, 0.15)])
def test_stuck_state_is_refused(start, final):
    # the new state should give 1.0; a record that settles elsewhere never switched
    t = non_uniform_time()
    v = switched_tone(t, start, final)
    with pytest.raises(MeasureError, match="never reached"):
        envelope_settle_time(t, v, FREQUENCY, EVENT, 1.0)


@pytest.mark.parametrize("expected", [0.5 * 10 ** (2.9 / 20), 0.5 * 10 ** (-2.9 / 20)])
def test_expected_amplitude_tolerance(expected):
    t = non_uniform_time()
    v = switched_tone(t, 1.0, 0.5)
    settle = envelope_settle_time(t, v, FREQUENCY, EVENT, expected)
    assert settle == pytest.approx(analytic_settle(1.0, 0.5) + WINDOW_DELAY, abs=6e-9)
    with pytest.raises(MeasureError, match="never reached"):
        envelope_settle_time(t, v, FREQUENCY, EVENT, expected, expected_tolerance_db=2.5)


def test_envelope_of_steady_tone():
    t = non_uniform_time()
    v = switched_tone(t, 0.7, 0.7)
    times, envelope = amplitude_envelope(t, v, FREQUENCY, EVENT)
    assert times[0] == pytest.approx(EVENT + 1 / FREQUENCY)
    assert np.allclose(envelope, 0.7, rtol=2e-3)


def test_never_settles():
    t = non_uniform_time()
    v = np.sin(2 * np.pi * FREQUENCY * t) * np.exp((t - STOP) / 0.2e-6)
    # the fit over the last five periods averages the rising envelope to about 0.16
    with pytest.raises(MeasureError, match="never settles"):
        envelope_settle_time(t, v, FREQUENCY, EVENT, 0.16)


def test_final_amplitude_zero():
    t = non_uniform_time()
    v = 0.1 + np.where(t < EVENT, np.sin(2 * np.pi * FREQUENCY * t), 0.0)
    with pytest.raises(MeasureError, match="about zero"):
        envelope_settle_time(t, v, FREQUENCY, EVENT, 1.0)
    with pytest.raises(MeasureError, match="about zero"):
        envelope_settle_time(t, np.full(t.size, 0.6), FREQUENCY, EVENT, 1.0)


def test_record_too_short():
    t = non_uniform_time(stop=1.6e-6)
    v = switched_tone(t, 1.0, 0.5)
    with pytest.raises(MeasureError, match="too short"):
        envelope_settle_time(t, v, FREQUENCY, EVENT, 0.5)
    with pytest.raises(MeasureError, match="outside"):
        envelope_settle_time(t, v, FREQUENCY, 2e-6, 0.5)


def ramped_tone(t, ramp_start, ramp_end, final):
    # amplitude falls linearly from 1.0 to final between the two times
    amplitude = np.interp(t, [ramp_start, ramp_end], [1.0, final])
    return amplitude * np.sin(2 * np.pi * FREQUENCY * t + 0.4)


def test_settling_inside_final_window_is_refused():
    # a late fall from 3.5 to 4.1 us enters 1 dB of its end value inside the last microsecond
    t = non_uniform_time()
    with pytest.raises(MeasureError, match="inside the final window"):
        envelope_settle_time(t, ramped_tone(t, 3.5e-6, 4.1e-6, 0.3), FREQUENCY, EVENT, 0.3, final_window=1e-6)

    # the same window passes a fall that ends at 3 us, which enters 1 dB of 0.5 at 2.76 us
    entry = EVENT + (3e-6 - EVENT) * (1 - 2 * (10 ** (1 / 20) * 0.5 - 0.5))
    settle = envelope_settle_time(t, ramped_tone(t, EVENT, 3e-6, 0.5), FREQUENCY, EVENT, 0.5, final_window=1e-6)
    assert settle == pytest.approx(entry - EVENT, abs=20e-9)


def test_bad_inputs():
    t = non_uniform_time()
    v = switched_tone(t, 1.0, 0.5)
    with pytest.raises(MeasureError):
        envelope_settle_time(t, v[:-1], FREQUENCY, EVENT, 0.5)
    with pytest.raises(MeasureError, match="whole number"):
        envelope_settle_time(t, v, FREQUENCY, EVENT, 0.5, periods=1)
    with pytest.raises(MeasureError, match="time step too coarse"):
        envelope_settle_time(t[::10], v[::10], FREQUENCY, EVENT, 0.5)
    for expected in (0.0, -0.5, np.nan, None):
        with pytest.raises(MeasureError):
            envelope_settle_time(t, v, FREQUENCY, EVENT, expected)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        envelope_settle_time(t, v, FREQUENCY, EVENT, 0.5)
