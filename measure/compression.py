"""Stepped-amplitude compression and tone amplitude fits."""

import numpy as np

from . import MeasureError
from ._checks import finite_array, finite_number, sweep


def one_db_input(amplitudes, gains_db, limit_db=1.0):
    """Input amplitude where the gain first moves limit_db from its value at the
    smallest step, up or down, or None if no step gets there."""
    amplitudes, gains_db = sweep(amplitudes, gains_db, "amplitudes", "gains_db")
    if amplitudes[0] <= 0:
        raise MeasureError("input amplitudes must be positive")
    if not limit_db > 0:
        raise MeasureError("limit_db must be positive")

    deviation = gains_db - gains_db[0]
    moved = np.flatnonzero(np.abs(deviation) >= limit_db)
    if moved.size == 0:
        return None

    # interpolate towards the side that was crossed, compression or expansion
    step = int(moved[0])
    target = np.copysign(limit_db, deviation[step])
    fraction = (target - deviation[step - 1]) / (deviation[step] - deviation[step - 1])
    return float(amplitudes[step - 1] + fraction * (amplitudes[step] - amplitudes[step - 1]))


def one_db_input_or_largest(amplitudes, gains_db, limit_db=1.0):
    """Return (amplitude, reached). When the gain never moves limit_db, the
    amplitude is the largest step and reached is False, which the bench reports
    as "at least" that amplitude."""
    amplitude = one_db_input(amplitudes, gains_db, limit_db)
    if amplitude is None:
        return float(np.max(amplitudes)), False
    return amplitude, True


def _step_weights(t):
    # trapezoid weights, so dense ngspice time points do not dominate the fit
    steps = np.diff(t)
    weights = np.zeros_like(t)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def fit_tone(t, v, frequency, hann=False):
    """Weighted least-squares fit of an offset plus a sine and cosine at a known
    frequency. Return (amplitude, offset).

    t must be non-decreasing, non-uniform steps are fine. The Hann taper is for
    windows of two or more whole periods on a changing envelope, where the
    untapered fit shows a ripple that depends on the tone phase.
    """
    weights = _step_weights(t)
    if hann:
        position = (t - t[0]) / (t[-1] - t[0])
        weights = weights * np.sin(np.pi * position) ** 2
    weights = np.sqrt(weights)
    phase = 2 * np.pi * frequency * t
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(t)))
    solution, _, rank, _ = np.linalg.lstsq(basis * weights[:, None], v * weights, rcond=None)
    if rank < 3:
        raise MeasureError("tone fit is singular (too few distinct time points)")
    return float(np.hypot(solution[0], solution[1])), float(solution[2])


def tone_amplitude(t, v, frequency, t_start, t_stop):
    """Amplitude of the sine at frequency within [t_start, t_stop]."""
    t = finite_array(t, "t")
    v = finite_array(v, "v")
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points but v has {v.size}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time points are not in order")
    frequency = finite_number(frequency, "frequency")
    t_start = finite_number(t_start, "t_start")
    t_stop = finite_number(t_stop, "t_stop")
    if frequency <= 0:
        raise MeasureError("tone frequency must be positive")
    if t.size == 0 or t_start < t[0] or t_stop > t[-1]:
        raise MeasureError("fit window is outside the record")
    if (t_stop - t_start) * frequency < 1 - 1e-9:
        raise MeasureError("fit window is shorter than one period of the tone")

    first = np.searchsorted(t, t_start, side="left")
    last = np.searchsorted(t, t_stop, side="right")
    if last - first < 6:
        raise MeasureError(f"only {last - first} samples in the fit window")
    amplitude, _ = fit_tone(t[first:last], v[first:last], frequency)
    return amplitude


def settled_gain_db(t, v_in, v_out, frequency, t_start, t_stop, drift_db):
    """Gain in dB of the tone from v_in to v_out over [t_start, t_stop].

    The gains over the two halves of the window must agree within drift_db. A window that still holds the
    output's settling then fails instead of giving a figure.
    """
    drift_db = finite_number(drift_db, "drift_db")
    if drift_db <= 0:
        raise MeasureError("drift_db must be positive")

    def gain(start, stop):
        return 20 * np.log10(tone_amplitude(t, v_out, frequency, start, stop)
                             / tone_amplitude(t, v_in, frequency, start, stop))

    middle = (t_start + t_stop) / 2
    first, second = gain(t_start, middle), gain(middle, t_stop)
    if abs(second - first) > drift_db:
        raise MeasureError(f"gain moves from {first:.3f} to {second:.3f} dB across the window from "
                           f"{t_start:g} to {t_stop:g} s, so the output has not settled")
    return gain(t_start, t_stop)
