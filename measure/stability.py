"""Loop gain from two injections at one break point, and its phase and gain margins."""

import numpy as np

from . import MeasureError
from ._checks import finite_array


def _complex_array(values, name):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name} must be a one-dimensional sweep of at least two points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array


def loop_gain(v_series, i_series, v_shunt, i_shunt):
    """Loop gain T, positive at low frequency for negative feedback.

    A zero-volt probe sits between the driving side (x) and the loaded side (y) of the loop.
    Run one puts 1 V in the probe, run two injects 1 A into y with the probe at 0 V. Each run gives
    the voltage at y and the probe current from x to y. The driver is v_x = -A v_y - Zd i and the
    load v_y = Zl i, so T = A Zl / (Zl + Zd) with every loading effect kept. The load must see the
    driver only through the probe, which holds where the break is placed at an amplifier's output.
    """
    v1, i1 = _complex_array(v_series, "v_series"), _complex_array(i_series, "i_series")
    v2, i2 = _complex_array(v_shunt, "v_shunt"), _complex_array(i_shunt, "i_shunt")
    if not v1.size == i1.size == v2.size == i2.size:
        raise MeasureError("the two injection runs have sweeps of different length")
    determinant = v1 * i2 - v2 * i1
    if np.any(determinant == 0) or np.any(i1 == 0) or np.any(i2 == 0):
        raise MeasureError("the injection runs are degenerate (a zero current or determinant)")
    one_plus_a = i2 / determinant
    driver_impedance = -one_plus_a * v2 / i2
    load_impedance = v1 / i1
    return (one_plus_a - 1) * load_impedance / (load_impedance + driver_impedance)


def _bode(freq, gain):
    freq = finite_array(freq, "freq")
    gain = _complex_array(gain, "gain")
    if freq.size != gain.size:
        raise MeasureError(f"freq has {freq.size} points but the loop gain has {gain.size}")
    if not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise MeasureError("freq must be positive and strictly increasing")
    if np.any(gain == 0):
        raise MeasureError("the loop gain is exactly zero at some frequency")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees: positive feedback, or a probe the wrong way round")
    return freq, magnitude_db, phase


def _crossing(freq, values, index, level):
    # linear in the values, logarithmic in frequency, between index and index + 1
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    log_f = np.log(freq[index]) + fraction * (np.log(freq[index + 1]) - np.log(freq[index]))
    return fraction, float(np.exp(log_f))


def phase_margin(freq, gain, wrap=False):
    """(phase margin in degrees, unity-gain frequency) at the first falling crossing of |T| = 1.

    The phase is followed continuously from the sweep start, so a margin outside -180 to 180 degrees
    means that the phase turned by more than half a turn above its start, and raises MeasureError.
    With wrap, the phase at the crossing is instead taken modulo one turn. That suits a fast local loop
    whose phase turns at low frequency through slower loops that share its break; the margin then only
    gives the distance of the crossing from -1.
    """
    freq, magnitude_db, phase = _bode(freq, gain)
    if magnitude_db[0] <= 0:
        raise MeasureError(f"the loop gain is {magnitude_db[0]:.1f} dB at the sweep start, so no crossing lies in it")

    falling = np.flatnonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))
    if falling.size == 0:
        raise MeasureError("the loop gain never falls through 0 dB within the sweep")
    k = falling[0]
    fraction, crossing = _crossing(freq, magnitude_db, k, 0.0)
    margin = 180.0 + phase[k] + fraction * (phase[k + 1] - phase[k])
    if wrap:
        margin = 180.0 - (180.0 - margin) % 360.0
    elif not -180.0 < margin <= 180.0:
        raise MeasureError(
            f"the phase at the unity crossing gives a margin of {margin:.0f} degrees: it turned by more than "
            "half a turn above the sweep start, so the loop is not a plain negative-feedback loop"
        )
    return float(margin), crossing


def gain_margin(freq, gain):
    """(gain margin in dB, frequency) at the first fall of the phase of T through -180 degrees.

    The margin is -20 log10 |T| there, so it is negative when the loop still has gain at that point.
    A sweep in which the phase never reaches -180 degrees gives no margin and raises MeasureError;
    the sweep must then be extended rather than the loop taken as safe.
    """
    freq, magnitude_db, phase = _bode(freq, gain)
    falling = np.flatnonzero((phase[:-1] > -180) & (phase[1:] <= -180))
    if falling.size == 0:
        raise MeasureError(
            f"the phase of the loop gain never reaches -180 degrees up to {freq[-1]:.3g} Hz "
            f"(lowest {phase.min():.0f} degrees), so the gain margin is not measured"
        )
    k = falling[0]
    fraction, crossing = _crossing(freq, phase, k, -180.0)
    crossing_db = magnitude_db[k] + fraction * (magnitude_db[k + 1] - magnitude_db[k])
    return float(-crossing_db), crossing
