import numpy as np
import pytest

from measure import MeasureError
from measure.stability import gain_margin, loop_gain, phase_margin


def two_runs(gain, driver, load):
    """Probe voltages and currents of the two injections for a driver v_x = -A v_y - Zd i and a load Zl."""
    denominator = 1 + gain + driver / load
    v_series = 1 / denominator
    i_series = v_series / load
    v_shunt = driver / denominator
    i_shunt = v_shunt / load - 1
    return v_series, i_series, v_shunt, i_shunt


def two_pole(freq, dc_gain, pole1, pole2):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


FREQ = np.logspace(3, 10, 1401)


def test_recovers_loaded_loop_gain():
    s = 2j * np.pi * FREQ
    amplifier = two_pole(FREQ, 1000, 1e4, 1e8)
    driver = 20e3 + 0 * s
    load = 1 / (s * 300e-15) + 5e3
    expected = amplifier * load / (load + driver)
    assert np.allclose(loop_gain(*two_runs(amplifier, driver, load)), expected, rtol=1e-9)


def test_loading_is_not_ignored():
    s = 2j * np.pi * FREQ
    amplifier = two_pole(FREQ, 1000, 1e4, 1e8)
    driver = 20e3 + 0 * s
    load = 1 / (s * 300e-15)
    measured = loop_gain(*two_runs(amplifier, driver, load))
    # The unloaded gain would cross later; the driver and load add a pole at 26.5 MHz.
    assert not np.allclose(measured, amplifier, rtol=0.05)


def test_phase_margin_of_two_pole_loop():
    dc_gain, pole1, pole2 = 1000, 1e3, 1e6
    gain = two_pole(FREQ, dc_gain, pole1, pole2)
    margin, crossing = phase_margin(FREQ, gain)

    # exact crossing and phase of the analytic loop
    from scipy.optimize import brentq
    unity = brentq(lambda f: abs(two_pole(np.array([f]), dc_gain, pole1, pole2)[0]) - 1, 1e4, 1e8)
    expected = 180 - np.degrees(np.arctan(unity / pole1) + np.arctan(unity / pole2))
    assert crossing == pytest.approx(unity, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 50 < margin < 54


def test_phase_margin_single_pole_is_ninety():
    margin, crossing = phase_margin(FREQ, two_pole(FREQ, 100, 1e4, 1e12))
    assert crossing == pytest.approx(1e4 * np.sqrt(100**2 - 1), rel=2e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(100**2 - 1))), abs=0.05)


def test_positive_feedback_is_refused():
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin(FREQ, -two_pole(FREQ, 100, 1e4, 1e7))


def test_loop_below_unity_is_refused():
    with pytest.raises(MeasureError, match="sweep start"):
        phase_margin(FREQ, two_pole(FREQ, 0.5, 1e4, 1e7))


def test_no_crossing_is_refused():
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(FREQ[:100], two_pole(FREQ[:100], 1e6, 1e9, 1e10))


def test_garbled_input_is_refused():
    gain = two_pole(FREQ, 100, 1e4, 1e7)
    gain[10] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(FREQ, gain)
    with pytest.raises(MeasureError):
        phase_margin(FREQ[:-1], two_pole(FREQ, 100, 1e4, 1e7))
    with pytest.raises(MeasureError):
        loop_gain([1, 2], [1, 2], [1, 2], [1])


def three_pole(freq, dc_gain, pole):
    return dc_gain / (1 + 1j * freq / pole) ** 3


@pytest.mark.parametrize("dc_gain", [2.0, 4.0, 16.0])
def test_gain_margin_of_three_equal_poles(dc_gain):
    # the phase reaches -180 degrees at sqrt(3) times the pole, where |T| is dc_gain / 8
    margin, crossing = gain_margin(FREQ, three_pole(FREQ, dc_gain, 1e5))
    assert crossing == pytest.approx(np.sqrt(3) * 1e5, rel=1e-3)
    assert margin == pytest.approx(20 * np.log10(8 / dc_gain), abs=0.02)


def test_gain_margin_takes_the_first_crossing():
    # two zeros bring the phase back above -180 degrees and two far poles take it down again
    s = 1j * FREQ
    gain = three_pole(FREQ, 4.0, 1e5) * (1 + s / 1e6) ** 2 / (1 + s / 1e8) ** 2
    phase = np.degrees(np.unwrap(np.angle(gain)))
    assert np.count_nonzero((phase[:-1] > -180) & (phase[1:] <= -180)) == 2
    margin, crossing = gain_margin(FREQ, gain)
    assert 1e5 < crossing < 1e6
    assert margin == pytest.approx(-20 * np.log10(abs(np.interp(crossing, FREQ, np.abs(gain)))), abs=0.05)


def test_gain_margin_without_phase_crossing_is_refused():
    with pytest.raises(MeasureError, match="never reaches -180"):
        gain_margin(FREQ, two_pole(FREQ, 1000, 1e3, 1e6))
    with pytest.raises(MeasureError, match="positive feedback"):
        gain_margin(FREQ, -three_pole(FREQ, 4.0, 1e5))
    gain = three_pole(FREQ, 4.0, 1e5)
    gain[5] = np.inf
    with pytest.raises(MeasureError, match="NaN or infinite"):
        gain_margin(FREQ, gain)


def test_phase_turned_by_a_turn():
    # an all-pass pair below the crossing adds a full turn of phase and no gain
    s = 1j * FREQ / 1e4
    plain = two_pole(FREQ, 1000, 1e3, 1e6)
    turned = plain * ((1 + s) / (1 - s)) ** 2
    expected, crossing = phase_margin(FREQ, plain)
    with pytest.raises(MeasureError, match="half a turn"):
        phase_margin(FREQ, turned)
    margin, at = phase_margin(FREQ, turned, wrap=True)
    assert margin == pytest.approx(expected + 4 * np.degrees(np.arctan(crossing / 1e4)) - 360, abs=0.2)
    assert at == pytest.approx(crossing, rel=1e-6)
    assert phase_margin(FREQ, plain, wrap=True) == pytest.approx((expected, crossing))


def test_wrapped_margin_keeps_its_sign():
    # three equal poles with a gain of 16 cross unity past -180 degrees
    margin, _ = phase_margin(FREQ, three_pole(FREQ, 16.0, 1e5), wrap=True)
    unity = 1e5 * np.sqrt(16 ** (2 / 3) - 1)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(unity / 1e5)), abs=0.2)
    assert margin < 0
