# Measurement package

The benches run ngspice, write their vectors with `wrdata` and hand the arrays
to the functions below. Every function checks its input and raises
`measure.MeasureError` (a `ValueError`) rather than return a figure from a
missing, garbled or too short record. The tests in `tests/test_measure_*.py`
check each function against analytic results.

## Reading ngspice output

Benches must write with both options set, for example:

```
set wr_singlescale
set wr_vecnames
wrdata ac_out.txt vdb(outp,outn) vp(outp,outn)
```

The first line then holds the vector names, scale first (`frequency` or
`time`), and each following line holds one row of numbers. `wrdata.read`
returns a dict keyed by the lower-cased names. ngspice 45 writes a complex
vector (such as `v(out)` after `ac`) as two adjacent columns with the same
name, real part first, and the reader joins them into one complex array. Write
`vdb()` or `vm()` instead when only the magnitude is needed. Without
`wr_singlescale` the scale is repeated before every vector, which the reader
rejects.

## Functions

| Module | Function | Result |
|---|---|---|
| `wrdata` | `read(path)` | dict of name to numpy array |
| `response` | `band_edges(freq, gain_db, drop_db=3.0)` | `(f_low, f_high)` in Hz |
| `response` | `centre_frequency(freq, gain_db)` | `sqrt(f_low * f_high)` in Hz |
| `response` | `gain_at(freq, gain_db, f)` | gain in dB at `f` |
| `response` | `f0_error_pct(measured, nominal)` | `100 * (measured / nominal - 1)` |
| `response` | `worst_abs(values)` | value of largest magnitude, sign kept |
| `noise` | `integrated_noise(freq, density, f_low, f_high)` | rms volts |
| `compression` | `one_db_input(amplitudes, gains_db, limit_db=1.0)` | amplitude, or `None` |
| `compression` | `one_db_input_or_largest(amplitudes, gains_db, limit_db=1.0)` | `(amplitude, reached)` |
| `compression` | `tone_amplitude(t, v, frequency, t_start, t_stop)` | amplitude of the tone |
| `compression` | `settled_gain_db(t, v_in, v_out, frequency, t_start, t_stop, drift_db)` | gain in dB, refused when the halves of the window differ by more than `drift_db` |
| `settling` | `envelope_settle_time(t, v, frequency, t_event, tolerance_db=1.0, final_window=None, periods=2)` | seconds after `t_event` |
| `settling` | `amplitude_envelope(t, v, frequency, t_start, periods=2, steps_per_period=8)` | `(times, amplitudes)` |

## Definitions

The band edges are the points 3 dB below the highest sample of the magnitude
response, found outwards from that peak and interpolated linearly in
log-frequency. The project's f0 is their geometric centre. A sweep of 100
points per decade puts each edge within 0.03% of the exact value for the
staggered biquad pair.

Noise is integrated with the trapezoid rule on the squared density
(`inoise_spectrum` is in V/sqrt(Hz)), with the band ends interpolated.

The 1 dB point is referenced to the gain at the smallest input step. It is the
first amplitude at which the gain has moved 1 dB either way, interpolated
linearly between steps. When no step gets there, `one_db_input_or_largest`
returns the largest step with `reached` false, and the bench reports the
figure as at least that amplitude.

Tone amplitudes come from a least-squares fit of sine, cosine and offset at the
known frequency. Each sample is weighted by its share of the time axis, so the
short steps ngspice takes around breakpoints do not dominate the fit.

For band-switch settling we fit the amplitude over sliding windows of two
periods with a Hann taper, stamp each value at its window centre and compare it
with one fit over the last five periods of the record. The settling time is
where the envelope last enters the ±1 dB band around that final value. The
taper smooths the envelope, so an exponential settling with time constant tau
reads late by about 0.016 * (2 / f)² / tau. At 4 MHz and tau = 0.3 us this is
13 ns. When the envelope enters that band only inside the final window, the final
value is no final value and the record is refused as too short.
