"""Settling of a tone envelope after a band switch."""

import numpy as np

from . import MeasureError
from ._checks import finite_array, finite_number
from .compression import fit_tone


def amplitude_envelope(t, v, frequency, t_start, periods=2, steps_per_period=8):
    """Tone amplitude from Hann-tapered fits over sliding windows of whole periods.

    Return (times, amplitudes) with each amplitude stamped at its window centre.
    The taper smooths the envelope, which delays an exponential settling of time
    constant tau by about 0.016 * (periods / frequency)**2 / tau.
    """
    t = finite_array(t, "t")
    v = finite_array(v, "v")
    frequency = finite_number(frequency, "frequency")
    if frequency <= 0 or steps_per_period < 1:
        raise MeasureError("frequency and steps_per_period must be positive")
    if int(periods) != periods or periods < 2:
        raise MeasureError("envelope windows must be a whole number of periods, at least 2")
    window = periods / frequency
    step = 1 / (frequency * steps_per_period)
    starts = np.arange(t_start, t[-1] - window + step * 1e-6, step)
    if starts.size == 0:
        raise MeasureError("record after the event is shorter than one envelope window")

    amplitudes = np.empty(starts.size)
    for index, start in enumerate(starts):
        first = np.searchsorted(t, start, side="left")
        last = np.searchsorted(t, start + window, side="right")
        if last - first < 8 * periods:
            raise MeasureError(
                f"only {last - first} samples in the window at {start:g} s, time step too coarse"
            )
        amplitudes[index], _ = fit_tone(t[first:last], v[first:last], frequency, hann=True)
    return starts + window / 2, amplitudes


def envelope_settle_time(
    t, v, frequency, t_event, expected_amplitude, tolerance_db=1.0,
    final_window=None, periods=2, expected_tolerance_db=3.0
):
    """Time after t_event from which the envelope stays within tolerance_db of
    its final value to the end of the record.

    The final value is one fit over the last final_window seconds (default
    five periods of the tone). It must lie within expected_tolerance_db of
    expected_amplitude, the amplitude that the new state should give. A record
    judged only against its own end reads as settled when nothing switched at
    all, for example a band that stayed where it was. The envelope must settle
    before the final window begins, otherwise the record is too short.
    """
    t = finite_array(t, "t")
    v = finite_array(v, "v")
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points but v has {v.size}")
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time points are missing or not in order")
    frequency = finite_number(frequency, "frequency")
    t_event = finite_number(t_event, "t_event")
    tolerance_db = finite_number(tolerance_db, "tolerance_db")
    expected_amplitude = finite_number(expected_amplitude, "expected_amplitude")
    expected_tolerance_db = finite_number(expected_tolerance_db, "expected_tolerance_db")
    if frequency <= 0 or tolerance_db <= 0 or expected_amplitude <= 0 or expected_tolerance_db <= 0:
        raise MeasureError("frequency, expected_amplitude and both tolerances must be positive")
    if final_window is None:
        final_window = 5 / frequency
    final_window = finite_number(final_window, "final_window")
    if not t[0] <= t_event < t[-1]:
        raise MeasureError(f"event at {t_event:g} s is outside the record")

    window = periods / frequency
    final_start = t[-1] - final_window
    if final_window * frequency < 1 - 1e-9 or final_start < t_event + window:
        raise MeasureError(
            "record too short: need one envelope window after the event and "
            "at least one period in the final window"
        )

    first = np.searchsorted(t, final_start, side="left")
    final_amplitude, _ = fit_tone(t[first:], v[first:], frequency)
    times, envelope = amplitude_envelope(t, v, frequency, t_event, periods)
    if final_amplitude <= 1e-6 * np.ptp(v) or np.ptp(v) == 0:
        raise MeasureError("final tone amplitude is about zero, settling is undefined")
    final_error_db = 20 * np.log10(final_amplitude / expected_amplitude)
    if abs(final_error_db) > expected_tolerance_db:
        raise MeasureError(
            f"final tone amplitude {final_amplitude:.4g} is {final_error_db:+.1f} dB from the "
            f"{expected_amplitude:.4g} expected after the event, so the new state was never reached"
        )

    error_db = np.abs(20 * np.log10(np.maximum(envelope, 1e-300) / final_amplitude))
    outside = np.flatnonzero(error_db > tolerance_db)
    if outside.size == 0:
        return 0.0
    last_out = int(outside[-1])
    if last_out == envelope.size - 1:
        raise MeasureError("envelope never settles within the record")

    # interpolate where the error falls through the tolerance
    before, after = error_db[last_out], error_db[last_out + 1]
    fraction = (before - tolerance_db) / (before - after)
    settle = times[last_out] + fraction * (times[last_out + 1] - times[last_out])

    # A final value fitted over a window that still holds the transient is no final value at all.
    if settle > final_start:
        raise MeasureError(
            f"record too short: the envelope settles {settle - t_event:.3g} s after the event, inside the "
            f"final window, which starts {final_start - t_event:.3g} s after it"
        )
    return float(settle - t_event)
